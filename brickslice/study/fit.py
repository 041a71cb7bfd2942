"""t_meta by bisection down to the numerical floor, and tau and T0 from clock-to-Q against log offset."""

import math
from dataclasses import dataclass

import numpy as np

CAPTURED, FAILED, UNRESOLVED = "captured", "failed", "unresolved"
RAIL = 0.10                 # a settled Q is within 10% of vdd of a rail

# bisection
FIRST_CHECK = 18            # halvings before the first check at the finer step
CHECK_EVERY = 4             # and between checks
REFINE = 3                  # halvings past the first disagreement
HALVINGS = 64

# grid
FLOOR_MARGIN = 10
DECADES = 3
MIN_DECADES = 2
PER_DECADE = 4


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    outcome: str
    clock_to_q: float = math.nan     # s, from the capturing clock edge; captured runs only


def judge(final, vdd, rising, rail=RAIL):
    """Outcome of a run from Q at the end of its window: near the new value, near the old one, or neither."""
    if not math.isfinite(final):
        raise FitError(f"Q at the end of the window is {final}")
    new, old = (vdd, 0.0) if rising else (0.0, vdd)
    if abs(final - new) <= rail * vdd:
        return CAPTURED
    if abs(final - old) <= rail * vdd:
        return FAILED
    return UNRESOLVED


# t_meta and the floor

@dataclass(frozen=True)
class Meta:
    t_meta: float           # s, D's 50% point less the clock's
    floor: float            # s, how far t_meta moves between the two maximum steps
    width: float            # s, the final bracket at the coarser step
    runs: int


def find_meta(outcome, low, high, steps, halvings=HALVINGS, first_check=FIRST_CHECK,
              check_every=CHECK_EVERY):
    """The offset at which capture stops, bisected at steps[0] until runs at steps[1] disagree.

    outcome(offset, step) is CAPTURED or FAILED, and offsets below t_meta capture. From first_check
    halvings on, the ends of the bracket are run at the second step as well, every check_every halvings.
    While both ends agree, t_meta at that step lies in the same bracket, so the two are closer than its
    width and the bisection goes on. Once an end disagrees, t_meta at the second step is bisected to the
    same width between that end and the last bracket whose ends agreed, and the floor is the distance
    between the two values."""
    coarse, fine = steps
    calls = [0]

    def run(offset, step):
        calls[0] += 1
        result = outcome(offset, step)
        if result not in (CAPTURED, FAILED):
            raise FitError(f"the run at offset {offset:.6g} s gave {result!r}, not captured or failed")
        return result

    if not low < high:
        raise FitError(f"the bracket [{low:.6g}, {high:.6g}] s is empty")
    for step in (coarse, fine):
        ends = run(low, step), run(high, step)
        if ends != (CAPTURED, FAILED):
            raise FitError(f"the bracket [{low:.6g}, {high:.6g}] s does not straddle t_meta at a maximum step "
                           f"of {step:.3g} s (the ends gave {ends[0]} and {ends[1]})")

    # bisection at the coarser step, checked at the finer one
    agreed = (low, high)
    for halving in range(1, halvings + 1):
        middle = (low + high) / 2
        if not low < middle < high:
            break
        if run(middle, coarse) == CAPTURED:
            low = middle
        else:
            high = middle
        if halving < first_check or (halving - first_check) % check_every:
            continue
        ends = run(low, fine), run(high, fine)
        if ends == (CAPTURED, FAILED):
            agreed = (low, high)
            continue

        # The finer step's t_meta lies outside the bracket, between it and the last agreed one. Both are
        # narrowed a few halvings further, so the floor is known to a fraction of itself.
        if ends[0] == FAILED:
            outer, inner = agreed[0], low
        else:
            outer, inner = high, agreed[1]
        for _ in range(REFINE):
            middle = (low + high) / 2
            if run(middle, coarse) == CAPTURED:
                low = middle
            else:
                high = middle
        other = bisect_to(lambda offset: run(offset, fine), outer, inner, high - low)
        t_meta = (low + high) / 2
        return Meta(t_meta, abs(other - t_meta), high - low, calls[0])
    raise FitError(f"runs at maximum steps of {coarse:.3g} and {fine:.3g} s agree on a bracket of "
                   f"{high - low:.3g} s after {halving} halvings, so no numerical floor was found")


