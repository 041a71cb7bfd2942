"""Column placement at the rule table's pitch."""

from dataclasses import dataclass

from .geometry import nm


@dataclass(frozen=True)
class Placement:
    xs: tuple           # column centres
    right: int          # right end of the device group

    def shifted(self, shift):
        return Placement(tuple(x + shift for x in self.xs), self.right + shift)


def pitch(ctx, left, right):
    """Least centre distance between two neighbouring places in one row."""
    contact_half = ctx.rule("Cnt.a") // 2
    if "empty" in (left.kind, right.kind):
        return 0
    kinds = {left.kind, right.kind}
    if kinds == {"diffusion", "gate"}:
        diffusion = left if left.kind == "diffusion" else right
        gate = left if left.kind == "gate" else right
        half_gate = nm(ctx.recipe.devices[gate.name].l) // 2
        if diffusion.contacted:
            return contact_half + ctx.rule("Cnt.f") + half_gate
        return ctx.rule("Gat.b") // 2 + half_gate
    if kinds == {"diffusion", "break"}:
        return contact_half + ctx.rule("Cnt.c") + ctx.up(ctx.rule("Act.b") // 2)
    ctx.fail(f"a {left.kind} cannot stand next to a {right.kind}")


def edge_reach(ctx, token):
    """How far a place reaches towards a cell side, and the margin it keeps there."""
    if token.kind in ("empty", "break"):
        return 0, 0
    if token.kind == "gate":
        ctx.fail("a row must start and end with a diffusion")
    if not token.contacted:
        ctx.fail("a row must start and end with a contacted diffusion")
    return ctx.rule("Cnt.a") // 2 + ctx.rule("Cnt.c"), ctx.up(ctx.rule("Act.b") // 2)


def place(ctx, extra):
    """Columns packed from the left cell edge, each moved right by its entry in extra."""
    columns = ctx.columns()
    reach = max(sum(edge_reach(ctx, token)) for token in columns[0])
    run_gap = 2 * (ctx.rule("Cnt.a") // 2 + ctx.rule("Cnt.c")) + ctx.rule("Act.b")
    xs = [reach]
    last = [0 if columns[0][row].kind != "empty" else None for row in (0, 1)]
    for index in range(1, len(columns)):
        gap = max(pitch(ctx, columns[index - 1][row], columns[index][row]) for row in (0, 1))
        x = xs[-1] + ctx.up(gap) + extra[index]
        for row in (0, 1):
            token = columns[index][row]
            # Runs that an empty column separates keep Act.b between them.
            previous = last[row]
            if token.kind == "diffusion" and previous is not None and previous < index - 1 \
                    and columns[previous][row].kind == "diffusion":
                x = max(x, xs[previous] + ctx.up(run_gap))
            if token.kind != "empty":
                last[row] = index
        xs.append(x)
    right = xs[-1] + max(sum(edge_reach(ctx, token)) for token in columns[-1])
    return Placement(tuple(xs), right)
