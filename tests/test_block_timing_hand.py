import bisect
import re
from pathlib import Path

import pytest

from brickslice import ROOT
from brickslice.block import timing, timing_log
from brickslice.views import liberty_reader

CASES = Path(__file__).parent / "cases" / "block_timing"
LOG = (CASES / "sync2x8_timing_output.txt").read_text()


def figures():
    return timing.rows(timing_log.read_log(LOG, ["tt_1p20V_27C", "ss_0p60V_m40C"])[1])


# hand checks of tt_1p20V_27C reports against our Liberty

ROWMIX_REPORT = CASES / "rowmix_tt_1p20V_27C_setup.rpt"
REGISTERS = CASES / "sync2x8_tt_1p20V_27C_registers.rpt"
REACHED = CASES / "sync2x8_tt_1p20V_27C_reached.rpt"
# The captured reports and logs come from the block as it stood before the sizing study widened the
# flip-flop's master loop, so they are checked against our Liberty of that time (lib/ at c36574e).
LIBERTY = CASES / "brickslice_tt_1p20V_27C.lib"
ARC_SHARE = 0.02
TIME_ALLOWANCE = 0.002
PIN = re.compile(r"^((?:\s+-?\d+\.\d+)+) ([v^]) (\S+) \((\S+)\)$")
STEP = re.compile(r"^((?:\s+-?\d+\.\d+)+)\s+(clock \S+ \((?:rise|fall) edge\)|output external delay"
                  r"|library setup time|data arrival time|data required time|slack \(MET\))$")


def interpolate(grid, point):
    """Bilinear value of a Liberty table at point {variable: value}, extrapolated past its ends as OpenSTA does."""
    variables, indexes, rows = grid
    places = []
    for variable, index in zip(variables, indexes):
        lower = min(max(bisect.bisect_right(index, point[variable]) - 1, 0), len(index) - 2)
        places.append((lower, (point[variable] - index[lower]) / (index[lower + 1] - index[lower])))
    (row, across), (column, down) = places
    return ((1 - across) * (1 - down) * rows[row][column] + across * (1 - down) * rows[row + 1][column]
            + (1 - across) * down * rows[row][column + 1] + across * down * rows[row + 1][column + 1])


def test_interpolation_on_a_plane():
    grid = (["x", "y"], [[0.0, 1.0, 3.0], [0.0, 2.0]], [[1 + 2 * x + 3 * y for y in (0.0, 2.0)] for x in (0.0, 1.0, 3.0)])
    for x, y in ((0.0, 0.0), (3.0, 2.0), (0.4, 1.1), (2.0, 0.5), (-1.0, 0.0), (5.0, 3.0)):
        assert interpolate(grid, {"x": x, "y": y}) == pytest.approx(1 + 2 * x + 3 * y)


def library():
    return liberty_reader.read_liberty(LIBERTY)


def table(found, cell, pin, related, name, timing_type=None):
    where = f"{cell}/{pin} {name} from {related}"
    pin_group = found.one("cell", [cell], cell).one("pin", [pin], f"{cell}/{pin}")
    arcs = [group for group in pin_group.groups if group.kind == "timing" and group.has("related_pin", related, where)
            and (timing_type is None or group.has("timing_type", timing_type, where))]
    assert len(arcs) == 1, where
    return liberty_reader.table_grid(found, arcs[0].only(name, where), where)


def delay(found, cell, pin, related, name, slew, load):
    return interpolate(table(found, cell, pin, related, name),
                       {"input_net_transition": slew, "total_output_net_capacitance": load})


def pin_rows(text):
    found = []
    for line in text.splitlines():
        if match := PIN.match(line):
            values = [float(value) for value in match.group(1).split()]
            cap = values.pop(0) if len(values) == 4 else None
            slew, pin_delay = values[:2] if len(values) == 3 else (None, None)
            found.append({"cap": cap, "slew": slew, "delay": pin_delay, "time": values[-1],
                          "edge": match.group(2), "pin": match.group(3), "cell": match.group(4)})
    return found


def paths(report):
    """Each path of a captured report as (startpoint, endpoint, pins up to the arrival time, steps, pins of the
    capture clock)."""
    found = []
    for text in report.read_text().split("Startpoint: ")[1:]:
        start, end = text.split()[0], text.split("Endpoint: ")[1].split()[0]
        arrival = text.index("data arrival time")
        steps = [(match.group(2), [float(value) for value in match.group(1).split()])
                 for match in map(STEP.match, text.splitlines()) if match]
        found.append((start, end, pin_rows(text[:arrival]), steps,
                      pin_rows(text[arrival:text.index("data required time")])))
    return found


