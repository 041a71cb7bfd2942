import re

import pytest

from block_timing_edits import (CORNERS, ELECTRICAL_END, LOG, ROWMIX_LOG, SS, TT, electrical_section,
                                figures, replaced)
from brickslice.block import timing_log
from brickslice.block.timing_log import Limit, TimingReportError

TT_SLEW = "gate_drv/Y                              1.5000    0.1478    1.3522 (MET)"
TT_CAP = "load_lo/X                               0.0600    0.0493    0.0107 (MET)"
CAP_HEADER = "Pin                                      Limit       Cap     Slack"


def limit_row(pin, limit, value, slack, state="MET"):
    return f"{pin:<36}{limit:>10}{value:>10}{slack:>10} ({state})"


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
