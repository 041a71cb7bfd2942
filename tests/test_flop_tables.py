import re
from pathlib import Path

import pytest

from brickslice import ROOT
from brickslice.characterise import command, leakage, passive, testbench
from brickslice.characterise.kinds import FlipFlop, Latch
from brickslice.characterise.testbench import CharacteriseError
from brickslice.sim import spice

TYPICAL = spice.Corner("tt_1p20V_27C", "tt", 1.2, 27.0)
GRID = testbench.grid_for(TYPICAL)
RISING = FlipFlop("D", "CLK", "Q", "rise")
FALLING = FlipFlop("D", "CLKN", "Q", "fall")
PORTS = {"rise": ["CLK", "D", "Q", "VDD", "VSS"], "fall": ["CLKN", "D", "Q", "VDD", "VSS"]}


def cell_of(kind, netlist=Path("netlist.spice")):
    return testbench.Cell("bs_dff_x1", kind, PORTS[kind.edge], netlist)


def stored_values(kind, clock_edges, data_edges, windows):
    """Q of a behavioural flip-flop at the start and end of each window."""
    events = sorted([(time, "clock", edge) for time, edge in clock_edges] +
                    [(time, "data", edge) for time, edge in data_edges])
    found = []
    for window in windows:
        q = d = None
        ends = []
        for time, what, edge in events:
            if time >= window.end:
                break
            if time >= window.start and not ends:
                ends.append(q)
            if what == "data":
                d = edge == "rise"
            elif edge == kind.capture:
                q = False if d is None else d
        found.append((ends[0] if ends else q, q))
    return found


# inputs that move no output

@pytest.mark.parametrize("kind", [RISING, FALLING], ids=["rising", "falling"])
def test_passive_schedule_keeps_q(kind):
    clock_edges, data_edges, windows, stop = passive.schedule(kind, GRID.settle)
    for window, (start, end) in zip(windows, stored_values(kind, clock_edges, data_edges, windows)):
        assert start == end == window.stored, window.name
        state = dict(window.state)
        if window.pin == kind.clock:
            assert state[kind.data] == state[kind.output] == window.stored
    assert {(window.pin, window.edge) for window in windows} == {
        (pin, edge) for pin in (kind.clock, kind.data) for edge in ("rise", "fall")}
    assert max(window.end for window in windows) <= stop


def canned(kind, moved=None, **override):
    _, _, windows, _ = passive.schedule(kind, GRID.settle)
    results = {}
    for window in windows:
        for i in range(len(GRID.slews)):
            rail = 1.2 if window.stored else 0.0
            values = {"qdd": -2e-15, "qin": 8.2e-18, "istart": -1e-10, "iend": -2e-10, "before": 1e-9,
                      "after": 2e-9, "qhigh": rail, "qlow": rail}
            values.update(override)
            if window.name == moved:
                values["qhigh"] = rail + 0.2 if not window.stored else rail
                values["qlow"] = rail - 0.2 if window.stored else rail
            for key, value in values.items():
                results[f"{key}_{window.name}_{i}"] = value
    return results


def test_passive_energy_and_capacitance():
    found = passive.tables(canned(RISING), cell_of(RISING), TYPICAL, GRID, "canned")
    energy = found.energy[("D", (("CLK", True),))]["rise"][0]
    assert energy == pytest.approx(1.2 * (2e-15 - 1e-19 - 4e-19) * 1e12)
    assert found.capacitance == pytest.approx({"rise": 8.2e-18 / 1.2 * 1e12, "fall": 8.2e-18 / 1.2 * 1e12})
    assert sorted(found.energy) == [("CLK", (("D", False), ("Q", False))), ("CLK", (("D", True), ("Q", True))),
                                    ("D", (("CLK", False),)), ("D", (("CLK", True),))]


@pytest.mark.parametrize("moved", ["CLK_rise_D1_Q1", "D_fall_CLK0"])
def test_passive_q_moving_fails(moved):
    with pytest.raises(CharacteriseError, match=f"Q left .* V while .* moved \\({moved}"):
        passive.tables(canned(RISING, moved), cell_of(RISING), TYPICAL, GRID, "canned")


