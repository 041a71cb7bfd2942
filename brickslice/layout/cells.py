"""A cell's layout, drawn from its recipe."""

from .. import GROUND, POWER
from . import checks, devices, placement, routing
from .context import Context, DrawError
from .geometry import Layout, Rect

PLACEMENT_TRIES = 40        # placement attempts a column


def wells(ctx):
    """NWell, pSD, rails and the boundary, which every cell carries across its sides."""
    overhang = ctx.up(max(ctx.rule("NW.c"), ctx.rule("pSD.c"), ctx.rule("NW.e")) - ctx.rule("Act.b") // 2)
    half = ctx.template_nm("rail.width") // 2
    return [
        Rect("NWell", -overhang, ctx.template_nm("nwell.bottom"), ctx.width + overhang, ctx.template_nm("nwell.top")),
        Rect("pSD", -overhang, ctx.template_nm("psd.bottom"), ctx.width + overhang, ctx.template_nm("psd.top")),
        Rect("Metal1", 0, -half, ctx.width, half, GROUND),
        Rect("Metal1", 0, ctx.height - half, ctx.width, ctx.height + half, POWER),
        Rect("prBoundary", 0, 0, ctx.width, ctx.height),
    ]


def rail_labels(ctx):
    return [(GROUND, ctx.width // 2, 0), (POWER, ctx.width // 2, ctx.height)]


def draw_fill(ctx):
    return Layout(ctx.recipe.name, ctx.width, ctx.height, wells(ctx), rail_labels(ctx), {})


def draw_tap(ctx):
    shapes = wells(ctx)
    margin = ctx.up(ctx.rule("Act.b") // 2)
    x0, x1 = margin, ctx.width - margin
    half = ctx.rule("Cnt.a") // 2
    for net, (low, high), centre in (
            (POWER, (ctx.template_nm("ntap.bottom"), ctx.template_nm("ntap.top")), ctx.height),
            (GROUND, (ctx.template_nm("ptap.bottom"), ctx.template_nm("ptap.top")), 0)):
        tie = Rect("Activ", x0, low, x1, high, net)
        if tie.area < ctx.rule_area("Act.d"):
            ctx.fail("the tie diffusion is smaller than Act.d; widen the tap cell")
        shapes.append(tie)
        cuts = tie_contacts(ctx, x0, x1, centre - half, centre + half, net)
        if not cuts:
            ctx.fail("no tie contact fits in the tap cell")
        shapes += cuts
        if net == GROUND:
            enclosure = ctx.rule("pSD.c1")
            shapes.append(Rect("pSD", 0, low - enclosure, ctx.width, high + enclosure))
    return Layout(ctx.recipe.name, ctx.width, ctx.height, shapes, rail_labels(ctx), {})


def tie_contacts(ctx, x0, x1, y0, y1, net):
    """Tie contacts sit on site boundaries only.

    Taps of the rows above and below share these rails at any site offset and in either
    flip, so their contacts either coincide or stay a site apart. Anywhere else they
    would merge into contact bars."""
    site = ctx.template_nm("site.width")
    half = ctx.rule("Cnt.a") // 2
    low, high = x0 + ctx.rule("Cnt.c") + half, x1 - ctx.rule("Cnt.c") - half
    centres = range(-(-low // site) * site, high + 1, site)
    return [Rect("Cont", x - half, y0, x + half, y1, net) for x in centres]


def draw_logic(ctx):
    columns = ctx.columns()
    extra = [0] * len(columns)

    # place until contacts fit
    for _ in range(len(columns) * PLACEMENT_TRIES):
        placed = placement.place(ctx, extra)
        active, stripes = devices.diffusion(ctx, placed)
        stripes = routing.route_stripes(ctx, stripes)
        polys = devices.gates(ctx, placed)
        blocked, pads = devices.place_pads(ctx, placed, stripes, polys)
        if blocked is None:
            break

        # widen around the blocked gate
        extra[blocked] += ctx.grid
        if blocked + 1 < len(columns):
            extra[blocked + 1] += ctx.grid
    else:
        ctx.fail("no room for the gate contacts")

    # devices within the cell
    if placed.right > ctx.width:
        sites = -(-placed.right // ctx.template_nm("site.width"))
        ctx.fail(f"the devices need {sites} sites, the recipe gives {ctx.recipe.sites}")

    # Pins must land on Metal2 tracks, so the device group may sit anywhere in the cell's slack.
    shapes = active + [poly for _, poly, _ in polys]
    slack = ctx.width - placed.right
    centre = slack // 2 // ctx.grid * ctx.grid
    shifts = sorted(range(0, slack + 1, ctx.grid), key=lambda shift: (abs(shift - centre), shift))
    first_error = None
    for shift in shifts:
        try:
            return finish(ctx, placed.shifted(shift), shift, shapes, stripes, pads)
        except DrawError as error:
            first_error = first_error or error
    raise first_error


def finish(ctx, placed, shift, shapes, stripes, pads):
    """Route, pin and check the device group moved right by shift."""
    shapes = [shape.moved(shift) for shape in shapes]
    stripes = [shape.moved(shift) for shape in stripes]
    pads = [shape.moved(shift) for shape in pads]
    metal, labels = routing.connect(ctx, placed, stripes, [shape for shape in pads if shape.layer == "Metal1"])
    metal = routing.fill_area(ctx, metal)
    others = shapes + [shape for shape in pads if shape.layer != "Metal1"]
    layout = Layout(ctx.recipe.name, ctx.width, ctx.height, wells(ctx) + others + metal,
                    labels + rail_labels(ctx),
                    {pin.name: (pin.direction, pin.net) for pin in ctx.recipe.pins})
    checks.check(ctx, layout)
    return layout


def build(recipe, template, rules):
    ctx = Context(recipe, template, rules)
    if recipe.kind == "fill":
        return draw_fill(ctx)
    if recipe.kind == "tap":
        return draw_tap(ctx)
    return draw_logic(ctx)
