import re
from pathlib import Path

import pytest

from brickslice.block import timing_log
from brickslice.block import timing as block_timing
from brickslice.block.timing_log import Limit, TimingReportError

CASES = Path(__file__).parent / "cases" / "block_timing"
LOG = (CASES / "sync2x8_timing_output.txt").read_text()
ROWMIX_LOG = (CASES / "timing_output.txt").read_text()
TT, SS = "tt_1p20V_27C", "ss_0p60V_m40C"
CORNERS = [TT, SS]
TT_BRACKET = "period bracket clk high 2.000000000 slack 0.614014801 low 0.200000000 slack -0.388702775 widened 0"
TT_REACHED = "period reached clk 0.688589478 slack 0.000016764 below 0.688562012 slack -0.000005052 steps 16"
BORROW_PULSE = "clk' nominal pulse width                1.0000"
BORROW_MAX = "max time borrow                         0.8969"
BORROW_ACTUAL = "actual time borrow                      0.0000"
TT_SLEW = "gate_drv/Y                              1.5000    0.1478    1.3522 (MET)"
TT_CAP = "load_lo/X                               0.0600    0.0493    0.0107 (MET)"
CAP_HEADER = "Pin                                      Limit       Cap     Slack"
ELECTRICAL_END = "end of electrical checks\n"


def figures(text=LOG, corners=CORNERS):
    _, found = timing_log.read_log(text, corners, "timing.log")
    return block_timing.rows(found, "timing.log")


def corner_paths(text=LOG, corner=TT):
    _, found = timing_log.read_log(text, CORNERS, "timing.log")
    return next(item for item in found if item.name == corner).paths


def replaced(text, old, new, count=1):
    assert old in text
    return text.replace(old, new, count)


def section(text, corner):
    start = text.index(f"corner {corner}\n")
    end = text.index(f"end of corner {corner}\n")
    return text[start:end]


def path_report(text, corner, kind, group=None):
    """The first path report of type kind (max or min) in the corner's section, with any time borrowing block."""
    reports = re.findall(r"^Startpoint:.*?slack \((?:MET|VIOLATED)\)\n(?:\nTime Borrowing Information\n(?:[^\n]+\n)+)?",
                         section(text, corner), re.MULTILINE | re.DOTALL)
    found = [report for report in reports if f"\nPath Type: {kind}\n" in report
             and (group is None or f"\nPath Group: {group}\n" in report)]
    assert found
    return found[0]


def with_slack(report, slack, endpoint="y9", clock=None):
    """A copy of a captured path report with another slack and endpoint, its arrival time moved to match."""
    required = float(re.findall(r"^\s+(\S+)\s+data required time$", report, re.MULTILINE)[-1])
    arrival = float(re.findall(r"^\s+-(\S+)\s+data arrival time$", report, re.MULTILINE)[-1])
    old_slack = re.search(r"^\s+(\S+)\s+slack", report, re.MULTILINE).group(1)
    new_arrival = required - slack if "Path Type: max" in report else required + slack
    report = report.replace(f"{arrival:.4f}", f"{new_arrival:.4f}").replace(old_slack, f"{slack:.4f}")
    report = re.sub(r"^Endpoint: \S+", f"Endpoint: {endpoint}", report, flags=re.MULTILINE)
    if slack < 0:
        report = report.replace("slack (MET)", "slack (VIOLATED)")
    if clock:
        report = re.sub(r"\bclk\b", clock, report)
    return report


def inserted(text, corner, report, before=True):
    """The log with report placed ahead of or after the corner's first path report of the same type."""
    kind = "max" if "Path Type: max" in report else "min"
    original = path_report(text, corner, kind)
    return replaced(text, original, report + "\n" + original if before else original + "\n" + report)


def electrical_section(text=LOG, corner=TT):
    part = section(text, corner)
    return part[part.index("\nelectrical checks\n") + 1:part.index(ELECTRICAL_END) + len(ELECTRICAL_END)]


def with_electrical(text):
    """A rowmix log, which predates the electrical checks, with the captured tt_1p20V_27C section at the end of
    every corner."""
    return re.sub(r"^(end of corner \S+)$", lambda match: electrical_section() + match.group(1), text,
                  flags=re.MULTILINE)


