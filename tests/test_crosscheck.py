import math

import numpy as np
import pytest

from brickslice import ROOT
from brickslice.characterise import sequential
from brickslice.checks import crosscheck
from brickslice.checks.crosscheck import EDGES, CrosscheckError, compare_edges
from brickslice.sim import spice
from brickslice.views import liberty_reader
from helpers import counted

# comparison

REPORTED = {"rise": 0.0040, "fall": -0.0005}
ALLOWANCE = 0.0001


def test_equal_values_pass():
    compare_edges("equal", dict(REPORTED), dict(REPORTED), ALLOWANCE)


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("edge", EDGES)
def test_value_just_inside_passes(edge, sign):
    measured = dict(REPORTED, **{edge: REPORTED[edge] + sign * 0.99 * ALLOWANCE})
    compare_edges("inside", REPORTED, measured, ALLOWANCE)


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("edge", EDGES)
def test_value_just_past_fails(edge, sign):
    measured = dict(REPORTED, **{edge: REPORTED[edge] + sign * 1.01 * ALLOWANCE})
    with pytest.raises(CrosscheckError, match=f"past: {edge} reported"):
        compare_edges("past", REPORTED, measured, ALLOWANCE)


def test_swapped_edges_fail():
    swapped = {"rise": REPORTED["fall"], "fall": REPORTED["rise"]}
    with pytest.raises(CrosscheckError, match="rise reported .* fall reported"):
        compare_edges("swapped", swapped, REPORTED, ALLOWANCE)


def test_edges_too_close_to_tell_apart_fail():
    close = {"rise": 0.0040, "fall": 0.0040 - 1.99 * ALLOWANCE}
    with pytest.raises(CrosscheckError, match="swapped pair would pass"):
        compare_edges("close", close, close, ALLOWANCE)
    apart = {"rise": 0.0040, "fall": 0.0040 - 2.01 * ALLOWANCE}
    compare_edges("apart", apart, apart, ALLOWANCE)


@pytest.mark.parametrize("reported", [
    pytest.param({"rise": 0.0040}, id="no fall"),
    pytest.param({"rise": 0.0040, "fall": -0.0005, "both": 0.0}, id="extra edge"),
    pytest.param({"rise": 0.0040, "fall": "-0.0005"}, id="text"),
    pytest.param({"rise": 0.0040, "fall": None}, id="none"),
    pytest.param({"rise": math.nan, "fall": -0.0005}, id="nan"),
    pytest.param({"rise": True, "fall": -0.0005}, id="bool"),
    pytest.param([0.0040, -0.0005], id="list"),
])
def test_garbled_values_fail(reported):
    with pytest.raises(CrosscheckError):
        compare_edges("garbled", reported, REPORTED, ALLOWANCE)
    with pytest.raises(CrosscheckError):
        compare_edges("garbled", REPORTED, reported, ALLOWANCE)


@pytest.mark.parametrize("allowance", [0, -ALLOWANCE, math.inf, math.nan, None])
def test_bad_allowance_fails(allowance):
    with pytest.raises(CrosscheckError, match="allowance"):
        compare_edges("allowance", REPORTED, REPORTED, allowance)


# energy arithmetic

VDD = 1.2
WINDOW = (0.1, 2.1)
LOAD = 12e-15
INTERNAL = 3e-15      # charge that the cell itself draws, C


def energy_results(edge, **changes):
    rising = edge == "rise"
    results = {"ileak_old": 0.0, "ileak_new": 0.0, "tout": 0.6e-9,
               "vout_old": 0.0 if rising else VDD, "vout_new": VDD if rising else 0.0,
               "vstop": VDD if rising else 0.0,
               "qsupply": -(INTERNAL + (LOAD * VDD if rising else 0.0)),
               "qload": LOAD * VDD if rising else -LOAD * VDD}
    results.update(changes)
    return results


@pytest.mark.parametrize("edge", EDGES)
def test_energy_leaves_out_the_load(edge):
    found, energy = crosscheck.edge_energy(energy_results(edge), VDD, WINDOW, "canned")
    assert found == edge
    assert energy == pytest.approx(VDD * INTERNAL * 1e12)


def test_energy_leaves_out_leakage_on_each_side_of_the_crossing():
    before, after = 2e-9, 5e-9
    results = energy_results("fall", ileak_old=-before, ileak_new=-after)
    results["qsupply"] -= before * 0.5e-9 + after * 1.5e-9
    _, energy = crosscheck.edge_energy(results, VDD, WINDOW, "canned")
    assert energy == pytest.approx(VDD * INTERNAL * 1e12)


