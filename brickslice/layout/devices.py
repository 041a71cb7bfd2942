"""Activ, diffusion contacts, gate poly and gate contacts."""

from .. import GROUND, POWER
from . import checks, routing
from .geometry import Rect, nm


def contacts_along(ctx, low, high, fixed_low, fixed_high, horizontal, net, limit=0, anchor=None):
    """A line of contacts at minimum pitch in [low, high] with Cnt.c enclosure.

    The line is centred, or packed against the low or high end when a limit leaves room."""
    size, space = ctx.rule("Cnt.a"), ctx.rule("Cnt.b")
    span = high - low - 2 * ctx.rule("Cnt.c")
    if span < size:
        return []
    count = (span - size) // (size + space) + 1
    if limit:
        count = min(count, limit)
    used = count * size + (count - 1) * space
    if anchor == "low":
        start = low + ctx.rule("Cnt.c")
    elif anchor == "high":
        start = high - ctx.rule("Cnt.c") - used
    else:
        start = low + ctx.rule("Cnt.c") + (span - used) // 2 // ctx.grid * ctx.grid
    cuts = []
    for index in range(count):
        position = start + index * (size + space)
        if horizontal:
            cuts.append(Rect("Cont", position, fixed_low, position + size, fixed_high, net))
        else:
            cuts.append(Rect("Cont", fixed_low, position, fixed_high, position + size, net))
    return cuts


