import math

import numpy as np
import pytest

from brickslice.study import fit
from brickslice.study.fit import CAPTURED, FAILED, UNRESOLVED, FitError, Run

TAU, T0 = 6e-9, 60e-12
T_META = -203.5e-12
STEPS = (300e-12, 150e-12)
FLOOR = 2e-15
BRACKET = (-5e-9, 5e-9)


def boundary(shift=FLOOR):
    """Offsets below t_meta capture; at the finer step t_meta sits shift later."""
    def outcome(offset, step):
        edge = T_META + (shift if step == STEPS[1] else 0.0)
        return CAPTURED if offset < edge else FAILED
    return outcome


def delay(distance, tau=TAU, t0=T0):
    return tau * math.log(t0 / (2 * distance))


def runs_for(distances, tau=TAU, t0=T0):
    return [Run(CAPTURED, delay(distance, tau, t0)) for distance in distances]


# t_meta and the floor

@pytest.mark.parametrize("shift", [FLOOR, -FLOOR], ids=["later", "earlier"])
def test_meta_and_floor(shift):
    meta = fit.find_meta(boundary(shift), *BRACKET, STEPS)
    assert abs(meta.t_meta - T_META) <= meta.width
    assert meta.floor == pytest.approx(FLOOR, rel=0.25)
    assert meta.width < FLOOR / 2


def test_meta_large_floor_found_at_first_check():
    meta = fit.find_meta(boundary(2e-12), *BRACKET, STEPS)
    assert meta.floor == pytest.approx(2e-12, rel=0.25)


@pytest.mark.parametrize("ends", [(-5e-9, -4e-9), (1e-9, 5e-9)], ids=["both capture", "both fail"])
def test_meta_bracket_not_straddling(ends):
    with pytest.raises(FitError, match="does not straddle"):
        fit.find_meta(boundary(), *ends, STEPS)


def test_meta_bracket_straddles_only_at_coarse_step():
    # just past the bracket's end at the finer step
    with pytest.raises(FitError, match="does not straddle"):
        fit.find_meta(boundary(shift=1e-9), T_META - 1e-9, T_META + 0.9e-9, STEPS)


def test_meta_empty_bracket():
    with pytest.raises(FitError, match="empty"):
        fit.find_meta(boundary(), 1e-9, 1e-9, STEPS)


def test_meta_no_floor():
    with pytest.raises(FitError, match="no numerical floor"):
        fit.find_meta(boundary(shift=0.0), *BRACKET, STEPS, halvings=30)


def test_meta_garbled_run():
    def outcome(offset, step):
        return "maybe" if abs(offset) < 1e-9 else boundary()(offset, step)
    with pytest.raises(FitError, match="maybe"):
        fit.find_meta(outcome, *BRACKET, STEPS)


def test_meta_unresolved_run():
    def outcome(offset, step):
        return UNRESOLVED if abs(offset - T_META) < 1e-12 else boundary()(offset, step)
    with pytest.raises(FitError, match="unresolved"):
        fit.find_meta(outcome, *BRACKET, STEPS)


# outcome of a run

@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_judge(rising):
    vdd = 0.6
    new, old = (vdd, 0.0) if rising else (0.0, vdd)
    assert fit.judge(new, vdd, rising) == CAPTURED
    assert fit.judge(old, vdd, rising) == FAILED
    assert fit.judge(vdd / 2, vdd, rising) == UNRESOLVED

    # just inside and just past the 10% bands
    inward = 1 if rising else -1
    assert fit.judge(new - inward * 0.099 * vdd, vdd, rising) == CAPTURED
    assert fit.judge(new - inward * 0.101 * vdd, vdd, rising) == UNRESOLVED
    assert fit.judge(old + inward * 0.099 * vdd, vdd, rising) == FAILED
    assert fit.judge(old + inward * 0.101 * vdd, vdd, rising) == UNRESOLVED


def test_judge_garbled():
    with pytest.raises(FitError):
        fit.judge(math.nan, 0.6, True)


# the line

def test_fit_known_tau_and_t0():
    distances = fit.log_grid(FLOOR)
    line = fit.fit_line(distances, runs_for(distances))
    assert line.tau == pytest.approx(TAU, rel=1e-9)
    # T0 is the whole window, twice the distance at which the line reaches zero
    assert line.t0 == pytest.approx(T0, rel=1e-9)
    assert line.settled == len(distances) and line.unresolved == 0
    assert line.span == pytest.approx(fit.DECADES)
    assert len(line.decade_taus) == fit.DECADES
    assert all(value == pytest.approx(TAU) for value in line.decade_taus)