@pytest.mark.parametrize("changes, named", [
    ({"vout_new": 0.5 * VDD}, "not from rail to rail"),
    ({"vout_old": VDD}, "not from rail to rail"),
    ({"vstop": 0.97 * VDD}, "end of the window"),
    ({"tout": 2.2e-9}, "outside the window"),
    ({"tout": 0.05e-9}, "outside the window"),
], ids=["no switch", "stays high", "not settled", "late crossing", "early crossing"])
def test_energy_run_that_cannot_be_judged_raises(changes, named):
    with pytest.raises(CrosscheckError, match=named):
        crosscheck.edge_energy(energy_results("rise", **changes), VDD, WINDOW, "canned")


def test_energy_missing_result_raises():
    results = energy_results("rise")
    del results["qload"]
    with pytest.raises(spice.SpiceError, match="no result for qload"):
        crosscheck.edge_energy(results, VDD, WINDOW, "canned")


def test_energy_needs_both_output_edges(monkeypatch, tmp_path):
    netlist = tmp_path / "bs_inv_x1.spice"
    netlist.write_text(".subckt bs_inv_x1 A Y VDD VSS\n.ends\n")
    monkeypatch.setattr(spice, "kit", lambda: tmp_path / "nokit")
    monkeypatch.setattr(spice, "run", lambda deck, folder, label: energy_results("rise"))
    corner = spice.Corner("tt_1p20V_27C", "tt", VDD, 27.0)
    with pytest.raises(CrosscheckError, match="both input edges give an output rise"):
        crosscheck.own_energy(netlist, "bs_inv_x1", corner, "A", "Y", 0.2, 0.012, 2.0, tmp_path)


@pytest.mark.parametrize("nodes", [
    {"A": "in", "Y": "out", "VDD": "supply"},
    {"A": "in", "Y": "out", "VDD": "supply", "VSS": "0", "B": "side0"},
], ids=["port left open", "no such port"])
def test_instance_needs_every_port(tmp_path, nodes):
    netlist = tmp_path / "bs_inv_x1.spice"
    netlist.write_text(".subckt bs_inv_x1 A Y\n+ VDD VSS\n.ends\n")
    assert crosscheck.instance(netlist, "bs_inv_x1", {"A": "in", "Y": "out", "VDD": "s", "VSS": "0"}) == \
        "xcell in out s 0 bs_inv_x1"
    with pytest.raises(CrosscheckError, match="ports"):
        crosscheck.instance(netlist, "bs_inv_x1", nodes)
    with pytest.raises(CrosscheckError, match="no .subckt"):
        crosscheck.instance(netlist, "bs_latch_x1", nodes)


# setup pass criterion on drawn waveforms

TIMES = np.linspace(0.0, 5.0, 5001)
CHANGE, RELAXED = 1.0, 0.5        # deadline at 1.55 ns


def edge(times, at, length=0.2, low=0.0, high=VDD):
    """An edge from low to high whose midpoint is at 'at'."""
    return low + (high - low) * np.clip((times - at) / length + 0.5, 0.0, 1.0)


def shaped(rising, values):
    return values if rising else VDD - values


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
@pytest.mark.parametrize("at, passes", [(1.54, True), (1.56, False)], ids=["in time", "late"])
def test_pass_needs_arrival_by_the_deadline(rising, at, passes):
    values = shaped(rising, edge(TIMES, at))
    assert crosscheck.setup_passes(TIMES, values, VDD, rising, CHANGE, RELAXED) is passes


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
@pytest.mark.parametrize("dip, passes", [(0.91, True), (0.89, False)], ids=["within band", "out of band"])
def test_pass_needs_q_to_stay_near_the_rail(rising, dip, passes):
    values = edge(TIMES, 1.3) - edge(TIMES, 3.0, high=(1 - dip) * VDD) + edge(TIMES, 3.5, high=(1 - dip) * VDD)
    assert crosscheck.setup_passes(TIMES, shaped(rising, values), VDD, rising, CHANGE, RELAXED) is passes


@pytest.mark.parametrize("values", [
    pytest.param(np.zeros_like(TIMES), id="never moves"),
    pytest.param(edge(TIMES, 1.3) - edge(TIMES, 1.45) + edge(TIMES, 1.7), id="back and late"),
    pytest.param(edge(TIMES, 1.3, high=0.85 * VDD), id="short of the band"),
    pytest.param(edge(TIMES, 1.3) - edge(TIMES, 4.0), id="returns"),
])
def test_failing_shapes(values):
    assert crosscheck.setup_passes(TIMES, values, VDD, True, CHANGE, RELAXED) is False


def test_output_at_new_value_from_the_start_raises():
    with pytest.raises(CrosscheckError, match="from the start"):
        crosscheck.setup_passes(TIMES, np.full_like(TIMES, VDD), VDD, True, CHANGE, RELAXED)


def test_arrival_is_interpolated():
    assert crosscheck.arrival(TIMES, edge(TIMES, 1.2345), VDD, True) == pytest.approx(1.2345)


# bisection

BOUNDARY = 0.137