def limit_row(pin, limit, value, slack, state="MET"):
    return f"{pin:<36}{limit:>10}{value:>10}{slack:>10} ({state})"


def rebracketed(text, slack, corner=TT):
    """The log with the search's slack at the SDC period of the corner set to slack."""
    line = next(line for line in section(text, corner).splitlines() if line.startswith("period bracket clk"))
    return replaced(text, line, re.sub(r"(high \S+ slack )\S+", rf"\g<1>{slack:.9f}", line))


# captured run

def test_captured_log_figures():
    tt, ss = figures()
    assert (tt.corner, tt.clock, tt.period, tt.setup.slack, tt.hold.slack) == (TT, "clk", 2.0, 0.6140, 0.0612)
    assert (tt.setup.group, tt.setup.start, tt.setup.end) == ("clk", "hold", "gate_latch")
    assert (tt.hold.group, tt.hold.start, tt.hold.end) == ("gated clock", "gate_latch", "gate_nand")
    assert tt.reached == 0.688589478 and tt.resolution == pytest.approx(2.7466e-5) and tt.steps == 16
    assert (ss.corner, ss.period, ss.setup.slack, ss.hold.slack) == (SS, 80.0, 24.5262, 4.2733)
    assert (ss.setup.group, ss.setup.start, ss.setup.end) == ("clk", "hold", "gate_latch")
    assert (ss.hold.group, ss.hold.start, ss.hold.end) == ("gated clock", "gate_latch", "gate_nand")
    assert ss.reached == 31.732666016 and ss.resolution == pytest.approx(1.098633e-3)


def test_captured_log_warnings_and_run():
    run, corners = timing_log.read_log(LOG, CORNERS)
    assert run["command"] == "make timing" and "UTC" in run["date"] and run["commit"]
    assert [corner.warnings for corner in corners] == [[], []]
    assert corners[0].settings["block"] == "sync2x8"


def test_listed_warnings_are_kept():
    _, corners = timing_log.read_log(with_electrical(ROWMIX_LOG), CORNERS)
    assert corners[1].warnings == ["There is 1 unclocked register/latch pin (u7/G)",
                                   "There are 2 unconstrained endpoints (y2, u7/D)"]


def test_report_says_it_is_generated(tmp_path):
    report = tmp_path / "block_timing.md"
    log = tmp_path / "timing.log"
    log.write_text(LOG)
    assert block_timing.main([str(log), str(report), "--corners", TT, SS]) == 0
    lines = report.read_text().splitlines()
    assert lines[0].startswith("Generated by `python -m brickslice.block timing`")
    assert ("| `tt_1p20V_27C` | `clk` | 2.0000 | 0.6140 | clk | `hold` to `gate_latch` | 0.688589 | 0.000027 |"
            in lines)
    assert "| `tt_1p20V_27C` | `clk` | 0.0612 | gated clock | `gate_latch` to `gate_nand` |" in lines
    assert "| `tt_1p20V_27C` | max capacitance | `load_lo/X` | 0.06 pF | 0.0493 pF | 0.0107 pF |" in lines
    assert "| `ss_0p60V_m40C` | max slew | `gate_drv/Y` | 15 ns | 4.7580 ns | 10.2420 ns |" in lines
    assert any("halves it 16 times" in line for line in lines)
    assert any(line.startswith("| `make timing` |") for line in lines)


def test_failed_log_writes_no_report(tmp_path):
    report = tmp_path / "block_timing.md"
    log = tmp_path / "timing.log"
    log.write_text(LOG)
    assert block_timing.main([str(log), str(report), "--corners", TT, SS, "ss_1p20V_27C"]) == 1
    assert not report.exists()
    assert block_timing.main([str(tmp_path / "none.log"), str(report), "--corners", TT]) == 1


# gated clock, inverted clock and latch

def test_gated_clock_group():
    gated = [path for path in corner_paths() if path.group == "gated clock"]
    assert [(path.kind, path.start, path.end, path.slack) for path in gated] == [
        ("max", "gate_latch", "gate_nand", 0.8924), ("min", "gate_latch", "gate_nand", 0.0612)]
    assert all(path.clock == "clk" and path.launch == ("clk", "fall") for path in gated)
    assert [path.edge for path in gated] == ["rise", "fall"]


