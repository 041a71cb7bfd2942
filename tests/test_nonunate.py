import re
from pathlib import Path

import pytest

from brickslice.characterise import arcs, kinds, testbench
from brickslice.characterise.arcs import Arc, ArcTables
from brickslice.characterise.command import CellResult
from brickslice.characterise.logic import Function
from brickslice.characterise.testbench import Cell, CharacteriseError, Grid
from brickslice.sim import spice
from brickslice.views import liberty, verilog

MUX2 = "(S&A1)|(!S&A0)"
TYPICAL = spice.Corner("tt_1p20V_27C", "tt", 1.2, 27.0)
SMALL = Grid((0.06, 0.2), (0.004,), 6.0)
SELECT_RISES = (("A0", False), ("A1", True))      # X follows S
SELECT_FALLS = (("A0", True), ("A1", False))      # X follows !S


def mux_cell():
    kind = kinds.Combinational({"X": Function(MUX2)})
    return Cell("bs_mux2_x1", kind, ["A0", "A1", "S", "X", "VDD", "VSS"], Path("bs_mux2_x1.spice"))


def select_arcs():
    found = {arc.side: arc for arc in arcs.arcs(mux_cell()) if arc.pin == "S"}
    assert set(found) == {SELECT_RISES, SELECT_FALLS}
    return found[SELECT_RISES], found[SELECT_FALLS]


def results_for(arc, grid, delays, charges):
    """ngspice results of one side state: delays by output edge (ns), input charges by input edge (pC)."""
    vdd, found = TYPICAL.vdd, {}
    for edge_in, edge_out in zip(("rise", "fall"), arc.output_edges):
        for i, j in grid.points:
            name = f"{edge_out}_{i}_{j}"
            values = {"delay": delays[edge_out] * 1e-9 * (1 + i + j), "slew": 2 * delays[edge_out] * 1e-9,
                      "vend": vdd if edge_out == "rise" else 0.0, "istart": 0.0, "iend": 0.0,
                      "qdd": -1e-13, "qin": charges[edge_in] * 1e-12, "before": 1e-9, "after": 1e-9}
            found.update({f"{key}_{name}": value for key, value in values.items()})
    return found


def tables_for(arc, delays, charges=None, grid=SMALL):
    charges = charges or {"rise": 0.001, "fall": 0.002}
    results = results_for(arc, grid, delays, charges)
    return arcs.arc_tables(results, mux_cell(), TYPICAL, arc, grid, f"bs_mux2_x1 {arc.label}")


# arcs of the mux

def test_select_arc_runs_each_state_with_its_own_sense():
    rises, falls = select_arcs()
    assert (rises.sense, rises.state_sense, rises.output_edges) == ("non_unate", "positive_unate", ("rise", "fall"))
    assert (falls.sense, falls.state_sense, falls.output_edges) == ("non_unate", "negative_unate", ("fall", "rise"))


def test_data_arcs_stay_positive_unate():
    data = [arc for arc in arcs.arcs(mux_cell()) if arc.pin != "S"]
    assert len(data) == 4
    assert {(arc.sense, arc.state_sense) for arc in data} == {("positive_unate", "positive_unate")}


def measured_edges(deck, key, pin="s", output="x"):
    """The input and output edges behind one echoed result of the first grid point of a deck."""
    block = deck.split("\ntran ")[1]
    index = re.search(rf"echo bsres {key} \$&delay_(\d)", block).group(1)
    edge_in = re.search(rf"meas tran tin_{index} when v\({pin}\)=0\.6 (rise|fall)=1", block).group(1)
    edge_out = re.search(rf"meas tran tout_{index} when v\({output}\)=0\.6 (rise|fall)=1", block).group(1)
    return edge_in, edge_out


def test_output_rise_comes_from_input_rise_then_input_fall():
    rises, falls = select_arcs()
    rise_deck, _ = arcs.arc_deck(mux_cell(), TYPICAL, rises, SMALL)
    fall_deck, _ = arcs.arc_deck(mux_cell(), TYPICAL, falls, SMALL)
    assert measured_edges(rise_deck, "delay_rise_0_0") == ("rise", "rise")
    assert measured_edges(fall_deck, "delay_rise_0_0") == ("fall", "rise")
    assert measured_edges(fall_deck, "delay_fall_0_0") == ("rise", "fall")

    first = tables_for(rises, {"rise": 0.1, "fall": 0.2}, {"rise": 0.003, "fall": 0.004})
    second = tables_for(falls, {"rise": 0.3, "fall": 0.4}, {"rise": 0.005, "fall": 0.006})
    assert first.delay["rise"][(0, 0)] == pytest.approx(0.1)
    assert second.delay["rise"][(0, 0)] == pytest.approx(0.3)
    assert first.charge["rise"][(0, 0)] == pytest.approx(0.0025)
    assert second.charge["rise"][(0, 0)] == pytest.approx(0.005 / 1.2)