def one_path(start, end, report=ROWMIX_REPORT):
    found = [path for path in paths(report) if path[:2] == (start, end)]
    assert len(found) == 1
    return found[0]


def step(steps, name, position=0):
    return [values for label, values in steps if label == name][position]


def agrees(computed, reported, other_edge):
    """computed within ARC_SHARE of the report, and the other edge's value too far off to pass in its place."""
    allowance = ARC_SHARE * reported
    return abs(computed - reported) <= allowance and abs(other_edge - reported) > 2 * allowance


# rowmix holds no path from one register to another. The flop's launch onto y3 and the
# capture at the same flop from the clock port c hold every term of one between them.

def test_hand_check_launch_at_u8():
    found = library()
    _, _, pins, steps, _ = one_path("u8", "y3")
    clock_pin, q, out = pins
    assert (clock_pin["pin"], q["pin"], q["edge"], out["pin"]) == ("u8/CLK", "u8/Q", "^", "y3")

    rise = delay(found, "bs_dff_x1", "Q", "CLK", "cell_rise", clock_pin["slew"], q["cap"])
    fall = delay(found, "bs_dff_x1", "Q", "CLK", "cell_fall", clock_pin["slew"], q["cap"])
    assert (clock_pin["slew"], q["cap"]) == (0.06, 0.0047)
    assert rise == pytest.approx(0.19418, abs=1e-5) and fall == pytest.approx(0.17564, abs=1e-5)
    assert agrees(rise, q["delay"], fall)

    arrival = 0.0 + rise + out["delay"]
    assert arrival == pytest.approx(step(steps, "data arrival time")[0], abs=TIME_ALLOWANCE)
    required = 2.0 - 0.2 * 2.0
    assert required == pytest.approx(step(steps, "data required time")[0], abs=1e-4)
    assert required - arrival == pytest.approx(step(steps, "slack (MET)")[0], abs=TIME_ALLOWANCE)


def test_hand_check_capture_at_u8():
    found = library()
    _, _, pins, steps, _ = one_path("c", "u8")
    port, aoi_in, aoi_out, flop_d = pins
    assert [(row["pin"], row["edge"]) for row in pins] == [("c", "v"), ("u2/A2", "v"), ("u2/Y", "^"), ("u8/D", "^")]

    # The port's bs_inv_x1 driver counts only its delay beyond an unloaded output.
    edge = 0.03 * 2.0
    drive = {name: delay(found, "bs_inv_x1", "Y", "A", name, edge, port["cap"])
             - delay(found, "bs_inv_x1", "Y", "A", name, edge, 0.0) for name in ("cell_fall", "cell_rise")}
    assert drive["cell_fall"] == pytest.approx(0.02395, abs=1e-5)
    assert agrees(drive["cell_fall"], port["delay"], drive["cell_rise"])

    aoi = {name: delay(found, "bs_aoi21_x1", "Y", "A2", name, aoi_in["slew"], aoi_out["cap"])
           for name in ("cell_rise", "cell_fall")}
    assert aoi["cell_rise"] == pytest.approx(0.17136, abs=1e-5)
    assert agrees(aoi["cell_rise"], aoi_out["delay"], aoi["cell_fall"])

    launch = step(steps, "clock clk (fall edge)")[-1]
    assert launch == 1.0
    arrival = launch + drive["cell_fall"] + aoi_in["delay"] + aoi["cell_rise"] + flop_d["delay"]
    assert arrival == pytest.approx(step(steps, "data arrival time")[0], abs=TIME_ALLOWANCE)

    setup = {name: interpolate(table(found, "bs_dff_x1", "D", "CLK", name, "setup_rising"),
                               {"constrained_pin_transition": flop_d["slew"], "related_pin_transition": edge})
             for name in ("rise_constraint", "fall_constraint")}
    assert setup["rise_constraint"] == pytest.approx(0.04740, abs=1e-5)
    assert agrees(setup["rise_constraint"], -step(steps, "library setup time")[0], setup["fall_constraint"])
    required = 2.0 - setup["rise_constraint"]
    assert required == pytest.approx(step(steps, "data required time")[0], abs=TIME_ALLOWANCE)
    assert required - arrival == pytest.approx(step(steps, "slack (MET)")[0], abs=TIME_ALLOWANCE)


# sync2x8 register loop: slice 0 bit 0 through its mux back to its own D, launched and captured by the same
# flip-flop, so both clock latencies are the same propagated figure of the report

