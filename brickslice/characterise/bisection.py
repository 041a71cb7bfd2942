"""Setup and hold by bisection on the data-to-clock offset."""

STEPS = 6
WIDENINGS = 3
MARGIN = 0.25       # relaxed delays beyond the predictions from the neighbours


class BisectionError(Exception):
    pass


def bisect(passes, low, high, steps=STEPS):
    """The boundary between failing and passing offsets, to within (high - low) / 2**steps.

    The bracket is confirmed first: exactly one end must pass. The passing end of the final
    bracket is returned, so the result always passes."""
    if not low < high:
        raise BisectionError(f"the bracket [{low:g}, {high:g}] is empty")
    low_passes, high_passes = passes(low), passes(high)
    if low_passes == high_passes:
        state = "pass" if low_passes else "fail"
        raise BisectionError(f"the bracket [{low:g}, {high:g}] does not straddle the boundary "
                             f"(both ends {state})")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle) == low_passes:
            low = middle
        else:
            high = middle
    return low if low_passes else high


def search(passes, low, high, widenings=WIDENINGS, steps=STEPS, above=True):
    """bisect over [low, high], widened first if both ends pass or both fail.

    Passing offsets lie above the boundary (below it without above), so ends that agree show on which
    side it lies. The bracket moves to that side and keeps the end already run, so a widening costs one
    simulation, and each new bracket is three times as long as the one before. Returns the boundary and
    the number of widenings taken."""
    # each end simulated once
    known = {}

    def measured(offset):
        if offset not in known:
            known[offset] = passes(offset)
        return known[offset]

    if not low < high:
        raise BisectionError(f"the bracket [{low:g}, {high:g}] is empty")

    # widen towards the boundary
    start, length = (low, high), high - low
    for widening in range(widenings + 1):
        low_passes, high_passes = measured(low), measured(high)
        if low_passes != high_passes:
            return bisect(measured, low, high, steps), widening
        if low_passes == above:
            low, high = low - length, low
        else:
            low, high = high, high + length
        length *= 3
    raise BisectionError(f"no bracket within {widenings} widenings of [{start[0]:g}, {start[1]:g}] "
                         f"straddles the boundary")


def bracket(predicted, width):
    return predicted - width, predicted + width


def neighbour_bracket(relaxed, shift, left=None, above=None, diagonal=None):
    """A bracket for a grid point from its computed neighbours, in the units of relaxed.

    With the left, above and above-left neighbours, the point is predicted as its left neighbour, as
    the one above, and as its left neighbour plus the change along the row above. The bracket spans
    the three with MARGIN relaxed delays to spare at each end, so it stays narrow where the table is
    flat. With one neighbour, the bracket is centred on it and also allows half the change in edge ramp
    (shift), because a slower edge can move the boundary by up to half its ramp."""
    if not (relaxed > 0 and shift >= 0):
        raise BisectionError(f"a relaxed delay of {relaxed:g} and a ramp change of {shift:g} give no bracket")
    given = [value is not None for value in (left, above, diagonal)]
    if given == [True, True, True]:
        predictions = (left, above, left + above - diagonal)
        return min(predictions) - MARGIN * relaxed, max(predictions) + MARGIN * relaxed
    if given in ([True, False, False], [False, True, False]):
        return bracket(above if left is None else left, max(MARGIN * relaxed, shift / 2))
    raise BisectionError(f"no bracket from neighbours left {left}, above {above} and above-left {diagonal}")
