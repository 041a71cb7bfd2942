"""Pin bars with their Via1 pads and labels."""

from .geometry import Rect, merged_area


def pin_of(ctx, net):
    return next((pin for pin in ctx.recipe.pins if pin.net == net), None)


def pin_bar(ctx, pin, shapes):
    """The bar that holds a Via1 pad where the pin's Metal2 track crosses its Metal1 track.

    Returns the piece of the net it reaches, that piece grown to the track, the bar and the label.
    The bar grows taller only where the net would otherwise stay under M1.d, so pins on
    neighbouring Metal2 tracks keep M1.b."""
    x, y = ctx.metal2_x(pin.metal2), ctx.track_y(pin.track)
    if not 0 < x < ctx.width:
        ctx.fail(f"pin {pin.name}: Metal2 track {pin.metal2} is not inside the cell")
    half_height = ctx.rule("V1.a") // 2 + ctx.rule("V1.c")
    half_length = ctx.rule("V1.a") // 2 + ctx.rule("V1.c1")
    x0, x1 = x - half_length, x + half_length
    piece = min(shapes, key=lambda shape: (max(0, shape.x0 - x, x - shape.x1),
                                           max(0, shape.y0 - y, y - shape.y1)))

    # nearest piece to the track
    wire_half = ctx.rule("M1.a") // 2
    nearest = piece.grown(y0=min(piece.y0, y - wire_half), y1=max(piece.y1, y + wire_half))
    x0, x1 = min(x0, nearest.x0), max(x1, nearest.x1)
    edge = ctx.up(ctx.rule("M1.b") // 2)
    if x0 < edge or x1 > ctx.width - edge:
        ctx.fail(f"pin {pin.name}: its Via1 pad on Metal2 track {pin.metal2} comes within "
                 f"half of M1.b of the cell side")

    # bar, taller while under M1.d
    bar = Rect("Metal1", x0, y - half_height, x1, y + half_height, pin.net)
    while merged_area(shapes + [nearest, bar]) < ctx.rule_area("M1.d"):
        if bar.y1 - bar.y0 > ctx.template_nm("metal1.pitch"):
            ctx.fail(f"pin {pin.name}: its net cannot reach M1.d within one track")
        bar = bar.grown(y0=bar.y0 - ctx.grid, y1=bar.y1 + ctx.grid)
    return piece, nearest, bar, (pin.name, x, y)
