import pytest

from brickslice import ROOT
from brickslice.sim import spice
from brickslice.study import fit, tau
from brickslice.study.tau import TauError

CORNER = spice.Corner("tt_0p60V_27C", "tt", 0.6, 27.0)
NETLIST = ROOT / "tests" / "cases" / "metastability" / "dff_ports.spice"


def frame(edge="rise"):
    return tau.Frame(edge, 0.6, 0.5e-9, 0.5e-9, 2e-9)


class Session:
    """Answers each transient with the next (final, old, delay) in the script, and with an end of 0 s past
    the stop time unless the entry gives a fourth value."""
    label = "fake session"

    def __init__(self, script):
        self.script, self.commands = list(script), []

    def run(self, commands):
        self.commands.append(commands)
        if any(command.startswith("tran") for command in commands):
            entry = self.script.pop(0)
            self.final, self.old, self.delay = entry[:3]
            return {"end": entry[3] if len(entry) > 3 else 0.0}
        if any("bsfinal" in command for command in commands):
            return {"final": self.final, "old": self.old}
        return {"delay": self.delay}


def stops(session):
    return [float(command.split()[2]) for commands in session.commands for command in commands
            if command.startswith("tran")]


# timing of one run

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_frame_sources(edge):
    timing = frame(edge)
    clock = timing.clock()
    assert [time for time, _ in clock] == sorted(time for time, _ in clock)
    assert [level for _, level in clock] == [0, 0, 0.6]
    assert (clock[1][0] + clock[2][0]) / 2 == pytest.approx(timing.capture)
    data = timing.data(-1e-9)
    assert data[-1][0] - data[-2][0] == pytest.approx(0.5e-9)
    assert (data[-1][0] + data[-2][0]) / 2 == pytest.approx(timing.capture - 1e-9)
    old, new = (0, 0.6) if edge == "rise" else (0.6, 0)
    assert [level for _, level in data] == [old, old, new]


def test_frame_reaches_its_bracket():
    timing = frame()
    assert timing.data(-timing.reach)[1][0] > 0
    with pytest.raises(TauError, match="before the run"):
        timing.data(-timing.capture)


def test_alter_keeps_every_digit():
    offset = 1.234567890123456e-19
    command = tau.alter("d", frame().data(offset))
    times = [float(word) for word in command.split("= [")[1].rstrip(" ]").split()[::2]]
    assert (times[1] + times[2]) / 2 - frame().capture == pytest.approx(offset, rel=1e-3)


# outcome and retry

def test_outcome_captured_with_delay():
    session = Session([(0.6, 0.0, 2e-9)])
    run = tau.Bench(session, CORNER, frame(), 100e-9).outcome(0.0, 1e-9)
    assert run == fit.Run(fit.CAPTURED, 2e-9)


@pytest.mark.parametrize("edge, final", [("rise", 0.0), ("fall", 0.6)])
def test_outcome_failed(edge, final):
    session = Session([(final, final, 0.0)])
    assert tau.Bench(session, CORNER, frame(edge), 100e-9).outcome(0.0, 1e-9).outcome == fit.FAILED


def test_outcome_unresolved_then_resolved_in_a_longer_window():
    session = Session([(0.3, 0.0, 0.0), (0.6, 0.0, 150e-9)])
    run = tau.Bench(session, CORNER, frame(), 100e-9).outcome(1e-12, 1e-9)
    assert run.outcome == fit.CAPTURED
    first, second = stops(session)
    assert second - frame().capture == pytest.approx(2 * (first - frame().capture))


def test_outcome_unresolved_twice_names_corner_and_offset():
    session = Session([(0.3, 0.0, 0.0), (0.31, 0.0, 0.0)])
    with pytest.raises(TauError, match=r"tt_0p60V_27C: the D rise at offset 1\.5e-12 s is still unresolved"):
        tau.Bench(session, CORNER, frame(), 100e-9).outcome(1.5e-12, 1e-9)


@pytest.mark.parametrize("edge, old", [("rise", 0.061), ("fall", 0.539)])
def test_q_not_at_old_value(edge, old):
    session = Session([(0.6, old, 1e-9)])
    with pytest.raises(TauError, match="did not start from the old value"):
        tau.Bench(session, CORNER, frame(edge), 100e-9).outcome(0.0, 1e-9)


# a transient that ngspice stops early

