import re

import pytest

from block_timing_edits import (LOG, ROWMIX_LOG, TT, TT_BRACKET, TT_REACHED, figures, inserted, path_report,
                                replaced, with_electrical, with_slack)
from brickslice.block.timing_log import TimingReportError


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