def test_inverted_clock_is_the_falling_edge():
    latch = next(path for path in corner_paths() if path.end == "gate_latch")
    assert (latch.clock, latch.edge, latch.launch, latch.borrow) == ("clk", "fall", ("clk", "rise"), 0.0)
    assert latch.clocks == {"clk"}
    ss_latch = next(path for path in corner_paths(corner=SS) if path.end == "gate_latch")
    assert (ss_latch.edge, ss_latch.slack, ss_latch.borrow) == ("fall", 24.5262, 0.0)


@pytest.mark.parametrize("before", [True, False], ids=["ahead", "after"])
def test_gated_clock_path_can_be_the_worst(before):
    gated = path_report(LOG, TT, "max", "gated clock")
    text = rebracketed(inserted(LOG, TT, with_slack(gated, 0.3), before), 0.3)
    row = figures(text)[0]
    assert (row.setup.group, row.setup.slack, row.setup.end) == ("gated clock", 0.3, "y9")


@pytest.mark.parametrize("old, new, message", [
    ("Path Group: gated clock", "Path Group: gated clocks", "unknown path group gated clocks"),
    ("Path Group: gated clock", "Path Group: asynchronous", "unknown path group asynchronous"),
    ("Path Group: clk\n", "Path Group: clk clk\n", "unknown path group clk clk"),
    ("clock clk' (rise edge)", "clock other' (rise edge)", "unlisted clock other"),
    ("clock clk' (rise edge)", "clock clk'' (rise edge)", "unlisted clock clk'"),
    ("clock clk' (rise edge)", "clock clk' (rise  edge)", "unparsed clock edge"),
    ("clock clk' (rise edge)", "clock clk' (rise edg)", "launch or capture clock"),
    (BORROW_PULSE, "other' nominal pulse width                1.0000", "unlisted clock other"),
    (BORROW_PULSE, "clk' nominal pulse width                1.1000", "not the sum of its terms"),
    (BORROW_PULSE + "\n", "", "lacks its pulse width"),
    (BORROW_MAX, "max time borrow                         0.8972", "not the sum of its terms"),
    (BORROW_ACTUAL, "actual time borrow                      0.8972", "outside 0 to 0.8969"),
    (BORROW_ACTUAL, "actual time borrow                     -0.0001", "outside 0 to 0.8969"),
    (BORROW_ACTUAL, "actual time borrow                      0.0003", "is not the 0 that the path takes"),
    (BORROW_ACTUAL + "\n", "", "gives no actual time borrow"),
    ("library setup time                     -0.1104", "library hold time                     -0.1104",
     "unparsed time borrowing line"),
    ("library setup time                     -0.1104", "library setup time                     -0.11O4",
     "is not a number"),
    ("Time Borrowing Information\n", "", "a latch path without its time borrowing information"),
    ("   0.0000    1.1161   time borrowed from endpoint\n", "", "after a path that borrows no time"),
    ("   0.0000    1.1161   time borrowed from endpoint\n", "   0.0000    1.1161   time borrowed\n",
     "unparsed time borrowing line"),
], ids=["gated group", "async group", "group of two words", "inverted other clock", "inverted twice",
        "edge spacing", "edge lost", "pulse width clock", "pulse width", "no pulse width", "max borrow",
        "borrow past max", "negative borrow", "borrow not taken", "no actual borrow", "borrow term",
        "borrow number", "no borrowing header", "no borrowed time", "borrowed time garbled"])
def test_garbled_latch_and_gate_fail(old, new, message):
    with pytest.raises(TimingReportError, match=re.escape(message)):
        figures(replaced(LOG, old, new))


@pytest.mark.parametrize("old, new", [
    (BORROW_MAX, "max time borrow                         0.8970"),
    (BORROW_ACTUAL, "actual time borrow                      0.0001"),
], ids=["max borrow", "borrow taken"])
def test_borrowing_just_inside_its_limits_passes(old, new):
    assert figures(replaced(LOG, old, new))[0].setup.borrow == 0.0