# slowest state by output edge

@pytest.mark.parametrize("swap", [False, True], ids=["rising state first", "falling state first"])
def test_slower_state_differs_between_output_edges(swap):
    rises, falls = select_arcs()
    states = [tables_for(rises, {"rise": 0.30, "fall": 0.10}), tables_for(falls, {"rise": 0.20, "fall": 0.25})]
    merged = arcs.slowest(states[::-1] if swap else states)
    assert merged.delay["rise"][(1, 0)] == pytest.approx(0.60)
    assert merged.delay["fall"][(1, 0)] == pytest.approx(0.50)
    assert merged.slew["rise"][(0, 0)] == pytest.approx(0.60)
    assert merged.slew["fall"][(0, 0)] == pytest.approx(0.50)


# Liberty and Verilog of a non-unate arc

def mux_result():
    grid = testbench.grid_for(TYPICAL)
    rises, falls = select_arcs()
    select = arcs.slowest([tables_for(rises, {"rise": 0.30, "fall": 0.10}, grid=grid),
                           tables_for(falls, {"rise": 0.20, "fall": 0.25}, grid=grid)])
    data = tables_for(rises, {"rise": 0.05, "fall": 0.06}, grid=grid)
    result = CellResult(mux_cell(), TYPICAL, grid, leakage=[({"A0": False, "A1": False, "S": False}, 1e-9)])
    result.arcs = {("S", "X"): ("non_unate", select), ("A0", "X"): ("positive_unate", data),
                   ("A1", "X"): ("positive_unate", data)}
    return result


def test_liberty_group_of_non_unate_arc():
    text = "\n".join(liberty.logic_cell(mux_result(), 10.0))
    timings = verilog.delays(text, "bs_mux2_x1")
    assert ("S", "X", "combinational", "non_unate", pytest.approx(1.5), pytest.approx(1.25)) in timings
    assert [sense for related, *_, sense, _, _ in timings if related != "S"] == ["positive_unate"] * 2

    select = text[text.index('related_pin : "S"'):]
    rows = re.search(r"cell_rise \(delay_template\) \{\s*values \( \\\s*\"([^\"]*)\"", select).group(1)
    assert [float(value) for value in rows.split(",")] == pytest.approx([0.3, 0.6, 0.9, 1.2, 1.5])


def test_verilog_path_of_non_unate_arc_has_no_polarity():
    text = "\n".join(liberty.logic_cell(mux_result(), 10.0))
    lines = verilog.specify(verilog.delays(text, "bs_mux2_x1"))
    assert "    (S => X) = (1.500, 1.250);" in lines
    assert "    (A0 +=> X) = (0.250, 0.300);" in lines


# unate arcs as before

def test_unate_arc_keeps_its_edges():
    cell = Cell("bs_aoi21_x1", kinds.Combinational({"Y": Function("!((A1&A2)|B1)")}),
                ["A1", "A2", "B1", "Y", "VDD", "VSS"], Path("bs_aoi21_x1.spice"))
    found = arcs.arcs(cell)
    assert [arc.pin for arc in found] == ["A1", "A2", "B1", "B1", "B1"]
    assert {(arc.sense, arc.state_sense, arc.output_edges) for arc in found} == {
        ("negative_unate", "negative_unate", ("fall", "rise"))}
    deck, _ = arcs.arc_deck(cell, TYPICAL, found[0], SMALL)
    assert measured_edges(deck, "delay_fall_0_0", "a1", "y") == ("rise", "fall")
    assert measured_edges(deck, "delay_rise_0_0", "a1", "y") == ("fall", "rise")


# garbled input

@pytest.mark.parametrize("sense, state_sense", [
    pytest.param("non_unate", "non_unate", id="state without sense"),
    pytest.param("positive_unate", "negative_unate", id="unate arc against its state"),
    pytest.param("non_unate", None, id="no state sense"),
])
def test_inconsistent_arc_raises(sense, state_sense):
    with pytest.raises(CharacteriseError, match="S_X_A00_A11"):
        Arc("S", "X", sense, SELECT_RISES, state_sense)


def test_states_with_different_points_raise():
    rises, falls = select_arcs()
    first = tables_for(rises, {"rise": 0.1, "fall": 0.2})
    second = tables_for(falls, {"rise": 0.1, "fall": 0.2})
    del second.delay["rise"][(1, 0)]
    with pytest.raises(CharacteriseError, match="bs_mux2_x1 S_X: the side states hold different delay"):
        arcs.slowest([first, second], "bs_mux2_x1 S_X")


def test_state_without_an_edge_raises():
    rises, falls = select_arcs()
    second = tables_for(falls, {"rise": 0.1, "fall": 0.2})
    second.slew.pop("fall")
    with pytest.raises(CharacteriseError, match="slew"):
        arcs.slowest([tables_for(rises, {"rise": 0.1, "fall": 0.2}), second])