def diffusion(ctx, placement):
    """Activ, and the diffusion contacts with their Metal1 stripes."""
    xs = placement.xs
    shapes, stripes = [], []
    columns = ctx.columns()
    contact_half = ctx.rule("Cnt.a") // 2
    for row_index, row in enumerate(("nmos", "pmos")):
        tokens = [column[row_index] for column in columns]

        # finger spans of the gates
        spans = {}
        for index, token in enumerate(tokens):
            if token.kind == "gate":
                device = ctx.recipe.devices[token.name]
                span = ctx.finger(row, nm(device.w))
                if span is None:
                    ctx.fail(f"device {device.name} is wider than the {row} diffusion band")
                spans[index] = span
        for index, token in enumerate(tokens):
            if token.kind != "diffusion":
                continue
            neighbours = [spans[i] for i in (index - 1, index + 1) if i in spans]
            if not neighbours:
                ctx.fail(f"diffusion {token.name} in the {row} row touches no gate")
            # narrower finger bounds the contacts
            spans[index] = (max(low for low, _ in neighbours), min(high for _, high in neighbours))

        # Activ, one run between breaks
        runs, current = [], []
        for index, token in enumerate(tokens):
            if token.kind in ("break", "empty"):
                if current:
                    runs.append(current)
                current = []
            else:
                current.append(index)
        if current:
            runs.append(current)
        for run in runs:
            shapes += activ_run(ctx, placement, tokens, spans, run, row)

        # contacts and stripes
        for index, token in enumerate(tokens):
            if token.kind != "diffusion" or not token.contacted:
                continue
            low, high = spans[index]
            x = xs[index]
            # Supply contacts pack towards their rail, the others towards the gate contacts.
            towards_rail = token.name in (POWER, GROUND)
            anchor = ("low" if towards_rail else "high") if row == "nmos" else \
                ("high" if towards_rail else "low")
            cuts = contacts_along(ctx, low, high, x - contact_half, x + contact_half, False, token.name,
                                  token.contacts or 0, anchor if token.contacts else None)
            if not cuts:
                beside = [tokens[i].name for i in (index - 1, index + 1)
                          if 0 <= i < len(tokens) and tokens[i].kind == "gate"]
                ctx.fail(f"no contact fits on {token.name} in the {row} row beside {' and '.join(beside)}; "
                         f"a contacted finger needs W of at least Cnt.a + 2 Cnt.c "
                         f"({(ctx.rule('Cnt.a') + 2 * ctx.rule('Cnt.c')) / 1000:g} um)")
            # A count of zero keeps the column's metal and leaves out only its contacts.
            if token.contacts != 0:
                shapes += cuts
            half = max(contact_half + ctx.rule("M1.c"), ctx.rule("M1.a") // 2)
            stripes.append(Rect("Metal1", x - half, cuts[0].y0 - ctx.rule("M1.c1"),
                                x + half, cuts[-1].y1 + ctx.rule("M1.c1"), token.name, index))
    return shapes, stripes


def activ_run(ctx, placement, tokens, spans, run, row):
    """Activ of one run, one rectangle for each stretch of equal finger width.

    Where the fingers beside a diffusion differ in width, the Activ steps Act.c from the wider
    gate, which needs that much source or drain along its whole width, and at least Gat.d from
    the narrower gate, whose poly passes the raised part there."""
    xs = placement.xs
    reach = ctx.rule("Cnt.a") // 2 + ctx.rule("Cnt.c")
    x0, span = xs[run[0]] - reach, spans[run[0]]
    shapes = []
    for index in run[1:-1]:
        token = tokens[index]
        before, after = spans.get(index - 1), spans.get(index + 1)
        if token.kind != "diffusion" or before == after:
            continue
        left = xs[index - 1] + nm(ctx.recipe.devices[tokens[index - 1].name].l) // 2
        right = xs[index + 1] - nm(ctx.recipe.devices[tokens[index + 1].name].l) // 2
        if after[1] - after[0] > before[1] - before[0]:
            step = right - ctx.rule("Act.c")
            clearance = step - left
        else:
            step = left + ctx.rule("Act.c")
            clearance = right - step
        if clearance < ctx.rule("Gat.d"):
            names = f"{tokens[index - 1].name} and {tokens[index + 1].name}"
            ctx.fail(f"{names} differ in width, and diffusion {token.name} between them in the {row} row "
                     f"is too short for the step in Activ (Act.c from the wider gate, Gat.d from the "
                     f"narrower); contact it or put a break there")
        shapes.append(Rect("Activ", x0, span[0], step, span[1], row))
        x0, span = step, after
    shapes.append(Rect("Activ", x0, span[0], xs[run[-1]] + reach, span[1], row))
    return shapes


def gates(ctx, placement):
    """Gate poly of each gate column, as (column, poly, contact height or None).

    A column whose two gates have one net gets one poly line and a contact on the contact
    track. Split gates get a poly each, with the NMOS contact one track lower and the PMOS
    contact one track higher."""
    xs = placement.xs
    polys = []
    contact_track = ctx.template["gate.contact_track"]
    pad_half = ctx.rule("Cnt.a") // 2 + ctx.rule("Cnt.d")
    for index, (lower, upper) in enumerate(ctx.columns()):
        devices = [ctx.recipe.devices[token.name] for token in (lower, upper) if token.kind == "gate"]
        if not devices:
            continue
        for device in devices:
            if nm(device.l) < ctx.rule("Gat.a"):
                ctx.fail(f"device {device.name} is shorter than Gat.a")

        # one poly a gate net
        split = len({device.gate for device in devices}) > 1
        groups = [[device] for device in devices] if split else [devices]
        for group in groups:
            track = contact_track
            if split:
                track += -1 if group[0].row == "nmos" else 1
            y = ctx.track_y(track)
            low, high = y - pad_half, y + pad_half
            for device in group:
                span = ctx.finger(device.row, nm(device.w))
                clearance = span[0] - (y + ctx.rule("Cnt.a") // 2) if device.row == "pmos" \
                    else (y - ctx.rule("Cnt.a") // 2) - span[1]
                if clearance < ctx.rule("Cnt.e"):
                    ctx.fail(f"the gate contact of {device.name} on track {track} comes closer than "
                             f"Cnt.e to its diffusion; make it narrower")
                low = min(low, span[0] - ctx.rule("Gat.c"))
                high = max(high, span[1] + ctx.rule("Gat.c"))
            half = nm(group[0].l) // 2
            polys.append((index, Rect("GatPoly", xs[index] - half, low, xs[index] + half, high,
                                      group[0].gate, index), y))
    return poly_wires(ctx, placement, polys)


def poly_wires(ctx, placement, polys):
    """Horizontal GatPoly between the diffusions joins the gates of one net in several columns."""
    xs = placement.xs
    half = ctx.rule("Gat.a") // 2
    for wire in ctx.recipe.wires:
        if wire.layer != "GatPoly":
            continue
        y = ctx.track_y(wire.track)
        grown = []
        for index, poly, pad_y in polys:
            if poly.net == wire.net and index in wire.columns:
                poly = poly.grown(y0=min(poly.y0, y - half), y1=max(poly.y1, y + half))
                if wire.contacts and index not in wire.contacts:
                    pad_y = None
            grown.append((index, poly, pad_y))
        polys = grown
        joined = {index for index, poly, _ in polys if poly.net == wire.net and index in wire.columns}
        if joined != set(wire.columns):
            missing = sorted(set(wire.columns) - joined)
            ctx.fail(f"GatPoly wire of {wire.net}: no gate of {wire.net} in columns {missing}")
        x0, x1 = xs[wire.columns[0]] - half, xs[wire.columns[-1]] + half
        polys.append((wire.columns[0], Rect("GatPoly", x0, y - half, x1, y + half, wire.net,
                                            wire.columns[0]), None))
    return polys


def pad(ctx, x, net, y, column):
    """Poly landing, contact and Metal1 of one gate contact centred at x, with its Metal1 routes."""
    half = ctx.rule("Cnt.a") // 2
    poly_half = half + ctx.rule("Cnt.d")
    metal_x = max(half + ctx.rule("M1.c"), ctx.rule("M1.a") // 2)
    metal_y = half + ctx.rule("M1.c1")
    metal = Rect("Metal1", x - metal_x, y - metal_y, x + metal_x, y + metal_y, net, column)
    return [
        Rect("GatPoly", x - poly_half, y - poly_half, x + poly_half, y + poly_half, net, column),
        Rect("Cont", x - half, y - half, x + half, y + half, net, column),
    ] + routing.extend(ctx, metal)


def place_pads(ctx, placement, stripes, polys):
    """Each gate contact goes as near its gate as Metal1 and GatPoly spacing allow.

    Returns the pads, and the first column whose contact found no room (None when all fit)."""
    obstacles = list(stripes) + [poly for _, poly, _ in polys]
    pads = []
    reach = ctx.rule("Cnt.a") + ctx.rule("Cnt.b") + ctx.rule("M1.b")
    for index, poly, y in polys:
        if y is None:
            continue
        stubs = wire_stubs(ctx, placement, poly.net, index)
        found = None
        for step in range(0, reach // ctx.grid + 1):
            for offset in ((0,) if step == 0 else (-step * ctx.grid, step * ctx.grid)):
                candidate = pad(ctx, placement.xs[index] + offset, poly.net, y, index)
                # pad stays on its gate
                if candidate[0].x0 > poly.x0 or candidate[0].x1 < poly.x1:
                    continue
                if checks.clear(ctx, candidate + stubs, obstacles) \
                        and checks.notch_free(ctx, candidate + stubs, obstacles):
                    found = candidate
                    break
            if found:
                break
        if found is None:
            return index, pads
        pads += found
        obstacles += found + stubs
    return None, pads


def wire_stubs(ctx, placement, net, column):
    """Metal1 that the net's Metal1 wires draw at the centre of this column.

    A wire's bar passes through the centre of each column it spans, so a contact moved off
    centre does not take the bar's end with it, and the bar must keep its spacing too."""
    half = ctx.rule("M1.a") // 2
    x = placement.xs[column]
    stubs = []
    for wire in ctx.recipe.wires:
        if wire.layer == "Metal1" and wire.net == net and wire.columns[0] <= column <= wire.columns[-1]:
            y = ctx.track_y(wire.track)
            stubs.append(Rect("Metal1", x - half, y - half, x + half, y + half, net, column))
    return stubs