def test_borrowing_block_after_a_flop_path_fails():
    gated = path_report(LOG, TT, "max", "gated clock")
    block = LOG[LOG.index("Time Borrowing Information"):]
    block = block[:block.index("\n\n")] + "\n"
    with pytest.raises(TimingReportError, match="after a path that borrows no time"):
        figures(replaced(LOG, gated, gated + "\n" + block))
    with pytest.raises(TimingReportError, match="unparsed line 'Time Borrowing Information'"):
        figures(replaced(LOG, "clock clk period 2.0000\n", "clock clk period 2.0000\n" + block))


# period reached

def test_log_without_the_search_fails():
    with pytest.raises(TimingReportError, match=f"corner {TT} clock clk: no period bracket line"):
        figures(with_electrical(ROWMIX_LOG))
    with pytest.raises(TimingReportError, match=f"corner {TT} clock clk: no period reached line"):
        figures(replaced(LOG, TT_REACHED + "\n", ""))
    with pytest.raises(TimingReportError, match=f"corner {TT} clock clk: no period bracket line"):
        figures(replaced(LOG, TT_BRACKET + "\n", ""))


@pytest.mark.parametrize("old, new, message", [
    ("period reached clk 0.688589478", "period reached clk 0.6885B9478", "'0.6885B9478' is not a number"),
    ("period reached clk", "period reachd clk", "unparsed period search line"),
    ("steps 16", "steps sixteen", "unparsed period search line"),
    ("slack 0.000016764", "slack nan", "'nan' is not a number"),
    ("slack 0.614014801", "slack inf", "'inf' is not a number"),
    ("steps 16", "steps 16 ns", "unparsed period search line"),
    (TT_REACHED, TT_REACHED + "\n" + TT_REACHED, "a second period reached line of clock clk"),
    (TT_BRACKET, TT_BRACKET + "\n" + TT_BRACKET, "a second period bracket line of clock clk"),
    ("period reached clk", "period reached clock2", "unlisted clock clock2"),
    ("steps 16", "steps 15", "not 5.49316e-05 ns after 15 steps"),
    ("slack 0.000016764", "slack -0.000000001", "a slack of -1e-09 ns at the period reached"),
    ("below 0.688562012 slack -0.000005052", "below 0.688562012 slack 0.000000000", "0 ns below it"),
    ("below 0.688562012", "below 0.688561994", "the last bracket is"),
    ("period reached clk 0.688589478", "period reached clk 2.000000001", "lies outside its bracket"),
    ("below 0.688562012", "below 0.199999999", "lies outside its bracket"),
    ("slack 0.614014801", "slack -0.000000001", "the bracket does not straddle"),
    ("slack -0.388702775", "slack 0.000000000", "the bracket does not straddle"),
    ("slack 0.614014801", "slack 0.614214801", "a slack of 0.614215 ns at the SDC period, and the report 0.614"),
    ("low 0.200000000", "low 2.000000000", "a bracket from 2 to 2 ns"),
    ("widened 0", "widened 1", "is not the SDC period widened 1 times"),
    ("high 2.000000000", "high 2.000300000", "is not the SDC period widened 0 times"),
], ids=["number", "word", "steps word", "search nan", "search inf", "steps unit", "reached twice", "bracket twice",
        "unlisted clock", "steps", "slack at reached", "slack below", "resolution", "above bracket", "below bracket",
        "high fails", "low meets", "high slack", "low above high", "widened", "high end"])
def test_garbled_search_fails(old, new, message):
    with pytest.raises(TimingReportError, match=re.escape(message)):
        figures(replaced(LOG, old, new))


@pytest.mark.parametrize("old, new", [
    ("slack 0.000016764", "slack 0.000000000"),
    ("below 0.688562012 slack -0.000005052", "below 0.688562012 slack -0.000000001"),
    ("below 0.688562012", "below 0.688562007"),
    ("slack -0.388702775", "slack -0.000000001"),
    ("slack 0.614014801", "slack 0.614114801"),
    ("high 2.000000000", "high 2.000100000"),
], ids=["meets at reached", "fails below", "resolution", "low fails", "high slack", "high end"])
def test_search_just_inside_its_limits_passes(old, new):
    assert figures(replaced(LOG, old, new))[0].reached == 0.688589478