def bisect_to(outcome, first, second, width):
    """The boundary between first and second (in either order) to within width, where first captures."""
    captured, failed = first, second
    while abs(failed - captured) > width:
        middle = (captured + failed) / 2
        if middle in (captured, failed):
            break
        if outcome(middle) == CAPTURED:
            captured = middle
        else:
            failed = middle
    return (captured + failed) / 2


# grid and fit

def log_grid(floor, decades=DECADES, per_decade=PER_DECADE, margin=FLOOR_MARGIN):
    """Distances before t_meta, from margin times the floor up over the given decades."""
    if not (math.isfinite(floor) and floor > 0):
        raise FitError(f"a floor of {floor} s gives no grid")
    start = margin * floor
    return [start * 10 ** (k / per_decade) for k in range(decades * per_decade + 1)]


@dataclass(frozen=True)
class Line:
    tau: float              # s, the slope of clock-to-Q against ln(distance), negated
    t0: float               # s, the whole window on both sides of t_meta
    decade_taus: tuple      # slope of each decade of the grid, from the shortest distances up
    settled: int
    unresolved: int
    span: float             # decades between the shortest and longest settled distance

    @property
    def steepest(self):
        return max(self.decade_taus)


def slope(distances, delays):
    fit = np.polyfit(np.log(distances), delays, 1)
    return float(-fit[0]), float(fit[1])


def fit_line(distances, runs, per_decade=PER_DECADE, min_decades=MIN_DECADES):
    """Tau and T0 of clock-to-Q = tau ln(T0 / (2 distance)) through the settled runs.

    Runs must be captures, or unresolved runs, which are left out. A failed run before t_meta, a
    clock-to-Q that does not fall as the distance grows, or fewer than min_decades of settled points
    raise FitError."""
    if len(distances) != len(runs):
        raise FitError(f"{len(distances)} distances and {len(runs)} runs")
    points = sorted(zip(distances, runs), key=lambda pair: pair[0])
    settled = []
    for distance, run in points:
        if not (math.isfinite(distance) and distance > 0):
            raise FitError(f"a distance of {distance} s before t_meta")
        if run.outcome == FAILED:
            raise FitError(f"the run {distance:.3g} s before t_meta failed to capture")
        if run.outcome == CAPTURED:
            if not (math.isfinite(run.clock_to_q) and run.clock_to_q > 0):
                raise FitError(f"the run {distance:.3g} s before t_meta has a clock-to-Q of {run.clock_to_q}")
            settled.append((distance, run.clock_to_q))
        elif run.outcome != UNRESOLVED:
            raise FitError(f"the run {distance:.3g} s before t_meta gave {run.outcome!r}")

    # falling and wide enough
    for (near, slow), (far, fast) in zip(settled, settled[1:]):
        if not fast < slow:
            raise FitError(f"clock-to-Q does not fall with offset: {slow:.6g} s at {near:.3g} s before t_meta, "
                           f"{fast:.6g} s at {far:.3g} s")
    span = math.log10(settled[-1][0] / settled[0][0]) if len(settled) > 1 else 0.0
    if span < min_decades - 1e-9:
        raise FitError(f"the settled points span {span:.2f} decades, fewer than {min_decades}")

    # the line and its decades
    distance, delay = (np.array(column) for column in zip(*settled))
    tau, intercept = slope(distance, delay)
    if not tau > 0:
        raise FitError(f"the fitted slope gives tau = {tau:.3g} s")
    decades = []
    start = distance[0]
    while True:
        inside = (distance >= start * (1 - 1e-9)) & (distance <= start * 10 * (1 + 1e-9))
        if inside.sum() < 2 or distance[inside][-1] < start * 10 * (1 - 1e-9):
            break
        decades.append(slope(distance[inside], delay[inside])[0])
        start *= 10
    if not decades:
        raise FitError("no whole decade of settled points")
    return Line(tau, 2 * math.exp(intercept / tau), tuple(decades), len(settled),
                sum(run.outcome == UNRESOLVED for _, run in points), span)


def worse(fits):
    """The D edge whose fit has the larger tau, as (edge, line), from a dict of edge to Line."""
    if not fits:
        raise FitError("no fitted edge")
    return max(fits.items(), key=lambda item: item[1].tau)