def test_passive_missing_result_fails():
    results = canned(RISING)
    del results["qin_D_rise_CLK0_2"]
    with pytest.raises(spice.SpiceError, match="no result for qin_D_rise_CLK0_2"):
        passive.tables(results, cell_of(RISING), TYPICAL, GRID, "canned")


@pytest.mark.parametrize("kind", [RISING, FALLING], ids=["rising", "falling"])
def test_launch_schedule_starts_each_q_edge_from_other_value(kind):
    from brickslice.characterise import sequential
    schedule = sequential.launch_schedule(kind, GRID.settle)
    windows = [passive.Window(kind.clock, kind.capture, (), False, start, end) for start, end in schedule.measured]
    traced = stored_values(kind, schedule.clock, schedule.data, windows)
    assert traced == [(False, True), (True, False)]


# leakage in each stored state

NETS = ["cn", "cp", "mf", "mx", "sf", "sx"]


def pwl_levels(deck, source):
    """(first level, level after each point) of a PWL source of the deck."""
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    words = line.split("pwl(")[1].rstrip(")").split()
    levels = [float(value) for value in words[1::2]]
    return levels[0], levels[1:]


@pytest.mark.parametrize("kind, before", [(RISING, 0.0), (FALLING, 1.2)], ids=["rising", "falling"])
def test_write_deck_captures_the_stored_value(kind, before):
    deck, keys = leakage.write_deck(cell_of(kind), TYPICAL, GRID, NETS)
    clock = kind.clock.lower()
    for index, state in enumerate(leakage.stored_states(kind)):
        start, levels = pwl_levels(deck, f"v{clock}{index}")
        assert start == before and levels[2] == 1.2 - before, "the clock must pass its capture edge"
        assert levels[-1] == (1.2 if state[kind.clock] else 0.0)
        start, levels = pwl_levels(deck, f"vd{index}")
        assert start == (1.2 if state["Q"] else 0.0) and levels[-1] == (1.2 if state["D"] else 0.0)
        assert f"w{index}_mx" in keys and f"w{index}_q" in keys
    assert len(keys) == 8 * (len(NETS) + 1)


def written(kind, **override):
    values = {}
    for index, state in enumerate(leakage.stored_states(kind)):
        values.update({f"w{index}_{net}": 0.6 for net in NETS})
        values[f"w{index}_q"] = 1.2 if state["Q"] else 0.0
    values.update(override)
    return values


def test_hold_deck_starts_each_copy_from_its_write():
    deck, keys = leakage.hold_deck(cell_of(RISING), TYPICAL, NETS, written(RISING, w5_mx=1.1))
    assert len(keys) == 8 and deck.count("\nop\n") == 1
    assert ".nodeset v(xstate5.mx)=1.1" in deck and ".nodeset v(q5)=1.2" in deck
    assert f"echo bsres {keys[5][1]}_q " in deck


def test_unwritten_state_fails():
    assert leakage.written_states(written(RISING), cell_of(RISING), TYPICAL, "canned")
    with pytest.raises(CharacteriseError, match="writing !CLK&D&Q left Q at 0.12 V"):
        leakage.written_states(written(RISING, w3_q=0.12 + 1e-9), cell_of(RISING), TYPICAL, "canned")
    assert leakage.written_states(written(RISING, w3_q=1.08 + 1e-9), cell_of(RISING), TYPICAL, "canned")


def test_lost_state_fails():
    _, keys = leakage.hold_deck(cell_of(RISING), TYPICAL, NETS, written(RISING))
    results = {key: 3e-10 for _, key in keys}
    results.update({f"{key}_q": 1.2 if state["Q"] else 0.0 for state, key in keys})
    assert len(leakage.values(results, cell_of(RISING), TYPICAL, keys, "canned")) == 8
    state, key = keys[5]
    results[f"{key}_q"] = 1.2 - results[f"{key}_q"]
    with pytest.raises(CharacteriseError, match="so the stored value was lost"):
        leakage.values(results, cell_of(RISING), TYPICAL, keys, "canned")
    results[f"{key}_q"] = 0.6
    with pytest.raises(CharacteriseError, match="holds Q at 0.6 V"):
        leakage.values(results, cell_of(RISING), TYPICAL, keys, "canned")


