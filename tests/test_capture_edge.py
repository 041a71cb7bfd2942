import re
from pathlib import Path

import pytest

from brickslice.characterise import command, sequential, testbench
from brickslice.characterise.arcs import ArcTables
from brickslice.characterise.kinds import FlipFlop, Latch
from brickslice.characterise.passive import PassiveTables
from brickslice.characterise.sequential import CONSTRAINT_SLEWS, Constraint
from brickslice.sim import spice
from brickslice.views import liberty, verilog
from brickslice.views.liberty_reader import parse_liberty

TYPICAL = spice.Corner("tt_1p20V_27C", "tt", 1.2, 27.0)
GRID = testbench.grid_for(TYPICAL)
LATCH = Latch("D", "G", "Q")
RISING = FlipFlop("D", "CLK", "Q", "rise")
FALLING = FlipFlop("D", "CLKN", "Q", "fall")
KINDS = {"latch": LATCH, "rising": RISING, "falling": FALLING}


def cell_of(kind, name=None):
    name = name or ("bs_latch_x1" if isinstance(kind, Latch) else "bs_dff_x1")
    ports = [kind.clock, kind.data, kind.output, "VDD", "VSS"]
    return testbench.Cell(name, kind, ports, Path("netlist.spice"))


# PWL sources read back from deck text

def value(token, params):
    text = re.sub(r"(?<=[0-9.])n\b", "e-9", token.strip("{}"))
    return eval(text, {"__builtins__": {}}, params)


def pwl(deck, node, params):
    (line,) = [line for line in deck.splitlines() if line.startswith(f"v{node} {node} 0 pwl(")]
    tokens = re.findall(r"\{[^}]*\}|[^\s{}]+", line[line.index("pwl(") + 4:line.rindex(")")])
    values = [value(token, params) for token in tokens]
    return list(zip(values[0::2], values[1::2]))


