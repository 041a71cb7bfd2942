import math

import pytest

from brickslice.characterise.bisection import MARGIN, STEPS, BisectionError, bisect, bracket, neighbour_bracket, search
from helpers import counted

BOUNDARY = 0.137


def later(offset):
    return offset >= BOUNDARY


def earlier(offset):
    return offset <= BOUNDARY


@pytest.mark.parametrize("passes", [later, earlier], ids=["pass-above", "pass-below"])
def test_bisect_finds_boundary(passes):
    low, high = -1.0, 1.0
    result = bisect(passes, low, high)
    assert passes(result)
    assert abs(result - BOUNDARY) <= (high - low) / 2 ** STEPS


@pytest.mark.parametrize("steps", [1, 6, 12])
def test_bisect_call_count(steps):
    passes, calls = counted(later)
    bisect(passes, -1.0, 1.0, steps)
    assert len(calls) == 2 + steps


@pytest.mark.parametrize("low, high, state", [(0.2, 1.0, "pass"), (-1.0, 0.1, "fail")])
def test_bracket_must_straddle(low, high, state):
    with pytest.raises(BisectionError, match=f"both ends {state}"):
        bisect(later, low, high)


@pytest.mark.parametrize("low, high", [(0.5, 0.5), (1.0, -1.0)])
def test_empty_bracket(low, high):
    passes, calls = counted(later)
    with pytest.raises(BisectionError, match="empty"):
        bisect(passes, low, high)
    assert calls == []


def test_bracket_around_prediction():
    assert bracket(0.2, 0.05) == pytest.approx((0.15, 0.25))
    assert bracket(-0.1, 0.3) == pytest.approx((-0.4, 0.2))


def test_bisect_wobbly_figure():
    # a measured figure that wobbles but still rises with the offset
    def figure(offset):
        return offset + 0.004 * math.sin(200 * offset)

    def passes(offset):
        return figure(offset) >= figure(0.5)

    result = bisect(passes, 0.0, 1.0, 12)
    assert passes(result)
    assert abs(result - 0.5) <= 1 / 4096


# brackets from the neighbouring grid points

def test_flat_neighbours_give_margin_only():
    assert neighbour_bracket(2.0, 9.0, left=1.0, above=1.0, diagonal=1.0) == pytest.approx(
        (1.0 - 2 * MARGIN, 1.0 + 2 * MARGIN))


@pytest.mark.parametrize("left, above, diagonal, low, high", [
    (1.0, 3.0, 0.5, 1.0, 3.5), (3.0, 1.0, 0.5, 1.0, 3.5), (1.0, 3.0, 4.0, 0.0, 3.0)],
    ids=["left-lower", "above-lower", "extrapolation-lowest"])
def test_neighbour_bracket_spans_predictions(left, above, diagonal, low, high):
    assert neighbour_bracket(1.0, 0.0, left, above, diagonal) == pytest.approx((low - MARGIN, high + MARGIN))


@pytest.mark.parametrize("neighbour", ["left", "above"])
@pytest.mark.parametrize("shift, width", [(2 * MARGIN * 1.01, MARGIN * 1.01), (2 * MARGIN * 0.99, MARGIN)],
                         ids=["ramp-wider", "margin-wider"])
def test_single_neighbour_allows_half_the_ramp(neighbour, shift, width):
    assert neighbour_bracket(1.0, shift, **{neighbour: 0.4}) == pytest.approx((0.4 - width, 0.4 + width))


@pytest.mark.parametrize("relaxed, shift, neighbours", [
    (0.0, 0.1, {"left": 0.1}), (-1.0, 0.1, {"left": 0.1}), (math.nan, 0.1, {"left": 0.1}),
    (1.0, -0.1, {"left": 0.1}), (1.0, math.nan, {"left": 0.1}), (1.0, 0.1, {}),
    (1.0, 0.1, {"left": 0.1, "above": 0.2}), (1.0, 0.1, {"left": 0.1, "diagonal": 0.2})],
    ids=["zero-delay", "negative-delay", "nan-delay", "negative-shift", "nan-shift", "no-neighbour",
         "no-diagonal", "no-above"])
def test_garbled_neighbours_fail(relaxed, shift, neighbours):
    with pytest.raises(BisectionError, match="bracket"):
        neighbour_bracket(relaxed, shift, **neighbours)


# search: bisect after widening towards the boundary

@pytest.mark.parametrize("passes, above", [(later, True), (earlier, False)], ids=["pass-above", "pass-below"])
@pytest.mark.parametrize("low, high, widenings", [(0.1, 0.2, 0), (0.15, 0.25, 1), (0.0, 0.1, 1)],
                         ids=["straddles", "boundary-below", "boundary-above"])
def test_search_widens_from_known_end(passes, above, low, high, widenings):
    passes, calls = counted(passes)
    value, widened = search(passes, low, high, above=above)
    assert widened == widenings and len(calls) == 2 + widenings + STEPS == len(set(calls))
    assert abs(value - BOUNDARY) <= (high - low) / 2 ** STEPS


@pytest.mark.parametrize("beyond, found", [(12.9, True), (13.1, False)], ids=["last-reach", "past-reach"])
def test_search_reach(beyond, found):
    # three widenings reach 1 + 3 + 9 bracket lengths below the first bracket
    low, high = BOUNDARY + beyond * 0.01, BOUNDARY + (beyond + 1) * 0.01
    passes, calls = counted(later)
    if found:
        assert search(passes, low, high)[1] == 3
    else:
        with pytest.raises(BisectionError, match="no bracket within 3 widenings"):
            search(passes, low, high)
    assert len(set(calls[:5])) == 5


@pytest.mark.parametrize("low, high", [(0.5, 0.5), (1.0, -1.0), (math.nan, 1.0)])
def test_search_empty_bracket(low, high):
    passes, calls = counted(later)
    with pytest.raises(BisectionError, match="empty"):
        search(passes, low, high)
    assert calls == []
