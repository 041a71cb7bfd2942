import math

import numpy as np
import pytest

from brickslice import ROOT
from brickslice.sim import spice
from brickslice.study import divergence
from brickslice.study.divergence import MetastabilityError

CORNER = spice.Corner("tt_0p60V_27C", "tt", 0.6, 27.0)
TAU = 5e-9
LOOP = (ROOT / "tests" / "cases" / "metastability" / "loop.spice").read_text()


def growing(sign, size=1e-3, tau=TAU, stop=40e-9, points=4001):
    times = np.linspace(0, stop, points)
    return times, sign * size * np.exp(times / tau)


# divergence

@pytest.mark.parametrize("sign", [1, -1], ids=["plus", "minus"])
def test_divergence_known_tau(sign):
    start, stop, tau = divergence.divergence(*growing(sign))
    assert tau == pytest.approx(TAU, rel=1e-4)
    assert start == pytest.approx(TAU * math.log(10), rel=1e-4)
    assert stop == pytest.approx(TAU * math.log(100), rel=1e-4)


def test_divergence_short_of_band():
    times, imbalance = growing(1, stop=TAU * math.log(99))
    with pytest.raises(divergence.WindowTooShort, match="reaches only"):
        divergence.divergence(times, imbalance)


@pytest.mark.parametrize("sign", [1, -1], ids=["plus", "minus"])
def test_divergence_shrinking(sign):
    times, imbalance = growing(sign, tau=-TAU)
    with pytest.raises(MetastabilityError, match="shrinks"):
        divergence.divergence(times, imbalance)


def test_divergence_sign_change():
    times, imbalance = growing(-1)
    imbalance = imbalance + 2e-3
    with pytest.raises(MetastabilityError, match="changes sign"):
        divergence.divergence(times, imbalance)


def test_divergence_starting_inside_band():
    times, imbalance = growing(1, size=0.01)
    with pytest.raises(MetastabilityError, match="not below"):
        divergence.divergence(times, imbalance)


# bias bisection

@pytest.mark.parametrize("slope", [1e-6, -1e-6], ids=["rising", "falling"])
def test_bias_crossing(slope):
    bias = divergence.bisect_bias(lambda level: slope * (level - 0.3123), 0.06, 0.54)
    assert bias == pytest.approx(0.3123, abs=1e-9)


def test_bias_without_sign_change():
    with pytest.raises(MetastabilityError, match="does not change sign"):
        divergence.bisect_bias(lambda level: 1e-6 * (level - 0.58), 0.06, 0.54)


# netlist

def test_probed_adds_ports():
    text, ports = divergence.probed(LOOP, "loop", ["mx", "MF"], "loop.spice")
    assert ports == ["CLK", "D", "Q", "VDD", "VSS", "mx", "MF"]
    lines = text.splitlines()
    assert lines[1] == ".subckt loop CLK D Q VDD VSS mx MF"
    assert "X1 mf mx VDD VDD sg13_lv_pmos w=0.84u l=0.13u" in lines
    assert lines[-1] == ".ends loop"


def test_probed_missing_net():
    with pytest.raises(MetastabilityError, match="has no net sx"):
        divergence.probed(LOOP, "loop", ["mx", "sx"], "loop.spice")


def test_probed_missing_subcircuit():
    with pytest.raises(MetastabilityError, match="no .subckt bs_dff_x1"):
        divergence.probed(LOOP, "bs_dff_x1", ["mx", "mf"], "loop.spice")


def test_probed_unread_line():
    with pytest.raises(MetastabilityError, match="unread element line"):
        divergence.probed(LOOP.replace("Cw0", "D0"), "loop", ["mx", "mf"], "loop.spice")


def test_placement_needs_every_input_held():
    ports = ["Q", "CLK", "D", "RESET_B", "VDD", "VSS", "net6", "net4"]
    with pytest.raises(MetastabilityError, match="port RESET_B is neither held"):
        divergence.placement("kit", ports, 0.6, [], ["net6", "net4"])
    lines = divergence.placement("kit", ports, 0.6, ["RESET_B"], ["net6", "net4"])
    assert lines[0] == "xdut q clk d reset_b vdd vss net6 net4 kit"
    assert {"vclk clk 0 0.6", "vd d 0 0", "vreset_b reset_b 0 0.6"} <= set(lines)