def test_widened_search():
    violated = with_slack(path_report(LOG, TT, "max", "clk"), -0.0001)
    text = inserted(LOG, TT, violated)
    bracket = "period bracket clk high 4.000000000 slack 0.500000000 low 0.200000000 slack -0.388702775 widened 1"
    reached = "period reached clk 2.000100000 slack 0.000010000 below 2.000042017 slack -0.000001000 steps 16"
    text = replaced(replaced(text, TT_BRACKET, bracket), TT_REACHED, reached)
    row = figures(text)[0]
    assert (row.setup.slack, row.reached) == (-0.0001, 2.0001)
    assert row.resolution == pytest.approx(3.8 / 2 ** 16, abs=1e-8)
    with pytest.raises(TimingReportError, match="widened its bracket, and the SDC period meets"):
        figures(replaced(replaced(LOG, TT_BRACKET, bracket), TT_REACHED, reached))
    with pytest.raises(TimingReportError, match="a slack of 0.5 ns at the SDC period"):
        figures(replaced(text, "widened 1", "widened 0").replace("high 4.000000000", "high 2.000000000")
                .replace("below 2.000042017", "below 2.000072529"))


# missing or garbled output

def test_missing_corner_fails():
    without = LOG.replace(section(LOG, SS) + f"end of corner {SS}\n", "")
    assert f"corner {SS}" not in without
    with pytest.raises(TimingReportError, match=f"no report of corner {SS}"):
        figures(without)
    with pytest.raises(TimingReportError, match="ss_1p20V_27C"):
        figures(LOG, CORNERS + ["ss_1p20V_27C"])


def test_corner_not_asked_for_fails():
    with pytest.raises(TimingReportError, match=f"corner {SS} was not asked for"):
        figures(LOG, [TT])


def test_unannotated_net_fails():
    text = with_electrical((CASES / "unannotated_output.txt").read_text())
    with pytest.raises(TimingReportError, match=r"nets without parasitics, driven by u9/Y"):
        figures(text, [TT])


@pytest.mark.parametrize("old, new, message", [
    ("0.6140   slack (MET)", "0.61A0   slack (MET)", "'0.61A0' is not a number"),
    ("0.6140   slack (MET)", "0.6140   slack (MTE)", "unparsed slack line"),
    ("0.6140   slack (MET)", "0.6240   slack (MET)", "does not match the arrival and required"),
    ("0.6140   slack (MET)", "0.6140   slack (VIOLATED)", "is not VIOLATED"),
    ("0.6140   slack (MET)", "nan   slack (VIOLATED)", "'nan' is not a number"),
    ("-0.5021   data arrival time", "-0.5021   data arival time", "does not match"),
    ("-0.5021   data arrival time", "-0.5021   data arrival time (ns)", "unparsed time line"),
    ("Path Type: max", "Path Type: maximum", "unparsed path type"),
    ("Path Group: clk\n", "Path Group:\n", "unparsed path group"),
    ("Endpoint: gate_nand (rising clock gating-check end-point clocked by clk)", "Endpoint:", "unparsed path point"),
    ("Startpoint: gate_latch", "Startpoint gate_latch", "unparsed line"),
    ("clock clk period 2.0000", "clock clk period 2.O000", "'2.O000' is not a number"),
    ("clock clk period 2.0000", "clock clk period 0.0000", "period of 0"),
    ("clock clk period 2.0000\n", "", "lists no clock"),
    ("clock clk period 2.0000\n", "clock clk period 2.0000\nclock clk period 2.0000\n", "listed twice"),
    ("Found 0 unannotated drivers.", "Found 1 unannotated drivers.", "garbled annotation report"),
    ("Found 0 unannotated drivers.", "Found O unannotated drivers.", "unparsed line"),
    ("Found 0 unannotated drivers.\n", "", "no report of unannotated drivers"),
    ("Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers.\n gate_drv/Y",
     "nets without parasitics, driven by gate_drv/Y"),
    ("block sync2x8\n", "block sync2x8\nthe run went on\n", "unparsed line 'the run went on'"),
    ("block sync2x8\n", "block sync2x8\n[ERROR STA-0001] no such file\n", r"\[ERROR STA-0001\]"),
    ("block sync2x8\n", "", "names no block"),
    ("sdc block/sync2x8.sdc\n", "sdc block/sync2x8.sdc\nsdc block/other.sdc\n", "a second sdc line"),
    (f"end of corner {TT}\n", "", f"the report of corner {TT} is not closed"),
    ("commit: ", "comit: ", "no commit of the run"),
    ("date: ", "date: \ndate: ", "a second date line"),
], ids=["slack number", "slack word", "slack sum", "slack sign", "slack nan", "arrival line lost", "arrival line",
        "path type", "path group", "endpoint", "startpoint", "period number", "zero period", "no clock",
        "clock twice", "annotation count", "annotation number", "no annotation", "partial annotation",
        "stray line", "error line", "no block", "second sdc", "open corner", "no commit", "second date"])