def test_hand_check_register_loop_of_s0_b0():
    found = library()
    _, _, pins, steps, captured = one_path("slices/s0_b0_dff", "slices/s0_b0_dff", REGISTERS)
    clock_pin, q, mux_in, mux_out, flop_d = pins[-5:]
    assert [(row["pin"], row["edge"]) for row in pins[-5:]] == [
        ("slices/s0_b0_dff/CLK", "^"), ("slices/s0_b0_dff/Q", "v"), ("slices/s0_b0_mux2/A0", "v"),
        ("slices/s0_b0_mux2/X", "v"), ("slices/s0_b0_dff/D", "v")]
    latency = clock_pin["time"]
    assert latency == 0.2657 and captured[-1]["pin"] == "slices/s0_b0_dff/CLK"
    assert captured[-1]["time"] == pytest.approx(2.0 + latency, abs=1e-4)

    flop = {name: delay(found, "bs_dff_x1", "Q", "CLK", name, clock_pin["slew"], q["cap"])
            for name in ("cell_fall", "cell_rise")}
    assert flop["cell_fall"] == pytest.approx(0.20772, abs=1e-5)
    assert agrees(flop["cell_fall"], q["delay"], flop["cell_rise"])
    mux = {name: delay(found, "bs_mux2_x1", "X", "A0", name, mux_in["slew"], mux_out["cap"])
           for name in ("cell_fall", "cell_rise")}
    assert mux["cell_fall"] == pytest.approx(0.15039, abs=1e-5)
    assert agrees(mux["cell_fall"], mux_out["delay"], mux["cell_rise"])

    arrival = latency + flop["cell_fall"] + mux_in["delay"] + mux["cell_fall"] + flop_d["delay"]
    assert arrival == pytest.approx(step(steps, "data arrival time")[0], abs=TIME_ALLOWANCE)

    setup = {name: interpolate(table(found, "bs_dff_x1", "D", "CLK", name, "setup_rising"),
                               {"constrained_pin_transition": flop_d["slew"],
                                "related_pin_transition": clock_pin["slew"]})
             for name in ("fall_constraint", "rise_constraint")}
    assert setup["fall_constraint"] == pytest.approx(0.02793, abs=1e-5)
    assert agrees(setup["fall_constraint"], -step(steps, "library setup time")[0], setup["rise_constraint"])
    assert step(steps, "clock clk (rise edge)", 1)[-1] == 2.0
    required = 2.0 + latency - setup["fall_constraint"]
    assert required == pytest.approx(step(steps, "data required time")[0], abs=TIME_ALLOWANCE)
    assert required - arrival == pytest.approx(step(steps, "slack (MET)")[0], abs=TIME_ALLOWANCE)


# At the period reached the worst path runs from a slice 1 flip-flop to its output port, a full-cycle path
# whose external delay is 20% of the period in the SDC and whose capture at the port has no latency, so
# it meets at P = launch latency + clock to Q + wire + 0.2 P.

PERIOD_ALLOWANCE = 3e-4


def test_hand_check_period_reached_at_tt():
    found = library()
    reached = figures()[0].reached
    slacks = {(start, end): step(steps, "slack (MET)")[0] for start, end, _, steps, _ in paths(REACHED)}
    assert slacks == {("gate_latch", "gate_nand"): 0.2376, ("slices/s1_b0_dff", "q[0]"): 0.0}

    _, _, pins, steps, captured = one_path("slices/s1_b0_dff", "q[0]", REACHED)
    clock_pin, q, out = pins[-3:]
    assert [(row["pin"], row["edge"]) for row in pins[-3:]] == [
        ("slices/s1_b0_dff/CLK", "^"), ("slices/s1_b0_dff/Q", "^"), ("q[0]", "^")]
    assert captured == []
    assert step(steps, "clock clk (rise edge)", 1)[-1] == pytest.approx(reached, abs=1e-4)
    external = -step(steps, "output external delay")[0]
    assert external == pytest.approx(0.2 * reached, abs=1e-4)

    flop = {name: delay(found, "bs_dff_x1", "Q", "CLK", name, clock_pin["slew"], q["cap"])
            for name in ("cell_rise", "cell_fall")}
    assert flop["cell_rise"] == pytest.approx(0.22866, abs=1e-5)
    assert agrees(flop["cell_rise"], q["delay"], flop["cell_fall"])

    period = (clock_pin["time"] + q["delay"] + out["delay"]) / (1 - 0.2)
    assert period == pytest.approx(reached, abs=PERIOD_ALLOWANCE)
    assert abs(2.0 - figures()[0].setup.slack - reached) > 100 * PERIOD_ALLOWANCE
