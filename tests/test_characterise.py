import math
import subprocess
import sys

import pytest

from brickslice import ROOT
from brickslice.characterise import arcs, command, kinds, testbench
from brickslice.characterise.arcs import ArcTables
from brickslice.characterise.logic import Function
from brickslice.characterise.testbench import Cell, CharacteriseError
from brickslice.sim import spice
from brickslice.sim.spice import SpiceError

INVERTER = ROOT / "build" / "extracted" / "bs_inv_x1.spice"


@pytest.fixture(scope="module", autouse=True)
def inverter_netlist(extracted_inverter):
    return extracted_inverter
TYPICAL = spice.Corner("tt_1p20V_27C", "tt", 1.2, 27.0)
LABEL = "bs_inv_x1 tt_1p20V_27C A_Y"


def only_arc_job(cell, corner=TYPICAL):
    (arc,) = arcs.arcs(cell)
    return command.Job(cell, corner, "arc", arc)


# slowest side state

def tables_with(value, other):
    tables = ArcTables()
    for key in ("delay", "slew", "energy", "charge"):
        getattr(tables, key)["rise"] = {(0, 0): value, (0, 1): other}
    return tables


@pytest.mark.parametrize("key", ["delay", "slew", "energy", "charge"])
def test_slowest_takes_larger_in_either_order(key):
    first, second = tables_with(0.10, 0.30), tables_with(0.25, 0.05)
    for order in ([first, second], [second, first]):
        merged = arcs.slowest(order)
        assert getattr(merged, key)["rise"] == {(0, 0): 0.25, (0, 1): 0.30}


def test_slowest_of_nothing_raises():
    with pytest.raises(CharacteriseError):
        arcs.slowest([])


# result parsing

CLEAN = "\n".join([
    "Circuit: * bs_inv_x1 a_y at tt_1p20v_27c",
    "tout_1              =  7.452100e-09",
    "bsres delay_rise_2_3 1.78724E-10",
    "bsres slew_rise_2_3 2.41E-10",
    "ngspice-45 done",
])


def test_clean_output_parses():
    assert spice.parse(CLEAN, 0, LABEL) == {"delay_rise_2_3": 1.78724e-10, "slew_rise_2_3": 2.41e-10}


@pytest.mark.parametrize("output, returncode", [
    pytest.param(CLEAN + "\nbsres energy_rise_2_3 failed", 0, id="non-number"),
    pytest.param(CLEAN + "\nbsres energy_rise_2_3", 0, id="missing value"),
    pytest.param(CLEAN + "\nbsres energy_rise_2_3 3.1E-15 J", 0, id="extra word"),
    pytest.param(CLEAN + "\nbsres delay_rise_2_3 1.9E-10", 0, id="printed twice"),
    pytest.param(CLEAN + "\nError: measure  tout_1  when(WHEN) : out of interval", 0, id="error line"),
    pytest.param(CLEAN, 1, id="exit code"),
])
def test_bad_output_raises_with_label(output, returncode):
    with pytest.raises(SpiceError, match=LABEL):
        spice.parse(output, returncode, LABEL)


@pytest.mark.parametrize("word", ["-NAN", "INF"])
def test_not_a_number_raises(word):
    with pytest.raises(SpiceError, match=LABEL):
        spice.parse(CLEAN + f"\nbsres energy_rise_2_3 {word}", 0, LABEL)


def test_missing_result_named():
    results = spice.parse(CLEAN, 0, LABEL)
    with pytest.raises(SpiceError, match=f"{LABEL}: no result for energy_rise_2_3"):
        spice.need(results, ["delay_rise_2_3", "energy_rise_2_3"], LABEL)


# broken inputs