def test_garbled_log_fails(old, new, message):
    with pytest.raises(TimingReportError, match=message):
        figures(replaced(LOG, old, new))


@pytest.mark.parametrize("slack, message", [("0.6143", "does not match"), ("-0.0001", "is not MET")])
def test_slack_just_past_its_limits_fails(slack, message):
    with pytest.raises(TimingReportError, match=message):
        figures(replaced(LOG, "0.6140   slack (MET)", f"{slack}   slack (MET)"))
    text = rebracketed(replaced(LOG, "0.6140   slack (MET)", "0.6141   slack (MET)"), 0.6141)
    assert figures(text)[0].setup.slack == 0.6141


def test_tool_warning_is_kept():
    text = replaced(LOG, "block sync2x8\n", "block sync2x8\n[WARNING STA-0441] set_input_delay on a clock port\n")
    _, corners = timing_log.read_log(text, CORNERS)
    assert corners[0].warnings[0] == "set_input_delay on a clock port"


def test_corners_of_other_runs_fail():
    rules = "rules /opt/orfs/flow/platforms/ihp-sg13g2/rcx_patterns.rules"
    text = LOG[:LOG.index(f"corner {SS}")] + replaced(LOG[LOG.index(f"corner {SS}"):], rules, "rules other.rules")
    with pytest.raises(TimingReportError, match="the corners differ in rules"):
        figures(text)
    twice = LOG + section(LOG, TT) + f"end of corner {TT}\n"
    with pytest.raises(TimingReportError, match=f"corner {TT} appears twice"):
        figures(twice)


def test_no_setup_path_fails():
    text = LOG
    for group in ("gated clock", "clk"):
        text = replaced(text, path_report(text, TT, "max", group), "No paths found.\n")
    with pytest.raises(TimingReportError, match=f"corner {TT} has no setup path captured by clock clk"):
        figures(text)
    text = LOG
    for group in ("gated clock", "clk"):
        text = replaced(text, path_report(text, SS, "min", group), "No paths found.\n")
    with pytest.raises(TimingReportError, match=f"corner {SS} has no hold path"):
        figures(text)


def test_path_without_slack_fails():
    report = path_report(LOG, TT, "max")
    cut = report[:report.index("-------", report.index("data required time"))]
    with pytest.raises(TimingReportError, match="a path report without a slack line"):
        figures(replaced(LOG, report, cut))


# electrical checks

def test_captured_electrical_checks():
    _, (tt, ss) = timing_log.read_log(LOG, CORNERS)
    assert tt.electrical == {"max slew": Limit("gate_drv/Y", 1.5, 0.1478, 1.3522),
                             "max capacitance": Limit("load_lo/X", 0.06, 0.0493, 0.0107)}
    assert ss.electrical == {"max slew": Limit("gate_drv/Y", 15.0, 4.758, 10.242),
                             "max capacitance": Limit("load_lo/X", 0.06, 0.0473, 0.0127)}