def test_missing_netlist(tmp_path, capsys):
    status = divergence.main(["--corner", CORNER.name, "--netlist", str(tmp_path / "none.spice")])
    assert status == 2
    assert "none.spice: no netlist" in capsys.readouterr().err


@pytest.mark.parametrize("window", ["0", "-5", "nan", "inf", "long"])
def test_window_must_be_a_positive_length(tmp_path, capsys, window):
    with pytest.raises(SystemExit) as stop:
        divergence.main(["--corner", CORNER.name, "--netlist", str(tmp_path / "none.spice"),
                            f"--window={window}"])
    assert stop.value.code == 2
    error = capsys.readouterr().err
    assert f"argument --window: {window!r}" in error
    assert "ngspice" not in error


def test_shortest_window_is_read():
    assert divergence.window_ns("1e-6") == 1e-6


# bias and divergence runs, with ngspice replaced by synthetic answers

@pytest.fixture
def loop_bench(tmp_path):
    netlist = tmp_path / "loop.spice"
    netlist.write_text(LOOP)
    return divergence.bench(netlist, "loop", CORNER, "mx", "mf", [], tmp_path / "runs")


def test_find_bias_session(loop_bench, monkeypatch):
    sent = []

    class Session:
        def __init__(self, deck, folder, label):
            assert "vforce mx 0 0.3" in deck.splitlines()
            self.level = None

        def run(self, commands):
            sent.append(commands)
            self.level = float(commands[0].split("=")[1])
            return {"current": 1e-6 * (self.level - 0.3107), "forward": 0.6 - self.level}

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            pass

    monkeypatch.setattr(divergence, "Session", Session)
    critical, forward = divergence.find_bias(loop_bench)
    assert critical == pytest.approx(0.3107, abs=1e-9)
    assert forward == pytest.approx(0.2893, abs=1e-9)
    assert len(sent) == 2 + divergence.BIAS_STEPS + 1


@pytest.mark.parametrize("sign", [1, -1], ids=["plus", "minus"])
def test_diverge_run(loop_bench, monkeypatch, sign):
    bias = (0.31, 0.29)

    def run(deck, folder, label):
        critical, forward = (float(word.split("=")[1]) for word in deck.split(".ic ")[1].split("\n")[0].split())
        assert critical - bias[0] == pytest.approx(sign * 5e-4)
        assert forward - bias[1] == pytest.approx(-sign * 5e-4)
        times, imbalance = growing(sign, stop=60e-9)
        rows = np.column_stack([times, bias[0] + imbalance / 2, bias[1] - imbalance / 2])
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "wave.txt", rows, header="time v(mx) v(mf)", comments="")
        return {}

    monkeypatch.setattr(divergence.spice, "run", run)
    _, _, tau = divergence.diverge(loop_bench, bias, sign)
    assert tau == pytest.approx(TAU, rel=1e-3)


@pytest.mark.parametrize("tau, fails", [(0.49e-9, True), (0.51e-9, False)], ids=["just-under", "just-over"])
def test_diverge_step_against_tau(loop_bench, monkeypatch, tau, fails):
    def run(deck, folder, label):
        folder.mkdir(parents=True, exist_ok=True)
        times, imbalance = growing(1, tau=tau, stop=4e-9)
        np.savetxt(folder / "wave.txt", np.column_stack([times, 0.31 + imbalance, 0.29 + 0 * times]),
                   header="time v(mx) v(mf)", comments="")
        return {}

    monkeypatch.setattr(divergence.spice, "run", run)
    if fails:
        with pytest.raises(MetastabilityError, match="under 20 maximum steps"):
            divergence.diverge(loop_bench, (0.31, 0.29), 1)
    else:
        assert divergence.diverge(loop_bench, (0.31, 0.29), 1)[2] == pytest.approx(tau, rel=1e-3)


def test_garbled_wave(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(mx) v(mf)\n0 0.3 0.3\n1e-9 0.3 nope\n")
    with pytest.raises(MetastabilityError, match="no readable waveform"):
        divergence.read_wave(path)