def test_transient_stopped_early_is_repeated_with_edges_moved():
    session = Session([(0.6, 0.0, 2e-9, -1e-9), (0.6, 0.0, 2e-9)])
    run = tau.Bench(session, CORNER, frame(), 100e-9).outcome(1e-12, 1e-9)
    assert run == fit.Run(fit.CAPTURED, 2e-9)
    first, second = stops(session)
    assert second - first == pytest.approx(tau.SHIFT * frame().clock_ramp)
    data = [command for commands in session.commands for command in commands if command.startswith("alter @vd")]
    clock = [command for commands in session.commands for command in commands if command.startswith("alter @vclk")]
    assert data[0] != data[1] and clock[0] != clock[1]


def test_transient_stopped_early_twice():
    session = Session([(0.6, 0.0, 2e-9, -1e-9), (0.6, 0.0, 2e-9, -2e-9)])
    with pytest.raises(TauError, match="short of its end twice"):
        tau.Bench(session, CORNER, frame(), 100e-9).outcome(1e-12, 1e-9)


# deck

@pytest.mark.parametrize("edge, storage, feedback", [("rise", 0.6, 0), ("fall", 0, 0.6)])
def test_deck_places_the_cell(edge, storage, feedback):
    text = tau.deck(CORNER, NETLIST, None, "test", edge)
    assert "xdut clk d q vdd vss bs_dff_x1" in text
    assert f".ic v(xdut.sx)={storage:g} v(xdut.sf)={feedback:g}" in text
    assert f".option {tau.TOLERANCES}" in text
    assert "mos_tt" in text


def test_deck_with_signoff_header(tmp_path):
    text = tau.deck(CORNER, NETLIST, tmp_path / "header.spice", "test", "rise")
    assert f".include {tmp_path / 'header.spice'}" in text
    assert "mos_tt" not in text


def test_deck_wrong_ports(tmp_path):
    path = tmp_path / "dff.spice"
    path.write_text(NETLIST.read_text().replace("CLK D Q VDD VSS", "CK D Q VDD VSS"))
    with pytest.raises(TauError, match="not CLK D Q VDD VSS"):
        tau.deck(CORNER, path, None, "test", "rise")


def test_deck_without_slave_nets(tmp_path):
    path = tmp_path / "dff.spice"
    path.write_text(NETLIST.read_text().replace(" sf ", " sfx "))
    with pytest.raises(TauError, match="no net sf"):
        tau.deck(CORNER, path, None, "test", "fall")


def test_deck_missing_netlist(tmp_path):
    with pytest.raises(TauError, match="not found"):
        tau.deck(CORNER, tmp_path / "none.spice", None, "test", "rise")


# divergence window

@pytest.fixture
def diverging(monkeypatch):
    windows, answers = [], []
    monkeypatch.setattr(tau.divergence, "bench", lambda *arguments, **keywords: "setup")
    monkeypatch.setattr(tau.divergence, "find_bias", lambda setup: (0.3, 0.3))

    def diverge(setup, bias, sign, window):
        windows.append(window)
        answer = answers.pop(0)
        if isinstance(answer, Exception):
            raise answer
        return 0.0, 0.0, answer
    monkeypatch.setattr(tau.divergence, "diverge", diverge)
    return windows, answers


def test_divergence_tau_larger_sign(diverging, tmp_path):
    windows, answers = diverging
    answers += [5e-9, 6e-9]
    assert tau.divergence_tau(CORNER, NETLIST, None, tmp_path, 2e-9) == 6e-9
    assert windows == [tau.DIVERGENCE_START * 2e-9] * 2


@pytest.mark.parametrize("error, factor", [(tau.divergence.WindowTooShort("short"), tau.DIVERGENCE_FACTOR),
                                           (tau.divergence.StepTooCoarse("coarse"), 1 / tau.DIVERGENCE_FACTOR)],
                         ids=["longer", "shorter"])
def test_divergence_window_moves(diverging, tmp_path, error, factor):
    windows, answers = diverging
    answers += [error, 5e-9, 5e-9]
    tau.divergence_tau(CORNER, NETLIST, None, tmp_path, 2e-9)
    assert windows[1] == pytest.approx(windows[0] * factor)


def test_divergence_window_not_found(diverging, tmp_path):
    _, answers = diverging
    answers += [tau.divergence.WindowTooShort("short")] * tau.DIVERGENCE_TRIES
    with pytest.raises(TauError, match="no divergence window"):
        tau.divergence_tau(CORNER, NETLIST, None, tmp_path, 2e-9)