def test_log_without_electrical_checks_fails():
    with pytest.raises(TimingReportError, match=f"corner {TT} has no report of electrical checks"):
        figures(ROWMIX_LOG)
    with pytest.raises(TimingReportError, match=f"corner {SS} has no report of electrical checks"):
        figures(replaced(LOG, electrical_section(LOG, SS), ""))


CAP_CHECK = LOG[LOG.index("max capacitance\n"):LOG.index(TT_CAP) + len(TT_CAP) + 1]
FANOUT_CHECK = ("max fanout\n\nPin                                      Limit    Fanout     Slack\n" + "-" * 66 + "\n"
                + limit_row("load_lo/X", "10.0000", "8.0000", "2.0000") + "\n\n")


@pytest.mark.parametrize("old, new, message", [
    (CAP_CHECK, "", "no max capacitance check"),
    (TT_CAP + "\n", "", "the max capacitance check gives no pin"),
    (TT_SLEW + "\n", "", "garbled electrical check 'max capacitance'"),
    (TT_SLEW + "\n", TT_SLEW + "\n\nmax slew\n" + TT_SLEW + "\n", "garbled electrical check 'max slew'"),
    (CAP_HEADER, CAP_HEADER.replace("  Cap", " Slew"), "garbled electrical check header"),
    (TT_CAP, TT_CAP.replace(" (MET)", " MET"), "unparsed electrical check line"),
    (TT_CAP, TT_CAP.replace("0.0493", "0.O493"), "'0.O493' is not a number"),
    (TT_CAP, limit_row("load_lo/X", "0.0600", "nan", "nan", "VIOLATED"), "'nan' is not a number"),
    (TT_CAP, limit_row("load_lo/X", "0.0600", "0.0493", "0.0110"), "the max capacitance line does not add up"),
    (TT_CAP, limit_row("load_lo/X", "0.0600", "0.0601", "-0.0001", "VIOLATED"),
     "load_lo/X breaks its max capacitance (0.0601 against 0.06)"),
    (TT_CAP, limit_row("load_lo/X", "0.0600", "0.0600", "-0.0000", "VIOLATED"), "load_lo/X breaks its max capacitance"),
    (TT_CAP, limit_row("load_lo/X", "0.0600", "0.0601", "-0.0001"), "load_lo/X has a max capacitance slack of -0.0001"),
    (TT_SLEW, limit_row("gate_drv/Y", "1.5000", "1.5001", "-0.0001", "VIOLATED"), "gate_drv/Y breaks its max slew"),
    (ELECTRICAL_END, FANOUT_CHECK.replace(limit_row("load_lo/X", "10.0000", "8.0000", "2.0000"),
                                          limit_row("load_lo/X", "8.0000", "9.0000", "-1.0000", "VIOLATED"))
     + ELECTRICAL_END, "load_lo/X breaks its max fanout"),
    (ELECTRICAL_END, FANOUT_CHECK + FANOUT_CHECK + ELECTRICAL_END, "garbled electrical check 'max fanout'"),
    (TT_CAP + "\n", TT_CAP + "\n[ERROR STA-0001] no limit\n", "unparsed electrical check line"),
    (ELECTRICAL_END, "", 'unparsed electrical check line "Startpoint: gate_latch'),
    (ELECTRICAL_END, ELECTRICAL_END + electrical_section(), "a second report of electrical checks"),
], ids=["no cap check", "no cap row", "no slew row", "slew twice", "header", "row", "row number", "row nan",
        "sum", "violated", "violated at zero", "negative marked met", "slew violated", "fanout violated",
        "fanout twice", "error line", "end line lost", "second section"])
def test_garbled_electrical_checks_fail(old, new, message):
    with pytest.raises(TimingReportError, match=re.escape(message)):
        figures(replaced(LOG, old, new))


def test_electrical_checks_at_the_end_of_a_corner_must_be_closed():
    opened = electrical_section()[:-len(ELECTRICAL_END)]
    text = replaced(LOG, electrical_section(), "")
    text = replaced(text, f"end of corner {TT}\n", opened + f"end of corner {TT}\n")
    with pytest.raises(TimingReportError, match="the electrical checks are not closed"):
        figures(text)
    closed = replaced(text, opened, opened + ELECTRICAL_END)
    assert timing_log.read_log(closed, CORNERS)[1][0].electrical["max slew"].pin == "gate_drv/Y"


