"""GDS writer with the kit's layer numbers."""

import datetime

import gdstk

from .. import GROUND, POWER
from .geometry import NM

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# gdstk stamps the library and every cell with the time of writing, so a fixed stamp keeps
# two builds of one layout byte-identical.
TIMESTAMP = datetime.datetime(2000, 1, 1)


def gds_cell(layout, library, written):
    if layout.name in written:
        if written[layout.name] is not layout:
            raise ValueError(f"two different layouts are named {layout.name}")
        return library[layout.name]
    written[layout.name] = layout
    cell = library.new_cell(layout.name)

    # shapes and pin shapes
    pin_nets = {net for _, net in layout.pins.values()} | {POWER, GROUND}
    for shape in layout.shapes:
        corners = ((shape.x0 / NM, shape.y0 / NM), (shape.x1 / NM, shape.y1 / NM))
        layer, datatype = LAYERS[shape.layer]
        cell.add(gdstk.rectangle(*corners, layer=layer, datatype=datatype))
        if shape.layer == "Metal1" and shape.net in pin_nets:
            layer, datatype = LAYERS["Metal1.pin"]
            cell.add(gdstk.rectangle(*corners, layer=layer, datatype=datatype))

    # labels and instances
    layer, texttype = LAYERS["Metal1.text"]
    for net, x, y in layout.labels:
        cell.add(gdstk.Label(net, (x / NM, y / NM), layer=layer, texttype=texttype))
    for instance in layout.instances:
        master = gds_cell(instance.layout, library, written)
        # x_reflection mirrors about y = 0, so a flipped copy moves up by its own height.
        y = instance.y + (instance.layout.height if instance.flipped else 0)
        cell.add(gdstk.Reference(master, (instance.x / NM, y / NM), x_reflection=instance.flipped))
    return cell


def library(layout):
    """The layout and every master below it, as a GDS library in memory."""
    found = gdstk.Library(unit=1e-6, precision=1e-9)
    gds_cell(layout, found, {})
    return found


def save(found, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    found.write_gds(str(path), timestamp=TIMESTAMP)


def write(layout, path):
    save(library(layout), path)