def edge_at(points, time):
    """The direction of the ramp that is under way at time, or None where the source is flat."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1 and v0 != v1:
            return "rise" if v1 > v0 else "fall"
    return None


def check_capture(deck, node, kind, params, time):
    assert edge_at(pwl(deck, node, params), time) == kind.capture


# clock-to-Q deck

LAUNCH_PARAMS = {"slew": 0.1e-9}


@pytest.mark.parametrize("name", sorted(KINDS))
def test_launch_deck_edges_follow_kind(name):
    kind = KINDS[name]
    deck, _ = sequential.launch_deck(cell_of(kind), TYPICAL, GRID)
    schedule = sequential.launch_schedule(kind, GRID.settle)
    clock = pwl(deck, kind.clock.lower(), LAUNCH_PARAMS)
    for start, _ in schedule.measured:
        assert edge_at(clock, (start + 0.01) * 1e-9) == kind.launch
    for start, _ in schedule.other:
        assert edge_at(clock, (start + 0.01) * 1e-9) != kind.launch
    directions = re.findall(rf"when v\({kind.clock.lower()}\)=0.6 (rise|fall)=1", deck)
    assert directions and set(directions) == {kind.launch}


@pytest.mark.parametrize("name", sorted(KINDS))
def test_launch_deck_captures_where_kind_says(name):
    kind = KINDS[name]
    deck, _ = sequential.launch_deck(cell_of(kind), TYPICAL, GRID)
    schedule = sequential.launch_schedule(kind, GRID.settle)
    captures = [time for time, edge in schedule.clock if edge == kind.capture]
    assert captures
    for time in captures:
        check_capture(deck, kind.clock.lower(), kind, LAUNCH_PARAMS, (time + 0.01) * 1e-9)


def test_launch_deck_swapped_edge_fails():
    deck, _ = sequential.launch_deck(cell_of(RISING), TYPICAL, GRID)
    (start, _), _ = sequential.launch_schedule(RISING, GRID.settle).measured
    swapped = FlipFlop("D", "CLK", "Q", "fall")
    with pytest.raises(AssertionError):
        check_capture(deck, "clk", swapped, LAUNCH_PARAMS, (start + 0.01) * 1e-9)


def test_flip_flop_sets_q_before_first_measured_edge():
    schedule = sequential.launch_schedule(RISING, GRID.settle)
    first_capture = min(time for time, edge in schedule.clock if edge == "rise")
    first_data = min(time for time, _ in schedule.data)
    first_measured = schedule.measured[0][0]
    assert first_capture < first_data < first_measured
    # Q rises in the first window and falls in the second, each from the value the capture before left
    assert [edge for _, edge in schedule.data] == ["rise", "fall"]


# constraint sources

def constraint_sources(kind, constraint, lead=0.05):
    """The PWL points of one constraint run, and its capture time."""
    run = sequential.constraint_run(None, cell_of(kind), TYPICAL, GRID, constraint, "sources")
    close, _, _ = run.frame(0.06, 0.06, 0.2, lead)
    return run.sources(0.06, 0.06, 0.2, lead), close


@pytest.mark.parametrize("name", sorted(KINDS))
@pytest.mark.parametrize("constraint", sequential.CONSTRAINTS, ids=lambda constraint: constraint.label)
def test_constraint_run_captures_where_kind_says(name, constraint):
    kind = KINDS[name]
    sources, close = constraint_sources(kind, constraint)
    assert edge_at(sources[kind.clock.lower()], close) == kind.capture


@pytest.mark.parametrize("built, checked", [(RISING, FALLING), (FALLING, RISING)], ids=["rising", "falling"])
def test_constraint_run_swapped_edge_fails(built, checked):
    sources, close = constraint_sources(built, Constraint("setup", "rise"))
    assert edge_at(sources[built.clock.lower()], close) != checked.capture


def test_flip_flop_hold_run_starts_at_other_value():
    sources, close = constraint_sources(RISING, Constraint("hold", "rise"), lead=-0.05)
    data, clock = sources["d"], sources["clk"]
    # D is 1 at the first capture, 0 at the capture at close, and rises after it
    assert edge_at(clock, clock[1][0]) == "rise" and data[0][1] == 1.2
    assert edge_at(data, data[1][0]) == "fall" and edge_at(data, close + 0.05) == "rise"


def test_flip_flop_setup_run_starts_at_other_value():
    sources, close = constraint_sources(RISING, Constraint("setup", "fall"))
    data = sources["d"]
    assert data[0][1] == 1.2 and edge_at(data, close - 0.05) == "fall" and len(data) == 3


def test_constraint_deck_sources_are_placeholders():
    deck = sequential.constraint_deck(cell_of(RISING), TYPICAL, GRID, "setup_rise")
    assert "vclk clk 0 pwl(0 0 1 0)" in deck and "vd d 0 pwl(0 0 1 0)" in deck
    assert "cload_q q 0 4f" in deck and "alterparam" not in deck


def test_alter_source_writes_points():
    assert sequential.alter_source("clk", [(0, 0), (0.5, 0), (0.6, 1.2)]) == \
        "alter @vclk[pwl] = [ 0n 0 0.5n 0 0.6n 1.2 ]"


@pytest.mark.parametrize("points", [[], [(0.1, 0), (0.5, 1.2)], [(0, 0), (0.5, 0), (0.5, 1.2)],
                                    [(0, 0), (0.6, 0), (0.5, 1.2)], [(0, 0), (float("nan"), 1.2)]],
                         ids=["empty", "late-start", "repeated-time", "backwards", "nan"])
def test_alter_source_refuses_garbled_points(points):
    with pytest.raises(sequential.SequentialError, match="PWL times"):
        sequential.alter_source("clk", points)


@pytest.mark.parametrize("constraint", sequential.CONSTRAINTS, ids=lambda constraint: constraint.label)
@pytest.mark.parametrize("lead", [-0.9, 0.0, 0.9])
@pytest.mark.parametrize("dslew, gslew", [(0.02, 1.5), (1.5, 0.02)])
def test_flip_flop_frame_order(constraint, lead, dslew, gslew):
    run = sequential.FlopConstraintRun(None, cell_of(RISING), TYPICAL, GRID, constraint, "frame")
    first, release, prime, origin = run.prologue(dslew, gslew, 0.2)
    close, change, stop = run.frame(dslew, gslew, 0.2, lead)
    clock_half, data_half = spice.ramp(gslew) / 2, spice.ramp(dslew) / 2
    assert first - clock_half >= 0
    assert first + clock_half < release - clock_half and release + clock_half < close - clock_half
    assert release + clock_half <= prime - data_half and prime + data_half < change - data_half
    assert change - close == pytest.approx(-lead) and stop > max(close, change)


# pass criterion of the flip-flop, on canned measurements

class CannedSession:
    def __init__(self, answers):
        self.answers, self.commands = answers, []

    def run(self, commands):
        self.commands.append(commands)
        keys = [line.split()[2] for line in commands if line.startswith("echo bsres")]
        return {key: self.answers[key] for key in keys}


def test_flip_flop_hold_relaxed_delay_from_capture_edge():
    session = CannedSession({"vold": 1.2})
    run = sequential.FlopConstraintRun(session, cell_of(RISING), TYPICAL, GRID, Constraint("hold", "rise"), "x")
    guess = 0.2
    lead = -(spice.ramp(0.02) + run.WINDOW * guess / 2)
    close, _, _ = run.frame(0.02, 0.02, guess, lead)
    session.answers["tq"] = (close + 0.17) * 1e-9
    assert run.relaxed_in(0.02, 0.02, guess) == pytest.approx(0.17)
    (measure,) = [line for line in session.commands[0] if line.startswith("meas tran tq")]
    # hold of a rising D captures 0, so Q falls
    assert "v(q)=0.6 fall=1" in measure


# setup of a falling D: Q falls, the band is below 0.12 V
@pytest.mark.parametrize("deadline_value, peak, extreme, passed", [
    (0.55, 0.02, 0.05, True), (0.65, 0.02, 0.05, False), (0.55, 0.13, 0.05, False), (0.55, 0.02, 0.13, False)],
    ids=["in-time", "late", "never-in-band", "leaves-band"])
def test_flip_flop_pass_counts_from_capture_edge(deadline_value, peak, extreme, passed):
    relaxed = 0.2
    session = CannedSession({"vdead": deadline_value, "vpeak": peak, "tband": 0.0, "vext": extreme, "vold": 1.2})
    run = sequential.FlopConstraintRun(session, cell_of(RISING), TYPICAL, GRID, Constraint("setup", "fall"), "x")
    close, _, stop = run.frame(0.02, 0.02, relaxed, 0.1)
    session.answers["tband"] = (close + 0.25) * 1e-9
    assert run.passes(0.1, 0.02, 0.02, relaxed) is passed
    measures = [line for line in session.commands[0] if line.startswith("meas")]
    assert f"find v(q) at={close + 1.1 * relaxed:.6g}n" in measures[0]
    assert f"min v(q) from={close:.6g}n" in measures[1]


# Q must sit at the value it leaves from the frame's origin to the capture edge
@pytest.mark.parametrize("constraint, old, passed", [
    ("setup_rise", 0.119, True), ("setup_rise", 0.121, False),
    ("hold_rise", 1.081, True), ("hold_rise", 1.079, False)],
    ids=["low-inside", "low-outside", "high-inside", "high-outside"])
def test_flip_flop_unsettled_first_capture_fails(constraint, old, passed):
    session = CannedSession({"tq": 1.0, "vold": old})
    kind, edge = constraint.split("_")
    run = sequential.FlopConstraintRun(session, cell_of(RISING), TYPICAL, GRID, Constraint(kind, edge), "x")
    close, _, _ = run.frame(0.02, 0.02, 0.2, 0.1)
    session.answers["tq"] = (close + 0.17) * 1e-9
    origin = run.prologue(0.02, 0.02, 0.2)[3]
    if passed:
        assert run.simulate(0.02, 0.02, 0.2, 0.1, lambda *_: [("tq", "when v(q)=0.6 rise=1")]) == [session.answers["tq"]]
    else:
        with pytest.raises(sequential.SequentialError, match="first capture had not settled"):
            run.simulate(0.02, 0.02, 0.2, 0.1, lambda *_: [("tq", "when v(q)=0.6 rise=1")])
    (check,) = [line for line in session.commands[0] if line.startswith("meas tran vold")]
    assert f"from={origin:.6g}n to={close - spice.ramp(0.02) / 2:.6g}n" in check
    assert check.split()[3] == ("max" if constraint == "setup_rise" else "min")


def test_flip_flop_settle_check_missing_fails():
    session = CannedSession({"tq": 1.0})
    session.run = lambda commands: {"tq": 1.0}
    run = sequential.FlopConstraintRun(session, cell_of(RISING), TYPICAL, GRID, Constraint("setup", "rise"), "x")
    with pytest.raises(spice.SpiceError, match="no result for vold"):
        run.simulate(0.02, 0.02, 0.2, 0.1, lambda *_: [("tq", "when v(q)=0.6 rise=1")])


def test_latch_pass_still_counts_from_data():
    relaxed = 0.2
    session = CannedSession({"vdead": 1.0, "vpeak": 1.19, "tband": 0.0, "vext": 1.1})
    run = sequential.ConstraintRun(session, cell_of(LATCH), TYPICAL, GRID, Constraint("setup", "rise"), "x")
    _, change, _ = run.frame(0.02, 0.02, relaxed, 0.1)
    session.answers["tband"] = (change + 0.25) * 1e-9
    assert run.passes(0.1, 0.02, 0.02, relaxed)
    assert f"find v(q) at={change + 1.1 * relaxed:.6g}n" in session.commands[0][-4]


def test_run_kinds():
    assert type(sequential.constraint_run(None, cell_of(RISING), TYPICAL, GRID, Constraint("setup", "rise"),
                                          "x")) is sequential.FlopConstraintRun
    assert type(sequential.constraint_run(None, cell_of(LATCH), TYPICAL, GRID, Constraint("setup", "rise"),
                                          "x")) is sequential.ConstraintRun


def test_jobs_of_each_kind():
    jobs = command.jobs_for([cell_of(RISING), cell_of(LATCH)], [TYPICAL])
    kinds_of = {name: sorted(job.what for job in jobs if job.cell.name == name)
                for name in ("bs_dff_x1", "bs_latch_x1")}
    assert kinds_of["bs_dff_x1"] == ["launch", "leakage", "passive", "setup_fall_hold_rise", "setup_rise_hold_fall"]
    assert kinds_of["bs_latch_x1"] == ["D_Q_G1", "launch", "leakage", "setup_fall_hold_fall", "setup_rise_hold_rise"]


# setup and hold that time the same Q edge share a session

@pytest.mark.parametrize("name, pairs", [
    ("rising", [("setup_rise", "hold_fall"), ("setup_fall", "hold_rise")]),
    ("falling", [("setup_rise", "hold_fall"), ("setup_fall", "hold_rise")]),
    ("latch", [("setup_rise", "hold_rise"), ("setup_fall", "hold_fall")])])
def test_constraint_pairs_share_q_edge(name, pairs):
    kind = KINDS[name]
    found = sequential.constraint_pairs(kind)
    assert [(setup.label, hold.label) for setup, hold in found] == pairs
    for setup, hold in found:
        assert sequential.relaxed_edge(kind, setup) == sequential.relaxed_edge(kind, hold)


def test_shared_relaxed_delays_are_not_measured_again():
    delays = {(i, j): 0.2 for i in CONSTRAINT_SLEWS for j in CONSTRAINT_SLEWS}
    session = CannedSession({})
    run = sequential.FlopConstraintRun(session, cell_of(RISING), TYPICAL, GRID, Constraint("hold", "fall"), "x",
                                       delays)
    run.passes = lambda offset, dslew, gslew, relaxed: offset >= 0.01
    assert set(run.table()) == set(delays) and session.commands == []


# Liberty groups of each kind

def tables(offset):
    found = ArcTables()
    for edge in ("rise", "fall"):
        for key in ("delay", "slew", "energy", "charge"):
            getattr(found, key)[edge] = {point: offset + 0.01 * (edge == "fall") + 0.001 * point[0]
                                         for point in GRID.points}
    return found


def result_of(kind, setup=0.1, hold=0.05):
    cell = cell_of(kind)
    result = command.CellResult(cell, TYPICAL, GRID)
    result.leakage = [({"CLK": False}, 1e-10), ({"CLK": True}, 2e-10)]
    result.launch = tables(0.2)
    for check, limit in (("setup", setup), ("hold", hold)):
        for edge in ("rise", "fall"):
            result.constraints[f"{check}_{edge}"] = {(i, j): limit for i in CONSTRAINT_SLEWS
                                                     for j in CONSTRAINT_SLEWS}
    if isinstance(kind, FlipFlop):
        slews = range(len(GRID.slews))
        energy = {"rise": {i: 0.001 for i in slews}, "fall": {i: 0.002 for i in slews}}
        result.passive = PassiveTables(
            {(kind.data, ((kind.clock, False),)): energy, (kind.data, ((kind.clock, True),)): energy,
             (kind.clock, ((kind.data, False), (kind.output, False))): energy,
             (kind.clock, ((kind.data, True), (kind.output, True))): energy},
            {"rise": 0.0068, "fall": 0.0069})
    else:
        result.arcs[(kind.data, kind.output)] = ("positive_unate", tables(0.1))
    return result


def written(tmp_path, *results):
    lef = tmp_path / "lef"
    lef.mkdir(exist_ok=True)
    for result in results:
        (lef / f"{result.cell.name}.lef").write_text(f"MACRO {result.cell.name}\n  SIZE 11.52 BY 4.2 ;\nEND\n")
    path = tmp_path / "out.lib"
    liberty.write_library(list(results), TYPICAL, path, lef)
    return path.read_text()


def timing_types(library, cell, pin):
    group = library.one("cell", [cell], cell).one("pin", [pin], pin)
    return sorted((timing.attribute("related_pin", pin), timing.attribute("timing_type", pin))
                  for timing in group.groups if timing.kind == "timing")


@pytest.mark.parametrize("kind, word", [(RISING, "rising"), (FALLING, "falling")], ids=["rising", "falling"])
def test_flip_flop_liberty_groups(tmp_path, kind, word):
    library = parse_liberty(written(tmp_path, result_of(kind)))
    cell = library.one("cell", ["bs_dff_x1"], "cell")
    flop = cell.one("ff", ["IQ", "IQN"], "ff")
    assert flop.attribute("clocked_on", "ff") == kind.clock and flop.attribute("next_state", "ff") == "D"
    assert not [group for group in cell.groups if group.kind == "latch"]
    clock = cell.one("pin", [kind.clock], "clock")
    assert clock.attribute("clock", "clock") == "true"
    assert timing_types(library, "bs_dff_x1", "D") == [(kind.clock, f"hold_{word}"), (kind.clock, f"setup_{word}")]
    assert timing_types(library, "bs_dff_x1", "Q") == [(kind.clock, f"{word}_edge")]
    assert cell.one("pin", ["Q"], "Q").attribute("function", "Q") == "IQ"
    data_power = sorted(group.attribute("when", "D") for group in cell.one("pin", ["D"], "D").groups
                        if group.kind == "internal_power")
    assert data_power == [f"!{kind.clock}", kind.clock]
    assert len([group for group in clock.groups if group.kind == "internal_power"]) == 2
    assert library.one("power_lut_template", ["passive_energy_template"], "template")
    assert cell.one("pin", ["D"], "D").attribute("rise_capacitance", "D") == "0.0068"


def test_latch_liberty_groups(tmp_path):
    text = written(tmp_path, result_of(LATCH))
    library = parse_liberty(text)
    cell = library.one("cell", ["bs_latch_x1"], "cell")
    latch = cell.one("latch", ["IQ", "IQN"], "latch")
    assert latch.attribute("enable", "latch") == "G" and latch.attribute("data_in", "latch") == "D"
    assert timing_types(library, "bs_latch_x1", "D") == [("G", "hold_falling"), ("G", "setup_falling")]
    assert timing_types(library, "bs_latch_x1", "Q") == [("D", "combinational"), ("G", "rising_edge")]
    assert "clock : true" not in text and "passive_energy_template" not in text


def test_flip_flop_without_passive_tables_fails(tmp_path):
    result = result_of(RISING)
    result.passive = None
    with pytest.raises(liberty.LibertyError, match="no energy of inputs that move no output"):
        written(tmp_path, result)


def test_flip_flop_without_constraint_fails(tmp_path):
    result = result_of(RISING)
    del result.constraints["hold_fall"]
    with pytest.raises(liberty.LibertyError, match="setup or hold table is missing"):
        written(tmp_path, result)


# Verilog specify lines

def specify_of(tmp_path, result):
    text = written(tmp_path, result)
    return verilog.specify(verilog.delays(text, result.cell.name), verilog.stored_data(text, result.cell.name))


def test_flip_flop_specify(tmp_path):
    lines = specify_of(tmp_path, result_of(RISING, setup=0.1, hold=0.05))
    assert "    (posedge CLK => (Q +: D)) = (0.202, 0.212);" in lines
    assert "    $setup(posedge D, posedge CLK, 0.100);" in lines
    assert "    $hold(posedge CLK, posedge D, 0.050);" in lines
    assert "    $setup(negedge D, posedge CLK, 0.100);" in lines
    assert not [line for line in lines if "$setuphold" in line]


@pytest.mark.parametrize("setup, hold", [(0.1, -0.02), (-0.03, 0.2)], ids=["hold", "setup"])
def test_negative_limit_takes_setuphold(tmp_path, setup, hold):
    lines = specify_of(tmp_path, result_of(FALLING, setup=setup, hold=hold))
    assert f"    $setuphold(negedge CLKN, posedge D, {setup:.3f}, {hold:.3f});" in lines
    assert not [line for line in lines if line.strip().startswith(("$setup(", "$hold("))]


def test_latch_view_unchanged():
    root = Path(__file__).parent.parent
    text = (root / "lib" / "brickslice_tt_1p20V_27C.lib").read_text()
    model = (root / "cells" / "bs_latch_x1" / "bs_latch_x1.v").read_text()
    view = verilog.view(model, verilog.delays(text, "bs_latch_x1"), "bs_latch_x1", "brickslice_tt_1p20V_27C.lib",
                        verilog.stored_data(text, "bs_latch_x1"))
    assert view == (root / "verilog" / "bs_latch_x1.v").read_text()