@pytest.mark.parametrize("failing, passing, passes", [
    (-1.0, 1.0, lambda offset: offset >= BOUNDARY),
    (1.0, -1.0, lambda offset: offset <= BOUNDARY),
], ids=["pass above", "pass below"])
def test_boundary_found(failing, passing, passes):
    wrapped, calls = counted(passes)
    assert abs(crosscheck.boundary(wrapped, failing, passing, 0.001) - BOUNDARY) <= 0.0005
    assert len(calls) == 2 + math.ceil(math.log2(2.0 / 0.001))


@pytest.mark.parametrize("failing, passing, named", [
    (0.5, 1.0, "failing end 0.5"),
    (-1.0, 0.1, "passing end 0.1"),
], ids=["failing end passes", "passing end fails"])
def test_boundary_needs_a_straddling_bracket(failing, passing, named):
    with pytest.raises(CrosscheckError, match=named):
        crosscheck.boundary(lambda offset: offset >= BOUNDARY, failing, passing, 0.001)


@pytest.mark.parametrize("failing, passing, resolution", [(-1.0, 1.0, 0.0), (-1.0, 1.0, -0.01),
                                                          (0.2, 0.2, 0.001)])
def test_boundary_without_bracket_raises(failing, passing, resolution):
    wrapped, calls = counted(lambda offset: offset >= BOUNDARY)
    with pytest.raises(CrosscheckError, match="no bracket"):
        crosscheck.boundary(wrapped, failing, passing, resolution)
    assert calls == []


def test_boundary_stops_after_its_limit():
    with pytest.raises(CrosscheckError, match="after 40 halvings"):
        crosscheck.boundary(lambda offset: offset >= BOUNDARY, -1.0, 1.0, 1e-30)


# waveform files

@pytest.mark.parametrize("text", ["", "1e-9 0.5\n" * 5, "1e-9 0.5 0.7\n" * 20, "1e-9 x\n" * 20,
                                  "1e-9 nan\n" * 20],
                         ids=["empty", "short", "three columns", "garbled", "nan"])
