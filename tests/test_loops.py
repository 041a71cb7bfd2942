import pytest

from brickslice.sim import spice
from brickslice.study import divergence, loops
from brickslice.study.divergence import MetastabilityError
from brickslice.study.loops import LoopError

CORNER = spice.Corner("tt_0p60V_27C", "tt", 0.6, 27.0)


def devices(cell):
    body = loops.loop_netlist(cell).splitlines()
    assert body[1] == f".subckt {cell} VDD VSS"
    assert body[-1] == f".ends {cell}"
    return [dict(word.split("=") for word in line.split()[6:]) | {"line": line.split()[:6]} for line in body[2:-1]]


# loop netlists

@pytest.mark.parametrize("cell, count, nets", [
    ("loop_pair", 4, {"mx", "mf"}),
    ("loop_clocked", 6, {"mx", "mf", "ny", "py"}),
    ("loop_gate", 6, {"mx", "mf", "mb"}),
])
def test_loop_devices(cell, count, nets):
    found = devices(cell)
    assert len(found) == count
    for device in found:
        _, drain, gate, source, bulk, model = device["line"]
        assert (model, bulk, device["w"]) in [("sg13_lv_nmos", "VSS", "0.64u"), ("sg13_lv_pmos", "VDD", "0.84u")]
        assert device["l"] == "0.13u"
        assert set(device) == {"line", "w", "l", "ad", "pd", "as", "ps"}
    named = {net for device in found for net in device["line"][1:5]}
    assert named == nets | {"VDD", "VSS"}


def test_clocked_devices_tied_on():
    gates = {device["line"][0]: device["line"][2] for device in devices("loop_clocked") + devices("loop_gate")}
    assert (gates["Xnc"], gates["Xpc"], gates["Xng"], gates["Xpg"]) == ("VDD", "VSS", "VDD", "VSS")


def test_junction_of_forward_inverter():
    nmos = devices("loop_pair")[0]
    assert (nmos["ad"], nmos["pd"], nmos["as"], nmos["ps"]) == ("0.1952p", "1.25u", "0.1472p", "1.1u")


def test_unknown_loop():
    with pytest.raises(LoopError, match="no loop loop_nokit"):
        loops.loop_netlist("loop_nokit")


def test_rows(tmp_path):
    table = loops.rows(tmp_path)
    assert [row.cell for row in table] == ["loop_pair", "loop_clocked", "loop_gate", "sg13g2_dfrbpq_1"]
    assert all(row.netlist.is_file() for row in table)
    kit = table[-1]
    assert (kit.critical, kit.forward, kit.high) == ("net6", "net4", ("RESET_B",))
    assert kit.held == divergence.FLIP_FLOP
    assert all(row.held == {} and row.high == () for row in table[:3])


def test_rows_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(LoopError, match="nokit.*not found"):
        loops.rows(tmp_path)


def test_unknown_corner(capsys):
    assert loops.main(["--corner", "tt_0p55V_27C"]) == 2
    assert "no corner tt_0p55V_27C" in capsys.readouterr().err


# placement of a loop without inputs

PORTS = ["VDD", "VSS", "mx", "mf"]


def test_loop_placement():
    lines = divergence.placement("loop_pair", PORTS, 0.6, [], ["mx", "mf"], {})
    assert lines == ["xdut vdd vss mx mf loop_pair", "vvdd vdd 0 0.6", "vvss vss 0 0"]


def test_loop_placed_as_flip_flop():
    with pytest.raises(MetastabilityError, match="loop_pair has no port CLK"):
        divergence.placement("loop_pair", PORTS, 0.6, [], ["mx", "mf"])


def test_loop_with_a_loose_input():
    with pytest.raises(MetastabilityError, match="port EN is neither held"):
        divergence.placement("loop_pair", PORTS + ["EN"], 0.6, [], ["mx", "mf"], {})


def test_flip_flop_placement_unchanged():
    ports = ["CLK", "D", "Q", "VDD", "VSS", "mx", "mf"]
    assert divergence.placement("bs_dff_x1", ports, 0.6, [], ["mx", "mf"]) == [
        "xdut clk d q vdd vss mx mf bs_dff_x1",
        "vvdd vdd 0 0.6", "vvss vss 0 0", "vclk clk 0 0.6", "vd d 0 0"]


# one short ngspice run: the symmetric pair's bias

def test_pair_bias(tmp_path):
    netlist = loops.write_loops(tmp_path)["loop_pair"]
    setup = divergence.bench(netlist, "loop_pair", CORNER, "mx", "mf", [], tmp_path / "run", {})
    critical, forward = divergence.find_bias(setup)
    assert 0.25 < critical < 0.35
    assert forward == pytest.approx(critical, abs=1e-5)
