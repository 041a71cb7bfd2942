import struct

import gdstk
import pytest

from brickslice.checks import sizing
from brickslice.layout import draw, gds
from brickslice.layout import recipe as recipes
from brickslice.layout.context import DrawError
from brickslice.layout.geometry import Instance, Layout, Rect, islands, nm
from brickslice.layout.recipe import RecipeError
from brickslice.tech import rules, template
from helpers import recipe_variant

TABLE = rules.load()
BS10 = template.load()
INVERTER = recipes.path_of("bs_inv_x1").read_text()
DRAWN = {"Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "NWell", "prBoundary"}


def crosses(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def variant(tmp_path, old, new):
    return recipe_variant(tmp_path, INVERTER, (old, new))


def build(source):
    return draw.build(recipes.load(source), BS10, TABLE)


@pytest.mark.parametrize("cell", draw.cell_names())
def test_committed_recipe_builds(cell):
    recipe = recipes.load(recipes.path_of(cell))
    layout = draw.build(recipe, BS10, TABLE)
    assert {shape.layer for shape in layout.shapes} <= DRAWN
    assert all(isinstance(poly, Rect) and poly.x0 < poly.x1 and poly.y0 < poly.y1
               for poly in layout.on("GatPoly"))
    assert {device.model for device in recipe.devices.values()} <= {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_every_cell_is_drawn():
    assert draw.cell_names() == ["bs_aoi21_x1", "bs_buf_x4", "bs_dff_x1", "bs_fill_x1", "bs_fill_x2", "bs_fill_x4",
                                 "bs_inv_x1", "bs_inv_x2", "bs_latch_x1", "bs_mux2_x1", "bs_nand2_x1", "bs_tap",
                                 "bs_tiehi", "bs_tielo"]


@pytest.mark.parametrize("row, width", [("nmos", 740), ("pmos", 1120)])
def test_inverter_gate_width(row, width):
    recipe = recipes.load(recipes.path_of("bs_inv_x1"))
    layout = draw.build(recipe, BS10, TABLE)
    (active,) = [shape for shape in layout.on("Activ") if shape.net == row]
    spans = [min(active.y1, poly.y1) - max(active.y0, poly.y0)
             for poly in layout.on("GatPoly") if crosses(poly, active)]
    assert spans == [width]
    assert [nm(device.w) for device in recipe.devices.values() if device.row == row] == [width]


def drawn_fingers(layout):
    """(row, gate net) to the sorted widths of every gate poly crossing Activ, in nm."""
    found = {}
    for active in layout.on("Activ"):
        for poly in layout.on("GatPoly"):
            if not crosses(poly, active):
                continue
            # a gate straddling a step in the Activ would be counted twice
            assert active.x0 <= poly.x0 and poly.x1 <= active.x1
            width = min(active.y1, poly.y1) - max(active.y0, poly.y0)
            found.setdefault((active.net, poly.net), []).append(width)
    return {key: sorted(widths) for key, widths in found.items()}


def recipe_fingers(recipe):
    found = {}
    for device in recipe.devices.values():
        found.setdefault((device.row, device.gate), []).extend([nm(device.w)] * device.fingers)
    return {key: sorted(widths) for key, widths in found.items()}


@pytest.mark.parametrize("cell", [name for name in draw.cell_names()
                                  if recipes.load(recipes.path_of(name)).devices])
def test_drawn_fingers_match_recipe(cell):
    recipe = recipes.load(recipes.path_of(cell))
    assert drawn_fingers(draw.build(recipe, BS10, TABLE)) == recipe_fingers(recipe)


@pytest.mark.parametrize("cell, row, gate, fingers, width", [
    ("bs_inv_x2", "nmos", "A", 2, 740),
    ("bs_inv_x2", "pmos", "A", 2, 1120),
    ("bs_buf_x4", "nmos", "n1", 4, 740),
    ("bs_buf_x4", "pmos", "n1", 4, 1120),
    ("bs_buf_x4", "pmos", "A", 2, 820),
])
def test_finger_widths_and_run(cell, row, gate, fingers, width):
    layout = build(recipes.path_of(cell))
    assert drawn_fingers(layout)[(row, gate)] == [width] * fingers

    # the fingers share one diffusion run, which steps where fingers of unequal width meet
    assert len(islands([shape for shape in layout.on("Activ") if shape.net == row])) == 1


def schematic_fingers(cell):
    """Device name to (total width in nm, ng) from the cell's CDL."""
    devices = sizing.schematic_devices(recipes.CELLS / cell / f"{cell}.cdl", cell)
    return {name: (nm(width), fingers) for name, (width, fingers) in devices.items()}


# Signoff's LVS compares each device's total width only, and passes a two-finger layout against
# a schematic with ng=1, so the finger count is compared here.
@pytest.mark.parametrize("cell", ["bs_inv_x1", "bs_inv_x2", "bs_buf_x4", "bs_nand2_x1"])
def test_schematic_fingers_match_recipe(cell):
    recipe = recipes.load(recipes.path_of(cell))
    drawn = {device.name: (nm(device.w) * device.fingers, device.fingers) for device in recipe.devices.values()}
    assert schematic_fingers(cell) == drawn


def test_finger_count_too_high(tmp_path):
    text = recipes.path_of("bs_buf_x4").read_text()
    path = recipe_variant(tmp_path, text, ("fingers = 4", "fingers = 5"))
    with pytest.raises(RecipeError, match="MNO has 5 fingers but is placed 4 times"):
        recipes.load(path)


def test_inverter_contact_to_gate_at_minimum():
    layout = build(recipes.path_of("bs_inv_x1"))
    active = layout.on("Activ")
    cuts = [cut for cut in layout.on("Cont") if any(crosses(cut, area) for area in active)]
    gates = [poly for poly in layout.on("GatPoly") if any(crosses(poly, area) for area in active)]
    assert min(cut.distance(gate) for cut in cuts for gate in gates) == nm(TABLE["Cnt.f"])


@pytest.mark.parametrize("old, new, named", [
    ('nmos = "VSS MN0 Y"', 'nmos = "VSS MN0 Z"', "'Z'"),
    ("[rows]", "[tracks]\nZ = 3\n\n[rows]", "'Z'"),
    ('name = "Y"', 'name = "Z"', "'Z'"),
    ("track = 5\nmetal2 = 2", "track = 12\nmetal2 = 2", "track 12"),
    ("track = 5\nmetal2 = 2", "track = 0\nmetal2 = 2", "track 0"),
    ('nmos = "VSS MN0 Y"', 'nmos = "VSS MN9 Y"', "'MN9'"),
    ('"sg13_lv_nmos"', '"sg13_hv_nmos"', "sg13_hv_nmos"),
    ('name = "MN0"', 'name = "MN0"\nfingers = 2', "MN0 has 2 fingers"),
    ('nmos = "VSS MN0 Y"', 'nmos = "VSS MN0 A"', "device MN0 sits between VSS and A"),
], ids=["row-net", "tracks-net", "pin-net", "track-12", "track-0",
        "device", "model", "placements", "neighbours"])
def test_broken_recipe(tmp_path, old, new, named):
    with pytest.raises((RecipeError, DrawError)) as error:
        build(variant(tmp_path, old, new))
    assert named in str(error.value)


def test_pins_collide_on_metal1(tmp_path):
    with pytest.raises(DrawError, match="Metal1 of A and Y"):
        build(variant(tmp_path, "metal2 = 0", "metal2 = 2"))


def test_main_writes_views(tmp_path):
    assert draw.main(["bs_inv_x1", "--out", str(tmp_path)]) == 0
    library = gdstk.read_gds(str(tmp_path / "gds" / "bs_inv_x1.gds"))
    assert [cell.name for cell in library.top_level()] == ["bs_inv_x1"]
    assert "SITE bs_site ;" in (tmp_path / "lef" / "bs_inv_x1.lef").read_text()
    assert (tmp_path / "lef" / "bs_site.lef").exists()


def test_main_reports_broken_recipe(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "cells" / "bs_inv_x1"
    folder.mkdir(parents=True)
    (folder / "layout.toml").write_text(INVERTER.replace("sg13_lv_nmos", "sg13_hv_nmos"))
    monkeypatch.setattr(recipes, "CELLS", tmp_path / "cells")

    assert draw.main(["bs_inv_x1", "--out", str(tmp_path / "build")]) == 1
    assert "sg13_hv_nmos" in capsys.readouterr().err
    assert not (tmp_path / "build" / "gds").exists()


# contact counts and pin labels

@pytest.mark.parametrize("token", ["VDD:x", "VDD:-1", ":2"])
def test_bad_contact_count(tmp_path, token):
    with pytest.raises(RecipeError, match="contact count"):
        recipes.load(variant(tmp_path, 'pmos = "VDD MP0 Y"', f'pmos = "{token} MP0 Y"'))


def test_contact_count_limits_contacts(tmp_path):
    def contacts_on(layout, net):
        return [s for s in layout.on("Cont") if s.net == net]

    full = build(recipes.path_of("bs_inv_x1"))
    limited = build(variant(tmp_path, 'pmos = "VDD MP0 Y"', 'pmos = "VDD:1 MP0 Y"'))
    assert len(contacts_on(full, "VDD")) == 3
    assert len(contacts_on(limited, "VDD")) == 1
    # a supply contact packs towards its rail
    top = round((BS10["pmos.top"] - TABLE["Cnt.c"]) * 1000)
    assert contacts_on(limited, "VDD")[0].y1 == top


def test_zero_contacts_leave_the_diffusion_bare(tmp_path):
    layout = build(variant(tmp_path, 'nmos = "VSS MN0 Y"', 'nmos = "VSS MN0 Y:0"'))
    full = build(recipes.path_of("bs_inv_x1"))
    assert not [s for s in layout.on("Cont") if s.net == "Y" and s.y1 < 2000]
    assert [s.x0 for s in layout.on("Activ")] == [s.x0 for s in full.on("Activ")]


def test_pin_labels_another_net(tmp_path):
    path = variant(tmp_path, 'name = "A"\ndirection = "input"', 'name = "IN"\nnet = "A"\ndirection = "input"')
    layout = build(path)
    assert layout.pins["IN"] == ("input", "A")
    assert "IN" in {text for text, _, _ in layout.labels}


@pytest.mark.parametrize("old, new", [
    ('name = "A"\ndirection', 'name = "A"\nnet = "Z"\ndirection'),
    ('name = "Y"\ndirection', 'name = "Y"\nnet = "A"\ndirection'),
], ids=["unknown net", "two pins on one net"])
def test_bad_pin_net(tmp_path, old, new):
    with pytest.raises(RecipeError):
        recipes.load(variant(tmp_path, old, new))


# reproducible and never stale

def stamps(path):
    """The dates of the library and cell headers (BGNLIB and BGNSTR records) of a GDS file."""
    data, found, index = path.read_bytes(), set(), 0
    while index < len(data):
        length, kind = struct.unpack(">HH", data[index:index + 4])
        if kind in (0x0102, 0x0502):
            found.add(struct.unpack(">12h", data[index + 4:index + 28]))
        if length == 0:
            break
        index += length
    return found


def test_two_builds_are_byte_identical(tmp_path):
    for folder in ("first", "second"):
        assert draw.main(["bs_inv_x1", "bs_latch_x1", "--out", str(tmp_path / folder)]) == 0
    for name in ("gds/bs_inv_x1.gds", "gds/bs_latch_x1.gds", "lef/bs_latch_x1.lef", "lef/bs_site.lef"):
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes(), name

    # Builds within one second match whatever the stamp, so the stamp itself is checked too.
    fixed = gds.TIMESTAMP
    date = (fixed.year - 1900, fixed.month, fixed.day, fixed.hour, fixed.minute, fixed.second)
    assert stamps(tmp_path / "first" / "gds" / "bs_latch_x1.gds") == {date + date}


def test_failed_run_leaves_no_stale_views(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    for name in ("bs_aoi21_x1", "bs_inv_x1"):
        (cells / name).mkdir(parents=True)
        (cells / name / "layout.toml").write_text(recipes.path_of(name).read_text())
    broken = cells / "bs_aoi21_x1" / "layout.toml"
    broken.write_text(broken.read_text().replace("sg13_lv_nmos", "sg13_hv_nmos", 1))
    monkeypatch.setattr(recipes, "CELLS", cells)
    out = tmp_path / "build"
    stale = [out / "gds" / "bs_aoi21_x1.gds", out / "lef" / "bs_aoi21_x1.lef",
             out / "gds" / "bs_inv_x1.gds", out / "lef" / "bs_inv_x1.lef", out / "lef" / "bs_site.lef",
             out / "template.tcl"]
    for path in stale:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale")

    assert draw.main(["--out", str(out)]) == 1
    assert [path for path in stale if path.exists()] == []
    assert not list(out.rglob("*.part"))


def test_instances_become_references(tmp_path):
    inverter = build(recipes.path_of("bs_inv_x1"))
    pitch = BS10.bit_pitch * 1000
    row = Layout("inverter_pair", 2 * round(pitch), inverter.height, [], [], {},
                 [Instance("bit0", inverter, 0, 0), Instance("bit1", inverter, round(pitch), 0, flipped=True)])
    path = tmp_path / "pair.gds"
    gds.write(row, path)

    library = gdstk.read_gds(str(path))
    (top,) = library.top_level()
    assert top.name == "inverter_pair"
    assert sorted(cell.name for cell in library.cells) == ["bs_inv_x1", "inverter_pair"]
    origins = sorted((round(ref.origin[0], 3), round(ref.origin[1], 3), ref.x_reflection)
                     for ref in top.references)
    assert origins == [(0, 0, False), (round(pitch / 1000, 3), 4.2, True)]
    # the flipped copy turns NWell, 0.39 um past the top edge, 0.39 um below the bottom edge
    (_, y0), (_, y1) = top.bounding_box()
    top_edge = max(s.y1 for s in inverter.shapes)
    assert (round(y0 * 1000), round(y1 * 1000)) == (inverter.height - top_edge, top_edge)


def test_two_layouts_of_one_name_refused(tmp_path):
    inverter = build(recipes.path_of("bs_inv_x1"))
    other = build(recipes.path_of("bs_aoi21_x1"))
    clash = Layout(inverter.name, other.width, other.height, other.shapes, [], {})
    row = Layout("row", 4800, 4200, [], [], {}, [Instance("a", inverter, 0, 0), Instance("b", clash, 1440, 0)])
    with pytest.raises(ValueError, match="bs_inv_x1"):
        gds.write(row, tmp_path / "row.gds")


def test_narrowest_finger_names_its_device(tmp_path):
    with pytest.raises(DrawError, match=r"no contact fits on VSS in the nmos row beside MN0; .* \(0\.3 um\)"):
        build(variant(tmp_path, "w = 0.74", "w = 0.15"))
    assert build(variant(tmp_path, "w = 0.74", "w = 0.3")).on("Activ")