def test_garbled_netlist_names_cell_corner_arc(tmp_path, monkeypatch):
    monkeypatch.setattr(command, "BUILD", tmp_path)
    text = INVERTER.read_text()
    assert " sg13_lv_nmos " in text
    (tmp_path / "bs_inv_x1.spice").write_text(text.replace(" sg13_lv_nmos ", " sg13_lv_nmosx ", 1))
    cell = testbench.load_cell("bs_inv_x1", netlist_folder=tmp_path)

    with pytest.raises((CharacteriseError, SpiceError)) as raised:
        command.run_job(only_arc_job(cell))
    assert all(word in str(raised.value) for word in ("bs_inv_x1", "tt_1p20V_27C", "A_Y"))
    assert (tmp_path / "char" / "bs_inv_x1" / "tt_1p20V_27C" / "A_Y" / "ngspice.out").is_file()


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        testbench.load_cell("bs_inv_x1", netlist_folder=tmp_path)


# inverter against an independent deck

SLEW_INDEX, LOAD_INDEX = 2, 3
TOLERANCE = 0.03


def own_deck(corner, slew_ns, load_pf):
    vdd = corner.vdd
    edge = slew_ns / 0.6
    fall_at, rise_at, stop = 0.5, 3.5, 6.5
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    return "\n".join([
        spice.header(corner, "bs_inv_x1 own check deck"),
        f".include {INVERTER}",
        "xinv in out supply 0 bs_inv_x1",
        f"vsupply supply 0 {vdd}",
        f"vin in 0 pwl(0 {vdd} {fall_at}n {vdd} {fall_at + edge:.6f}n 0 "
        f"{rise_at}n 0 {rise_at + edge:.6f}n {vdd})",
        f"cout out 0 {load_pf}p",
        ".control",
        f"tran 0.1p {stop}n 0 1p",
        f"meas tran in_fall when v(in)={half} fall=1",
        f"meas tran out_rise when v(out)={half} rise=1",
        f"meas tran in_rise when v(in)={half} rise=1",
        f"meas tran out_fall when v(out)={half} fall=1",
        f"meas tran out_low when v(out)={low} rise=1",
        f"meas tran out_high when v(out)={high} rise=1",
        "let rise = out_rise - in_fall",
        "let fall = out_fall - in_rise",
        "let transition = out_high - out_low",
        spice.echo("rise", "rise"),
        spice.echo("fall", "fall"),
        spice.echo("transition", "transition"),
        "quit",
        ".endc",
        ".end",
        "",
    ])


def test_inverter_matches_own_simulation(tmp_path, monkeypatch):
    monkeypatch.setattr(command, "BUILD", tmp_path / "build")
    cell = testbench.load_cell("bs_inv_x1", netlist_folder=INVERTER.parent)
    results, _ = command.characterise([cell], [TYPICAL], report=lambda *_: None)
    sense, tables = results[("bs_inv_x1", TYPICAL.name)].arcs[("A", "Y")]
    assert sense == "negative_unate"

    grid = testbench.grid_for(TYPICAL)
    point = (SLEW_INDEX, LOAD_INDEX)
    deck = own_deck(TYPICAL, grid.slews[SLEW_INDEX], grid.loads[LOAD_INDEX])
    own = spice.run(deck, tmp_path / "own", "bs_inv_x1 own check")
    rise, fall, transition = (own[key] * 1e9 for key in ("rise", "fall", "transition"))

    assert tables.delay["rise"][point] == pytest.approx(rise, rel=TOLERANCE)
    assert tables.delay["fall"][point] == pytest.approx(fall, rel=TOLERANCE)
    assert tables.slew["rise"][point] == pytest.approx(transition, rel=TOLERANCE)

    # Rise and fall must differ by more than the tolerance, or a swapped edge would pass.
    assert abs(rise - fall) > 2 * TOLERANCE * max(rise, fall)


# measurement chain on an RC low-pass

RESISTANCE = 10e3
RC_CELL = "bs_rc_x1"