def test_inner_nets_need_the_netlist(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        leakage.inner_nets(cell_of(RISING, tmp_path / "missing.spice"))
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt bs_dff_x1 CLK D Q VDD VSS\nY1 a b c\n.ends\n")
    with pytest.raises(CharacteriseError, match="unread element line"):
        leakage.inner_nets(cell_of(RISING, garbled))


def test_flip_flop_has_no_single_leakage_deck():
    with pytest.raises(CharacteriseError, match="write and a hold run"):
        leakage.deck(cell_of(RISING), TYPICAL)


def test_latch_leakage_taken_open():
    cell = testbench.Cell("bs_latch_x1", Latch("D", "G", "Q"), ["D", "G", "Q", "VDD", "VSS"], Path("n.spice"))
    _, keys = leakage.deck(cell, TYPICAL)
    assert [state for state, _ in keys] == [{"D": False, "G": True}, {"D": True, "G": True}]


def simulable_schematic(folder):
    """The flip-flop's CDL with its devices as subcircuit instances, as the kit's models need."""
    text = (ROOT / "cells" / "bs_dff_x1" / "bs_dff_x1.cdl").read_text()
    text = re.sub(r"^M(\S+)", r"X\1", text, flags=re.MULTILINE)
    text = re.sub(r" (m|ng)=1", "", text)
    path = folder / "bs_dff_x1.spice"
    path.write_text(text)
    return path


def test_schematic_flip_flop_keeps_every_state(tmp_path, monkeypatch):
    # the one real ngspice run of this file: eight operating points on the schematic
    monkeypatch.setattr(command, "BUILD", tmp_path)
    cell = cell_of(RISING, simulable_schematic(tmp_path))
    _, values, count, spent = command.timed_job(command.Job(cell, TYPICAL, "leakage"))
    assert count == 2 and spent > 0
    assert len(values) == 8 and all(0 < watts < 1e-6 for _, watts in values)
    by_state = {(state["CLK"], state["D"], state["Q"]): watts for state, watts in values}
    assert by_state[(False, True, False)] != by_state[(False, True, True)]


def test_bench_reports_measured_flip_flop(capsys):
    cells = [cell_of(RISING)]
    seconds = {("bs_dff_x1", "constraint"): 120.0, ("bs_dff_x1", "launch"): 18.0, ("bs_dff_x1", "leakage"): 1.0}
    command.bench_report(cells, [TYPICAL], 500, 140.0, seconds)
    out = capsys.readouterr().out
    assert "bench: 140.00 CPU-s a corner measured for bs_dff_x1" in out
    assert "bench:   bs_dff_x1: 139.00 CPU-s a corner (constraint 120.00, launch 18.00, leakage 1.00)" in out
    assert out.endswith("bench: 140.00 CPU-s a corner, within the budget of 200\n")


@pytest.mark.parametrize("used, verdict", [(200.0, "within"), (200.01, "over")])
def test_bench_budget_edge(capsys, used, verdict):
    command.bench_report([cell_of(RISING)], [TYPICAL], 500, used, {("bs_dff_x1", "constraint"): used})
    assert f"{verdict} the budget of 200" in capsys.readouterr().out


def test_bench_reports_widenings(capsys):
    seconds = {("bs_dff_x1", "constraint"): 120.0, ("bs_dff_x1", "launch"): 18.0}
    command.bench_report([cell_of(RISING)], [TYPICAL], 500, 140.0, seconds, {"bs_dff_x1": 2})
    assert "(constraint 120.00, launch 18.00), 2 bracket widenings" in capsys.readouterr().out
