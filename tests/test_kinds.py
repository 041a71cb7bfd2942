from pathlib import Path

import pytest

from brickslice import ROOT
from brickslice.characterise import kinds, testbench
from brickslice.characterise.kinds import FlipFlop, KindError, Latch

CASES = Path(__file__).parent / "cases" / "kinds"


# records of the committed cells

def test_flip_flop_record():
    kind = kinds.load(ROOT / "cells" / "bs_dff_x1" / "function.toml")
    assert kind == FlipFlop("D", "CLK", "Q", "rise")
    assert (kind.capture, kind.launch) == ("rise", "rise")
    assert kind.inputs == ["CLK", "D"] and kind.output_pins == ["Q"]


def test_latch_record():
    kind = kinds.load(ROOT / "cells" / "bs_latch_x1" / "function.toml")
    assert kind == Latch("D", "G", "Q")
    # transparent while G = 1: it captures as G falls and Q takes new data as G rises
    assert (kind.clock, kind.capture, kind.launch) == ("G", "fall", "rise")


def test_falling_flip_flop_record():
    kind = kinds.load(CASES / "flop_fall.toml")
    assert kind == FlipFlop("D", "CLKN", "Q", "fall")
    assert (kind.capture, kind.launch) == ("fall", "fall")


@pytest.mark.parametrize("name", ["bs_inv_x1", "bs_aoi21_x1"])
def test_combinational_records(name):
    kind = kinds.load(ROOT / "cells" / name / "function.toml")
    assert isinstance(kind, kinds.Combinational) and kind.output_pins == ["Y"]


@pytest.mark.parametrize("name", ["bs_tap", "bs_fill_x1"])
def test_physical_records(name):
    kind = kinds.load(ROOT / "cells" / name / "function.toml")
    assert isinstance(kind, kinds.Physical) and not kind.inputs


def test_edge_words():
    assert [kinds.edge_word(edge) for edge in ("rise", "fall")] == ["rising", "falling"]
    assert [kinds.opposite(edge) for edge in ("rise", "fall")] == ["fall", "rise"]


# inputs that must fail, each naming its file

@pytest.mark.parametrize("case, words", [
    ("flop_up", "edge must be one of rise, fall, not 'up'"),
    ("flop_boolean_edge", "not True"),
    ("flop_no_edge", "not None"),
    ("flop_no_clock", "needs 'clock'"),
    ("flop_same_pins", "three different pins"),
    ("flop_unknown_key", "takes no 'reset'"),
    ("flop_number_pin", "'data' must be a pin name, not 3"),
    ("latch_no_enable", "needs 'enable'"),
    ("latch_edge", "takes no 'edge'"),
    ("unknown_kind", "not 'flipflop'"),
    ("no_kind", "not None"),
    ("combinational_no_output", "[output] table"),
    ("combinational_bad_function", "cannot read function"),
    ("garbled", "not valid TOML"),
])
def test_bad_description_names_file(case, words):
    path = CASES / f"{case}.toml"
    with pytest.raises(KindError) as raised:
        kinds.load(path)
    assert str(raised.value).startswith(f"{path}: ")
    assert words in str(raised.value)


def test_missing_description_names_file(tmp_path):
    with pytest.raises(KindError, match=f"{tmp_path / 'function.toml'}: function description not found"):
        kinds.load(tmp_path / "function.toml")


def test_load_cell_reports_bad_kind(tmp_path, monkeypatch):
    folder = tmp_path / "cells" / "bs_dff_x1"
    folder.mkdir(parents=True)
    (folder / "function.toml").write_text((CASES / "flop_up.toml").read_text())
    monkeypatch.setattr(testbench, "CELLS", tmp_path / "cells")
    with pytest.raises(testbench.CharacteriseError, match=r"bs_dff_x1/function.toml: .*'up'"):
        testbench.load_cell("bs_dff_x1", netlist_folder=tmp_path)
