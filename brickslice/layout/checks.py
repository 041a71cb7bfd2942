"""Layout checks that find recipe errors."""

from .geometry import NM, groups, islands, merged_area, touching

SPACINGS = (("Metal1", "M1.b"), ("GatPoly", "Gat.b"), ("Metal2", "M2.b"), ("Via1", "V1.b"))
WIRING = {"GatPoly": {"GatPoly", "Cont"}, "Cont": {"GatPoly", "Metal1"}, "Metal1": {"Metal1", "Via1", "Cont"},
          "Metal2": {"Metal2", "Via1"}, "Via1": {"Metal1", "Metal2"}}


def clear(ctx, candidate, obstacles):
    """Whether candidate Metal1 and GatPoly keep their spacing to other nets and to the cell sides."""
    spacing = {"Metal1": ctx.rule("M1.b"), "GatPoly": ctx.rule("Gat.b")}
    edge = {layer: ctx.up(value // 2) for layer, value in spacing.items()}
    for shape in candidate:
        if shape.layer not in spacing:
            continue
        if shape.x0 < edge[shape.layer] or shape.x1 > ctx.width - edge[shape.layer]:
            return False
        for other in obstacles:
            if other.layer == shape.layer and other.net != shape.net \
                    and shape.distance(other) < spacing[shape.layer]:
                return False
    return True


def notch_free(ctx, candidate, obstacles):
    """Whether candidate Metal1 either touches its own net's Metal1 or keeps M1.b from it where they face.

    The kit deck reads a gap under M1.b between two shapes of one net as a notch, so a gate
    contact pushed to within a few nanometres of its own net's stripe fails DRC."""
    spacing = ctx.rule("M1.b")
    for shape in candidate:
        if shape.layer != "Metal1":
            continue
        for other in obstacles:
            if other.layer != "Metal1" or other.net != shape.net:
                continue
            facing = other.overlaps_y(shape.y0, shape.y1) or (other.x0 < shape.x1 and shape.x0 < other.x1)
            if facing and 0 < shape.distance(other) < spacing:
                return False
    return True


def check(ctx, layout):
    # spacing and shorts
    for layer, rule in SPACINGS:
        shapes = [shape for shape in layout.on(layer) if shape.net]
        for index, shape in enumerate(shapes):
            for other in shapes[index + 1:]:
                if other.net != shape.net and shape.distance(other) < ctx.rule(rule):
                    kind = "short" if shape.distance(other) == 0 else f"closer than {rule}"
                    first, second = sorted((shape.net, other.net))
                    ctx.fail(f"{layer} of {first} and {second}: {kind} near "
                             f"x = {shape.x0 / NM:.3f} um, y = {shape.y0 / NM:.3f} um; "
                             f"choose another track")

    # small Metal1 islands
    for group in islands(layout.on("Metal1")):
        if merged_area(group) < ctx.rule_area("M1.d"):
            ctx.fail(f"Metal1 of {group[0].net} near x = {group[0].x0 / NM:.3f} um is under M1.d")

    # nets in one piece
    for net, count in pieces(layout).items():
        if count > 1:
            ctx.fail(f"net {net} is drawn in {count} separate pieces of metal; give it a track or a wire")


def pieces(layout):
    """How many separate pieces of wiring (GatPoly, Cont, Metal1, Via1, Metal2) each net has."""
    shapes = [shape for shape in layout.shapes if shape.layer in WIRING and shape.net]

    def joined(first, second):
        return first.net == second.net and second.layer in WIRING[first.layer] and touching(first, second)
    found = groups(shapes, joined)
    counts = {}
    for group in found:
        counts[group[0].net] = counts.get(group[0].net, 0) + 1
    return counts