def test_unreadable_waveform_raises(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(CrosscheckError, match="wave.txt"):
        crosscheck.read_wave(path)


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(CrosscheckError, match="no readable waveform"):
        crosscheck.read_wave(tmp_path / "wave.txt")


# second simulations against the committed Liberty

def corner_named(name):
    return {corner.name: corner for corner in spice.load_corners()}[name]


# Point (2, 2) of each grid: corner, slew (ns), load (pF), our window after the edge (ns), tolerance (pJ).
# At 1.20 V the table gives rise 0.0039547 pJ and fall -0.000493209 pJ, and our own runs gave 0.0039813 pJ
# and -0.0004949 pJ. At 0.60 V and 125 C it gives 0.000947967 pJ and -0.000110506 pJ against our
# 0.0009584 pJ and -0.0001097 pJ. There the supply leaks 0.70 nA with A low and 1.85 nA with A high, which
# over the characteriser's 200 ns window is more than the fall energy, so its leakage removal counts.
ENERGY_POINTS = {
    "tt_1p20V_27C": (0.2, 0.012, 2.0, 0.0001),
    "tt_0p60V_125C": (1.5, 0.012, 50.0, 0.00003),
}


@pytest.fixture(scope="module", params=sorted(ENERGY_POINTS))
def inverter_energy(request, extracted_inverter, tmp_path_factory):
    corner = corner_named(request.param)
    slew, load, settle, tolerance = ENERGY_POINTS[corner.name]
    found = liberty_reader.read_liberty(ROOT / "lib" / f"brickslice_{corner.name}.lib")
    reported = liberty_reader.liberty_energy(found, "bs_inv_x1", "Y", "A", slew, load)
    measured = crosscheck.own_energy(extracted_inverter, "bs_inv_x1", corner, "A", "Y", slew, load, settle,
                                     tmp_path_factory.mktemp("energy"))
    return reported, measured, tolerance


def test_inverter_energy_matches_own_simulation(inverter_energy):
    reported, measured, tolerance = inverter_energy
    compare_edges("bs_inv_x1 internal energy", reported, measured, tolerance)


def test_inverter_energy_swapped_fails(inverter_energy):
    reported, measured, tolerance = inverter_energy
    swapped = {"rise": reported["fall"], "fall": reported["rise"]}
    with pytest.raises(CrosscheckError, match="rise reported .* fall reported"):
        compare_edges("bs_inv_x1 internal energy, edges swapped", swapped, measured, tolerance)


# First point of the setup table, where the characteriser brackets four relaxed delays either side and
# takes FIRST_STEPS steps. By the stated pass criterion our own bisection gave 0.1067 ns for D rising and
# 0.1223 ns for D falling, 0.0157 ns apart. The constraint runs load Q with 4 fF. Times are in ns.
SETUP_CORNER = "ss_1p20V_27C"
SETUP_SLEW = 0.02
SETUP_LOAD = 0.004
SETUP_TOLERANCE = 0.003
OWN_RESOLUTION = 0.001


@pytest.fixture(scope="module")
def latch_setup(extracted_latch, tmp_path_factory):
    corner = corner_named(SETUP_CORNER)
    found = liberty_reader.read_liberty(ROOT / "lib" / f"brickslice_{corner.name}.lib")
    reported = liberty_reader.liberty_constraint(found, "bs_latch_x1", "D", "G", "setup_falling",
                                             SETUP_SLEW, SETUP_SLEW)
    measured, relaxed = crosscheck.own_setup(extracted_latch, "bs_latch_x1", corner, "D", "G", "Q",
                                             SETUP_SLEW, SETUP_SLEW, SETUP_LOAD, 0.8, OWN_RESOLUTION,
                                             tmp_path_factory.mktemp("setup"))
    # The characteriser bisects its first point over a bracket of WINDOW relaxed delays.
    bracket = sequential.ConstraintRun.WINDOW * max(relaxed.values())
    reported_resolution = bracket / 2 ** sequential.FIRST_STEPS
    return reported, measured, SETUP_TOLERANCE + OWN_RESOLUTION + reported_resolution


def test_latch_setup_matches_own_bisection(latch_setup):
    reported, measured, allowance = latch_setup
    compare_edges("bs_latch_x1 setup against G falling", reported, measured, allowance)


def test_latch_setup_swapped_fails(latch_setup):
    reported, measured, allowance = latch_setup
    swapped = {"rise": reported["fall"], "fall": reported["rise"]}
    with pytest.raises(CrosscheckError, match="rise reported .* fall reported"):
        compare_edges("bs_latch_x1 setup, edges swapped", swapped, measured, allowance)


# Flip-flop leakage with CLK low and D high, where the slave stores Q. The stored value is set by
# nodesets on the inner nets, worked out by hand from the schematic: CN high and CP low, the open
# master at MX = D and MF = !D, the slave at SX = !Q and SF = Q. The Liberty file reaches the same
# states by writing them in a transient. At tt_1p20V_27C it gives 457.7 pW with Q low and 349.6 pW
# with Q high, and our own runs gave the same to 0.1 pW.
LEAKAGE_CORNER = "tt_1p20V_27C"
LEAKAGE_ALLOWANCE = 10e-12


def flop_guesses(vdd, stored):
    return {"cn": vdd, "cp": 0.0, "mx": vdd, "mf": 0.0, "sx": 0.0 if stored else vdd, "sf": vdd if stored else 0.0}


@pytest.fixture(scope="module")
def flop_leakage(extracted_flop, tmp_path_factory):
    corner = corner_named(LEAKAGE_CORNER)
    found = liberty_reader.read_liberty(ROOT / "lib" / f"brickslice_{corner.name}.lib")
    reported, measured = {}, {}
    for stored, key in ((False, "Q0"), (True, "Q1")):
        reported[key] = liberty_reader.liberty_leakage(found, "bs_dff_x1", f"!CLK&D&{'' if stored else '!'}Q")
        measured[key] = crosscheck.own_stored_leakage(
            extracted_flop, "bs_dff_x1", corner, {"CLK": False, "D": True}, flop_guesses(corner.vdd, stored),
            "Q", stored, tmp_path_factory.mktemp(f"leakage_{key}"))
    return reported, measured


def test_flop_leakage_matches_own_simulation(flop_leakage):
    reported, measured = flop_leakage
    compare_edges("bs_dff_x1 leakage, CLK low and D high", reported, measured, LEAKAGE_ALLOWANCE, ("Q0", "Q1"))


def test_flop_leakage_swapped_fails(flop_leakage):
    reported, measured = flop_leakage
    swapped = {"Q0": reported["Q1"], "Q1": reported["Q0"]}
    with pytest.raises(CrosscheckError, match="Q0 reported .* Q1 reported"):
        compare_edges("bs_dff_x1 leakage, states swapped", swapped, measured, LEAKAGE_ALLOWANCE, ("Q0", "Q1"))


def test_flop_leakage_wrong_state_fails(extracted_flop, tmp_path):
    corner = corner_named(LEAKAGE_CORNER)
    with pytest.raises(CrosscheckError, match="the stored value was not held"):
        crosscheck.own_stored_leakage(extracted_flop, "bs_dff_x1", corner, {"CLK": False, "D": True},
                                      flop_guesses(corner.vdd, False), "Q", True, tmp_path)


@pytest.mark.parametrize("name, message", [("none.spice", "netlist not found"), ("", "netlist is a folder")])
def test_unreadable_netlist_is_named(tmp_path, name, message):
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.subckt_ports(tmp_path / name, "bs_inv_x1")