def test_fit_grid_starts_ten_floors_up():
    distances = fit.log_grid(FLOOR)
    assert distances[0] == pytest.approx(10 * FLOOR)
    assert distances[-1] == pytest.approx(10 * FLOOR * 10 ** fit.DECADES)


def test_fit_with_jitter_of_the_floor():
    random = np.random.default_rng(20261220)
    distances = fit.log_grid(FLOOR)
    runs = runs_for([distance + random.uniform(-FLOOR, FLOOR) for distance in distances])
    line = fit.fit_line(distances, runs)
    assert line.tau == pytest.approx(TAU, rel=0.05)
    assert line.t0 == pytest.approx(T0, rel=0.3)


def test_fit_with_unresolved_points():
    distances = fit.log_grid(FLOOR)
    runs = runs_for(distances)
    runs[0] = runs[1] = Run(UNRESOLVED)
    line = fit.fit_line(distances, runs)
    assert line.tau == pytest.approx(TAU, rel=1e-9)
    assert line.unresolved == 2 and line.settled == len(distances) - 2


def test_fit_just_under_two_decades():
    distances = list(np.geomspace(1e-14, 1e-14 * 10 ** 1.99, 9))
    with pytest.raises(FitError, match="fewer than 2"):
        fit.fit_line(distances, runs_for(distances))
    distances = list(np.geomspace(1e-14, 1e-12, 9))
    assert fit.fit_line(distances, runs_for(distances)).tau == pytest.approx(TAU)


def test_fit_unresolved_points_leave_too_little():
    distances = fit.log_grid(FLOOR)
    runs = runs_for(distances)
    for index in range(6):
        runs[index] = Run(UNRESOLVED)
    with pytest.raises(FitError, match="fewer than 2"):
        fit.fit_line(distances, runs)


def test_fit_points_not_falling():
    distances = fit.log_grid(FLOOR)
    runs = runs_for(distances)
    runs[5] = Run(CAPTURED, runs[3].clock_to_q)
    with pytest.raises(FitError, match="does not fall"):
        fit.fit_line(distances, runs)


def test_fit_failed_point_before_t_meta():
    distances = fit.log_grid(FLOOR)
    runs = runs_for(distances)
    runs[4] = Run(FAILED)
    with pytest.raises(FitError, match="failed to capture"):
        fit.fit_line(distances, runs)


@pytest.mark.parametrize("change", ["missing run", "nan delay", "unknown outcome", "negative distance"])
def test_fit_garbled_input(change):
    distances = fit.log_grid(FLOOR)
    runs = runs_for(distances)
    if change == "missing run":
        runs.pop()
    elif change == "nan delay":
        runs[2] = Run(CAPTURED, math.nan)
    elif change == "unknown outcome":
        runs[2] = Run("settled", 1e-9)
    else:
        distances[0] = -distances[0]
    with pytest.raises(FitError):
        fit.fit_line(distances, runs)


def test_grid_without_floor():
    for floor in (0.0, -1e-15, math.nan):
        with pytest.raises(FitError):
            fit.log_grid(floor)


# worst picks

def bent(first, second):
    """Two decades of different slopes, joined where the first ends."""
    distances = list(np.geomspace(1e-14, 1e-12, 9))
    knee = distances[4]
    runs = [Run(CAPTURED, delay(knee) + (first if distance < knee else second) * math.log(knee / distance))
            for distance in distances]
    return distances, runs


@pytest.mark.parametrize("first, second", [(6e-9, 4e-9), (4e-9, 6e-9)], ids=["steep first", "steep second"])
def test_steepest_decade(first, second):
    line = fit.fit_line(*bent(first, second))
    assert line.decade_taus == pytest.approx((first, second))
    assert line.steepest == pytest.approx(6e-9)
    assert 4e-9 < line.tau < 6e-9


@pytest.mark.parametrize("rise, fall", [(5e-9, 6e-9), (6e-9, 5e-9)], ids=["fall larger", "rise larger"])
def test_worse_edge(rise, fall):
    distances = fit.log_grid(FLOOR)
    lines = {"rise": fit.fit_line(distances, runs_for(distances, rise)),
             "fall": fit.fit_line(distances, runs_for(distances, fall))}
    edge, line = fit.worse(lines)
    assert edge == ("rise" if rise > fall else "fall")
    assert line.tau == pytest.approx(max(rise, fall))


def test_worse_without_edges():
    with pytest.raises(FitError):
        fit.worse({})