def rc_response(t, ramp, tau):
    """Normalised output of the RC for a unit ramp of length ramp starting at t = 0."""
    if t <= ramp:
        return (t - tau * (1 - math.exp(-t / tau))) / ramp
    at_end = (ramp - tau * (1 - math.exp(-ramp / tau))) / ramp
    return 1 - (1 - at_end) * math.exp(-(t - ramp) / tau)


def crossing(level, ramp, tau):
    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        if rc_response(middle, ramp, tau) < level:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def rc_expected(slew, load):
    ramp, tau = slew / 0.6, RESISTANCE * load
    delay = crossing(0.5, ramp, tau) - ramp / 2
    transition = crossing(0.8, ramp, tau) - crossing(0.2, ramp, tau)
    return delay, transition


def test_rc_response_is_continuous():
    ramp, tau = 2.0, 0.5
    assert rc_response(ramp, ramp, tau) == pytest.approx(rc_response(ramp * (1 + 1e-12), ramp, tau))
    assert rc_response(ramp + 40 * tau, ramp, tau) == pytest.approx(1.0)


@pytest.fixture(scope="module")
def rc_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    netlist = folder / f"{RC_CELL}.spice"
    netlist.write_text(f".subckt {RC_CELL} A Y VDD VSS\nr1 A Y {RESISTANCE:g}\n.ends {RC_CELL}\n")
    cell = Cell(RC_CELL, kinds.Combinational({"Y": Function("A")}), ["A", "Y", "VDD", "VSS"], netlist)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(command, "BUILD", folder)
        job = only_arc_job(cell)
        assert job.arc.sense == "positive_unate"
        _, tables, _ = command.run_job(job)
    return tables


@pytest.mark.parametrize("point", [
    pytest.param((0, 4), id="ramp much shorter than tau"),
    pytest.param((4, 0), id="ramp much longer than tau"),
    pytest.param((2, 2), id="ramp near tau"),
])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rc_delay_and_slew_match_closed_form(rc_tables, point, edge):
    grid = testbench.grid_for(TYPICAL)
    slew, load = grid.slews[point[0]] * 1e-9, grid.loads[point[1]] * 1e-12
    delay, transition = rc_expected(slew, load)
    assert rc_tables.delay[edge][point] == pytest.approx(delay * 1e9, rel=0.02)
    assert rc_tables.slew[edge][point] == pytest.approx(transition * 1e9, rel=0.02)


# port lists

WRAPPED = ".subckt bs_wide_x1 A B\n+ Y VDD\n+ VSS\nr1 A Y 1k\n.ends bs_wide_x1\n"


def test_port_list_on_continuation_lines(tmp_path):
    assert spice.subckt_ports(WRAPPED, "bs_wide_x1", "wide") == ["A", "B", "Y", "VDD", "VSS"]
    netlist = tmp_path / "bs_wide_x1.spice"
    netlist.write_text(WRAPPED)
    assert testbench.ports_of(netlist, "bs_wide_x1") == ["A", "B", "Y", "VDD", "VSS"]


def test_missing_subckt_named(tmp_path):
    with pytest.raises(SpiceError, match="wide: no .subckt bs_other_x1"):
        spice.subckt_ports(WRAPPED, "bs_other_x1", "wide")
    netlist = tmp_path / "bs_wide_x1.spice"
    netlist.write_text(WRAPPED)
    with pytest.raises(CharacteriseError, match="no .subckt bs_other_x1"):
        testbench.ports_of(netlist, "bs_other_x1")


# CPU time of each child

def test_child_cpu_counted():
    before = spice.child_seconds()
    process = subprocess.Popen([sys.executable, "-c", "sum(range(4_000_000))"])
    returncode, killed = spice.wait(process, 60)
    assert (returncode, killed) == (0, False)
    assert spice.child_seconds() - before > 0.02


def test_child_killed_after_time():
    process = subprocess.Popen(["sleep", "5"])
    returncode, killed = spice.wait(process, 0.2)
    assert killed and returncode != 0