@pytest.mark.parametrize("row, slack", [
    (limit_row("load_lo/X", "0.0600", "0.0600", "0.0000"), 0.0),
    (limit_row("load_lo/X", "0.0600", "0.0493", "0.0108"), 0.0108),
    (limit_row("load_lo/X", "0.0600", "0.0493", "0.0106"), 0.0106),
], ids=["zero slack", "sum above", "sum below"])
def test_electrical_checks_just_inside_their_limits_pass(row, slack):
    _, corners = timing_log.read_log(replaced(LOG, TT_CAP, row), CORNERS)
    assert corners[0].electrical["max capacitance"].slack == slack


def test_fanout_check_is_read_and_left_out():
    _, corners = timing_log.read_log(replaced(LOG, ELECTRICAL_END, FANOUT_CHECK + ELECTRICAL_END), CORNERS)
    assert sorted(corners[0].electrical) == ["max capacitance", "max slew"]


@pytest.mark.parametrize("before", [True, False], ids=["ahead", "after"])
@pytest.mark.parametrize("slack", ["0.0050", "0.0500"], ids=["less", "more"])
def test_second_pin_of_a_check_fails(slack, before):
    other = limit_row("load_hi/X", "0.0600", f"{0.06 - float(slack):.4f}", slack)
    rows = [other, TT_CAP] if before else [TT_CAP, other]
    with pytest.raises(TimingReportError, match="unparsed electrical check line"):
        figures(replaced(LOG, TT_CAP, "\n".join(rows)))


# worst of several

@pytest.mark.parametrize("before", [True, False], ids=["ahead", "after"])
@pytest.mark.parametrize("kind, group, kept, kept_group", [
    ("max", "clk", 0.6140, "clk"), ("max", "gated clock", 0.6140, "clk"),
    ("min", "clk", 0.0612, "gated clock"), ("min", "gated clock", 0.0612, "gated clock")])
def test_least_slack_wins_in_either_order(kind, group, kept, kept_group, before):
    original = path_report(LOG, TT, kind, group)
    least, most = (0.1, 0.9) if kind == "max" else (0.02, 0.9)
    for slack in (least, most):
        text = inserted(LOG, TT, with_slack(original, slack), before)
        if kind == "max":
            text = rebracketed(text, min(slack, kept))
        row = figures(text)[0]
        picked = row.setup if kind == "max" else row.hold
        assert picked.slack == pytest.approx(min(slack, kept))
        assert (picked.end == "y9") == (slack < kept)
        assert picked.group == (group if slack < kept else kept_group)


@pytest.mark.parametrize("before", [True, False], ids=["ahead", "after"])
def test_each_clock_takes_its_own_paths(before):
    text = replaced(LOG, "clock clk period 2.0000\n", "clock clk period 2.0000\nclock slow period 4.0000\n")
    text = replaced(text, TT_REACHED, TT_REACHED
                    + "\nperiod bracket slow high 4.000000000 slack 0.050000000 low 0.400000000 slack -0.1 widened 0"
                    + "\nperiod reached slow 3.900000000 slack 0.000001000 below 3.899945068 slack -0.000001 steps 16")
    for kind, slack in (("max", 0.05), ("min", 1.5)):
        text = inserted(text, TT, with_slack(path_report(LOG, TT, kind, "clk"), slack, clock="slow"), before)
    clk, slow = figures(text)[:2]
    assert (clk.clock, clk.setup.slack, clk.hold.slack, clk.reached) == ("clk", 0.6140, 0.0612, 0.688589478)
    assert (slow.clock, slow.period, slow.setup.slack, slow.hold.slack) == ("slow", 4.0, 0.05, 1.5)
    assert slow.reached == 3.9 and slow.resolution == pytest.approx(3.6 / 2 ** 16, abs=1e-8)


def test_path_of_unlisted_clock_fails():
    text = inserted(LOG, TT, with_slack(path_report(LOG, TT, "max", "clk"), 0.3, clock="other"))
    with pytest.raises(TimingReportError, match="unlisted clock other"):
        figures(text)
