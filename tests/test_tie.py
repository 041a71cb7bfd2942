from pathlib import Path

import pytest

from brickslice import ROOT
from brickslice.characterise import command, kinds, leakage, testbench
from brickslice.characterise.kinds import Combinational, KindError
from brickslice.characterise.logic import Function, LogicError
from brickslice.characterise.testbench import CharacteriseError
from brickslice.sim import spice
from brickslice.sim.spice import SpiceError
from brickslice.views import liberty, verilog
from brickslice.views.liberty_reader import parse_liberty

CASES = Path(__file__).parent / "cases" / "kinds"
TYPICAL = spice.Corner("tt_1p20V_27C", "tt", 1.2, 27.0)
GRID = testbench.grid_for(TYPICAL)
TIES = {"bs_tielo": ("L_LO", False), "bs_tiehi": ("L_HI", True)}


def tie(name):
    output, _ = TIES[name]
    kind = kinds.load(ROOT / "cells" / name / "function.toml")
    return testbench.Cell(name, kind, [output, "VDD", "VSS"], Path("netlist.spice"))


# constant functions

@pytest.mark.parametrize("text, value", [("0", False), ("1", True), ("!0", True), (" 1 ", True), ("(0)", False)])
def test_constant_function(text, value):
    function = Function(text)
    assert function.inputs == []
    assert function({}) is value


@pytest.mark.parametrize("text", ["01", "10", "1A", "2", "0 &", "-1"])
def test_garbled_constant_raises(text):
    with pytest.raises(LogicError):
        Function(text)


@pytest.mark.parametrize("name", sorted(TIES))
def test_tie_records(name):
    output, value = TIES[name]
    kind = kinds.load(ROOT / "cells" / name / "function.toml")
    assert isinstance(kind, Combinational)
    assert kind.inputs == [] and kind.output_pins == [output]
    assert kind.outputs[output]({}) is value


def test_garbled_tie_description_names_file():
    path = CASES / "tie_garbled_constant.toml"
    with pytest.raises(KindError, match=f"{path}: cannot read function"):
        kinds.load(path)


# leakage at one operating point

@pytest.mark.parametrize("name", sorted(TIES))
def test_tie_leakage_deck_has_one_state(name):
    output, _ = TIES[name]
    deck, keys = leakage.deck(tie(name), TYPICAL)
    assert keys == [({}, "leak_none")]
    assert deck.count("\nop\n") == 1
    assert f"let leak_none_{output} = v(" in deck
    assert sorted(line.split()[0] for line in deck.splitlines() if line.startswith("v")) == ["vvdd", "vvss"]


def levels(name, level):
    output, _ = TIES[name]
    return {"leak_none": 3e-11, f"leak_none_{output}": level}


@pytest.mark.parametrize("name, level", [
    ("bs_tielo", 0.0), ("bs_tielo", 0.119), ("bs_tiehi", 1.2), ("bs_tiehi", 1.081),
])
def test_tie_output_within_a_tenth_of_its_rail(name, level):
    keys = [({}, "leak_none")]
    assert leakage.values(levels(name, level), tie(name), TYPICAL, keys, "label") == [({}, 3e-11)]


@pytest.mark.parametrize("name, level", [
    ("bs_tielo", 0.121), ("bs_tielo", 1.2), ("bs_tiehi", 1.079), ("bs_tiehi", 0.0),
])
def test_tie_output_off_its_rail_fails(name, level):
    output, _ = TIES[name]
    with pytest.raises(CharacteriseError, match=f"label: the operating point holds {output}"):
        leakage.values(levels(name, level), tie(name), TYPICAL, [({}, "leak_none")], "label")


def test_tie_output_missing_fails():
    with pytest.raises(SpiceError, match="no result for leak_none_L_LO"):
        leakage.values({"leak_none": 3e-11}, tie("bs_tielo"), TYPICAL, [({}, "leak_none")], "label")


def test_inverter_output_checked_in_each_state():
    kind = kinds.load(ROOT / "cells" / "bs_inv_x1" / "function.toml")
    cell = testbench.Cell("bs_inv_x1", kind, ["A", "Y", "VDD", "VSS"], Path("netlist.spice"))
    keys = [({"A": False}, "leak_A0"), ({"A": True}, "leak_A1")]
    right = {"leak_A0": 1e-11, "leak_A0_Y": 1.2, "leak_A1": 2e-11, "leak_A1_Y": 0.0}
    assert len(leakage.values(right, cell, TYPICAL, keys, "label")) == 2
    wrong = {**right, "leak_A0_Y": 0.0, "leak_A1_Y": 1.2}
    with pytest.raises(CharacteriseError, match="with !A holds Y at 0 V"):
        leakage.values(wrong, cell, TYPICAL, keys, "label")


# Liberty and Verilog views

def tie_library(tmp_path):
    lef = tmp_path / "lef"
    lef.mkdir()
    results = []
    for name in sorted(TIES):
        (lef / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 1.44 BY 4.2 ;\nEND\n")
        result = command.CellResult(tie(name), TYPICAL, GRID)
        result.leakage = [({}, 3e-11)]
        results.append(result)
    path = tmp_path / "ties.lib"
    liberty.write_library(results, TYPICAL, path, lef)
    return path.read_text()


@pytest.mark.parametrize("name", sorted(TIES))
def test_tie_liberty_has_constant_and_no_arcs(tmp_path, name):
    output, value = TIES[name]
    text = tie_library(tmp_path)
    body = verilog.cell_body(text, name)
    assert f'function : "{int(value)}";' in body
    assert "timing" not in body and "when" not in body and "internal_power" not in body
    assert "cell_leakage_power : 30;" in body
    cell = parse_liberty(text).one("cell", [name], name)
    assert [group.kind for group in cell.groups].count("pin") == 1


@pytest.mark.parametrize("name", sorted(TIES))
def test_tie_verilog_has_no_specify(tmp_path, name):
    text = tie_library(tmp_path)
    assert verilog.delays(text, name) == []
    model = (ROOT / "cells" / name / f"{name}.v").read_text()
    view = verilog.view(model, verilog.delays(text, name), name, "ties.lib", verilog.stored_data(text, name))
    assert "specify" not in view and "`celldefine" in view and "assign" in view


def test_tie_without_leakage_refused(tmp_path):
    (tmp_path / "bs_tielo.lef").write_text("MACRO bs_tielo\n  SIZE 1.44 BY 4.2 ;\nEND\n")
    result = command.CellResult(tie("bs_tielo"), TYPICAL, GRID)
    with pytest.raises(liberty.LibertyError, match="no leakage"):
        liberty.write_library([result], TYPICAL, tmp_path / "ties.lib", tmp_path)
