"""Routing on the template's tracks."""

from .. import GROUND, POWER
from . import checks, pins
from .geometry import Rect, islands, merged_area


def join_track(ctx, net):
    """The Metal1 track that joins every piece of a net, if it has one."""
    if net in ctx.recipe.tracks:
        return ctx.recipe.tracks[net]
    pin = pins.pin_of(ctx, net)
    if pin and not any(wire.net == net for wire in ctx.recipe.wires):
        return pin.track
    return None


def reaches(ctx, net, column):
    """(track, lands a Via1) for each track the piece of net in this column must reach."""
    found = []
    join = join_track(ctx, net)
    if join is not None:
        found.append((join, False))
    for wire in ctx.recipe.wires:
        if wire.net == net and column in wire.columns:
            found.append((wire.track, wire.layer == "Metal2"))
    return found


def extend(ctx, piece):
    """A Metal1 piece grown to every track it must reach, with Via1 landings where needed."""
    grown, landings = piece, []
    wire_half = ctx.rule("M1.a") // 2
    for track, landing in reaches(ctx, piece.net, piece.column):
        y = ctx.track_y(track)
        grown = grown.grown(y0=min(grown.y0, y - wire_half), y1=max(grown.y1, y + wire_half))
        if landing:
            half_x = ctx.rule("V1.a") // 2 + ctx.rule("V1.c1")
            half_y = ctx.rule("V1.a") // 2 + ctx.rule("V1.c")
            x = piece.centre
            landings.append(Rect("Metal1", x - half_x, y - half_y, x + half_x, y + half_y,
                                 piece.net, piece.column))
    return [grown] + landings


def route_stripes(ctx, stripes):
    """Supply stripes run to their rail, and other stripes join within a column and reach their tracks."""
    half_rail = ctx.template_nm("rail.width") // 2
    routed, by_net = [], {}
    for shape in stripes:
        by_net.setdefault(shape.net, []).append(shape)

    # supply stripes to their rails
    for net, rail_low, rail_high in ((GROUND, -half_rail, half_rail),
                                     (POWER, ctx.height - half_rail, ctx.height + half_rail)):
        for shape in by_net.pop(net, []):
            routed.append(shape.grown(y0=min(shape.y0, rail_low), y1=max(shape.y1, rail_high)))

    # other stripes, joined by column
    for net, shapes in sorted(by_net.items()):
        for piece in join_columns(shapes):
            routed += extend(ctx, piece)
    return routed


def join_columns(shapes):
    joined, done = [], set()
    for index, shape in enumerate(shapes):
        if index in done:
            continue
        for other_index in range(index + 1, len(shapes)):
            other = shapes[other_index]
            if other_index not in done and (other.x0, other.x1) == (shape.x0, shape.x1):
                shape = shape.grown(y0=min(shape.y0, other.y0), y1=max(shape.y1, other.y1))
                done.add(other_index)
        joined.append(shape)
    return joined


def connect(ctx, placement, stripes, pads):
    """Joining tracks, wires and pin bars, and the pin labels."""
    wire_half = ctx.rule("M1.a") // 2
    result = list(stripes) + list(pads)
    labels, by_net = [], {}
    for shape in stripes + pads:
        if shape.net not in (POWER, GROUND):
            by_net.setdefault(shape.net, []).append(shape)

    # joining tracks and pin bars
    for net, shapes in sorted(by_net.items()):
        track = join_track(ctx, net)
        columns = {shape.column for shape in shapes}
        if track is not None and len(columns) > 1:
            y = ctx.track_y(track)
            x0 = min(shape.x0 for shape in shapes)
            x1 = max(shape.x1 for shape in shapes)
            result.append(Rect("Metal1", x0, y - wire_half, x1, y + wire_half, net))
        pin = pins.pin_of(ctx, net)
        if pin:
            piece, grown, bar, label = pins.pin_bar(ctx, pin, shapes)
            result = [grown if shape is piece else shape for shape in result] + [bar]
            labels.append(label)

    # wires, and pins without metal
    for wire in ctx.recipe.wires:
        if wire.layer != "GatPoly":
            result += draw_wire(ctx, placement, wire, by_net.get(wire.net, []))
    for pin in ctx.recipe.pins:
        if pin.net not in by_net:
            ctx.fail(f"pin {pin.name} has no metal in the cell")
    return result, labels


def draw_wire(ctx, placement, wire, shapes):
    """A Metal1 bar, or a Metal2 jumper with a Via1 in each column, along one track."""
    y = ctx.track_y(wire.track)
    if wire.layer == "Metal1":
        # A Metal1 bar spans its columns whether or not each column holds metal of the net.
        half = ctx.rule("M1.a") // 2
        here = [shape for shape in shapes if shape.column in wire.columns]
        x0 = min([placement.xs[wire.columns[0]] - half] + [shape.x0 for shape in here])
        x1 = max([placement.xs[wire.columns[-1]] + half] + [shape.x1 for shape in here])
        return [Rect("Metal1", x0, y - half, x1, y + half, wire.net)]

    # Metal2 jumper
    pieces = []
    for column in wire.columns:
        here = [shape for shape in shapes if shape.column == column]
        if not here:
            ctx.fail(f"wire of {wire.net} on track {wire.track}: the net has no metal in column {column}")
        pieces.append(min(here, key=lambda shape: shape.x1 - shape.x0))
    via_half = ctx.rule("V1.a") // 2
    shapes = [Rect("Via1", piece.centre - via_half, y - via_half, piece.centre + via_half, y + via_half,
                   wire.net) for piece in pieces]
    half_height = max(ctx.rule("M2.a") // 2, via_half + ctx.rule("M2.c"))
    x0 = min(piece.centre for piece in pieces) - via_half - ctx.rule("M2.c1")
    x1 = max(piece.centre for piece in pieces) + via_half + ctx.rule("M2.c1")
    bar = Rect("Metal2", x0, y - half_height, x1, y + half_height, wire.net)
    while bar.area < ctx.rule_area("M2.d"):
        bar = bar.grown(x0=bar.x0 - ctx.grid, x1=bar.x1 + ctx.grid)
    return shapes + [bar]


def fill_area(ctx, shapes):
    """Grow each Metal1 island under M1.d until it meets it, in the first direction with room."""
    metal = [shape for shape in shapes if shape.layer == "Metal1"]
    others = [shape for shape in shapes if shape.layer != "Metal1"]
    need = ctx.rule_area("M1.d")
    step = ctx.grid
    directions = ((0, -step, 0, step), (-step, 0, step, 0), (0, 0, 0, step), (0, -step, 0, 0),
                  (-step, 0, 0, 0), (0, 0, step, 0))
    for group in islands(metal):
        if merged_area(group) >= need:
            continue
        rest = [shape for shape in metal if shape not in group]
        for piece in sorted(group, key=lambda shape: shape.area):
            for dx0, dy0, dx1, dy1 in directions:
                grown = piece
                while merged_area([shape for shape in group if shape is not piece] + [grown]) < need:
                    grown = grown.grown(x0=grown.x0 + dx0, y0=grown.y0 + dy0, x1=grown.x1 + dx1,
                                        y1=grown.y1 + dy1)
                    if not checks.clear(ctx, [grown], rest):
                        break
                else:
                    metal = [grown if shape is piece else shape for shape in metal]
                    break
            else:
                continue
            break
    return metal + others
