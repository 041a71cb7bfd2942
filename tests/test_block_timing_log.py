import re

import pytest

from block_timing_edits import (CASES, CORNERS, LOG, ROWMIX_LOG, SS, TT, corner_paths, figures, inserted,
                                path_report, rebracketed, replaced, section, with_electrical, with_slack)
from brickslice.block import timing_log
from brickslice.block.timing_log import TimingReportError

BORROW_PULSE = "clk' nominal pulse width                1.0000"
BORROW_MAX = "max time borrow                         0.8969"
BORROW_ACTUAL = "actual time borrow                      0.0000"


# captured run

def test_captured_log_warnings_and_run():
    run, corners = timing_log.read_log(LOG, CORNERS)
    assert run["command"] == "make timing" and "UTC" in run["date"] and run["commit"]
    assert [corner.warnings for corner in corners] == [[], []]
    assert corners[0].settings["block"] == "sync2x8"


def test_listed_warnings_are_kept():
    _, corners = timing_log.read_log(with_electrical(ROWMIX_LOG), CORNERS)
    assert corners[1].warnings == ["There is 1 unclocked register/latch pin (u7/G)",
                                   "There are 2 unconstrained endpoints (y2, u7/D)"]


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
