import math
import re

import pytest

from block_timing_edits import (CORNERS, LOG, SS, TT, replaced, section, synchroniser_line, synchroniser_section,
                                with_path, with_synchronisers, write_block_log, write_table)
from brickslice.block import metastability, timing, timing_log
from brickslice.block.timing_log import TimingReportError
from brickslice.study import mtbf

SYNC_LOG = with_synchronisers()
YEAR = 365.25 * 24 * 3600
BIT_0 = "bit 0 (slices/s0_b0_dff to slices/s1_b0_dff)"


def mtbf_figures(text, table_path, bits=8):
    _, corners = timing_log.read_log(text, CORNERS, "timing.log")
    return metastability.figures(corners, metastability.read_table(table_path), table_path, bits, "timing.log")


def run(folder, text=SYNC_LOG, table_path=None, bits="8"):
    log, report = folder / "timing.log", folder / "block_timing.md"
    log.write_text(text)
    table_path = write_table(folder) if table_path is None else table_path
    status = timing.main([str(log), str(report), "--corners", *CORNERS, "--table", str(table_path), "--bits", bits,
                          "--block-log", str(write_block_log(folder))])
    return status, report


# settling time and MTBF by hand

def test_zero_slack_settles_for_the_clock_to_q(tmp_path):
    # e^(0.15 / 0.05) / (0.2 ns x 125 MHz x 500 MHz) = 20.086 / 1.25e7 Hz = 1.607 us
    text = with_path(SYNC_LOG, TT, 0, clock_arrival="0.100000", q_arrival="0.250000", clock_to_q="0.150000",
                     slack="0.000000")
    figure = mtbf_figures(text, write_table(tmp_path))[0].paths[0]
    seconds = math.exp(0.15 / 0.05) / (0.2e-9 * 125e6 * 500e6)
    assert seconds == pytest.approx(1.6068e-6, rel=1e-4)
    assert (figure.path.bit, figure.period, figure.settling) == (0, 2.0, 0.15)
    assert figure.log10_years == pytest.approx(math.log10(seconds / YEAR), abs=1e-9)


def test_slack_adds_to_the_clock_to_q(tmp_path):
    zero = with_path(SYNC_LOG, SS, 3, clock_arrival="10.000000", q_arrival="25.000000", clock_to_q="15.000000",
                     slack="0.000000")
    late = with_path(zero, SS, 3, slack="60.000000")
    at_zero, at_late = (mtbf_figures(text, write_table(tmp_path))[1].paths[3] for text in (zero, late))
    assert (at_zero.period, at_zero.settling, at_late.settling) == (80.0, 15.0, 75.0)
    rate = 1 / 80e-9
    assert at_zero.log10_years == pytest.approx(
        math.log10(math.exp(15 / 750) / (400e-9 * 0.25 * rate * rate) / YEAR), abs=1e-9)
    assert at_late.log10_years - at_zero.log10_years == pytest.approx(60 / 750 / math.log(10), abs=1e-12)


@pytest.mark.parametrize("slack", ["-0.000100", "-0.0001"])
def test_negative_slack_fails_naming_the_path(tmp_path, slack):
    text = with_path(SYNC_LOG, TT, 0, slack=slack)
    with pytest.raises(TimingReportError, match=re.escape(f"corner {TT} {BIT_0}: a setup slack of -0.0001 ns")):
        mtbf_figures(text, write_table(tmp_path))
    status, report = run(tmp_path, text)
    assert status == 1 and not report.exists()
    assert mtbf_figures(with_path(SYNC_LOG, TT, 0, slack="0.000000"), write_table(tmp_path))


def test_corner_missing_from_the_table_fails(tmp_path):
    table_path = write_table(tmp_path, [TT])
    with pytest.raises(TimingReportError, match=f"no row of bs_dff_x1 at {SS}"):
        mtbf_figures(SYNC_LOG, table_path)
    status, report = run(tmp_path, table_path=table_path)
    assert status == 1 and not report.exists()


def test_missing_or_garbled_table_fails(tmp_path):
    missing = tmp_path / "none.csv"
    with pytest.raises(TimingReportError, match="none.csv: metastability table not found"):
        metastability.read_table(missing)
    status, report = run(tmp_path, table_path=missing)
    assert status == 1 and not report.exists()
    garbled = write_table(tmp_path)
    garbled.write_text(garbled.read_text().replace("0.05,", "0.O5,"))
    with pytest.raises(TimingReportError, match="'0.O5' is not a number"):
        metastability.read_table(garbled)


# unequal paths in either order

def test_block_figure_is_the_same_in_either_order(tmp_path):
    table_path = write_table(tmp_path)
    step = {"clock_arrival": "0.100000", "q_arrival": "0.300000", "clock_to_q": "0.200000"}
    uneven = with_path(with_path(SYNC_LOG, TT, 0, slack="0.900000", **step), TT, 1, slack="0.100000", **step)
    swapped = with_path(with_path(SYNC_LOG, TT, 0, slack="0.100000", **step), TT, 1, slack="0.900000", **step)
    first, second = synchroniser_line(uneven, TT, 0), synchroniser_line(uneven, TT, 1)
    lines_swapped = replaced(uneven, first + "\n" + second, second + "\n" + first)

    blocks = []
    for text in (uneven, swapped, lines_swapped):
        corner = mtbf_figures(text, table_path)[0]
        logs = [figure.log10_years for figure in corner.paths]
        assert logs[0] != logs[1]
        assert corner.log10_years == pytest.approx(-math.log10(sum(10 ** -value for value in logs)), abs=1e-9)
        assert corner.log10_years < min(logs)
        blocks.append(corner.log10_years)
    assert blocks[0] == pytest.approx(blocks[1], abs=1e-9) and blocks[0] == pytest.approx(blocks[2], abs=1e-12)


# garbled or incomplete sections

@pytest.mark.parametrize("fields, message", [
    ({"slack": "0.1O0000"}, "'0.1O0000' is not a number"),
    ({"slack": "nan"}, "'nan' is not a number"),
    ({"q": "high"}, "unparsed synchroniser path line"),
    ({"bit": "x"}, "unparsed synchroniser path line"),
    ({"clock_to_q": "0.000000", "q_arrival": "0.100000", "clock_arrival": "0.100000"}, "bit 0 has a clock-to-Q of 0"),
    ({"clock_to_q": "0.100000"}, "bit 0 has a clock-to-Q of 0.1 ns"),
    ({"clock": "other"}, f"{BIT_0}: unlisted clock other"),
    ({"cell": "bs_latch_x1"}, f"no row of bs_latch_x1 at {TT}"),
], ids=["number", "nan", "edge", "bit", "zero clock-to-Q", "arc off the path", "clock", "cell"])
def test_garbled_path_line_fails(tmp_path, fields, message):
    with pytest.raises(TimingReportError, match=re.escape(message)):
        mtbf_figures(with_path(SYNC_LOG, TT, 0, **fields), write_table(tmp_path))


def test_clock_to_q_just_inside_its_rounding_passes(tmp_path):
    line = synchroniser_line(SYNC_LOG, TT, 0)
    clock_arrival, q_arrival = (float(re.search(rf" {name} (\S+)", line).group(1))
                                for name in ("clock_arrival", "q_arrival"))
    for step, passes in ((4e-6, True), (-4e-6, True), (6e-6, False), (-6e-6, False)):
        text = with_path(SYNC_LOG, TT, 0, clock_to_q=f"{q_arrival - clock_arrival + step:.6f}")
        if passes:
            assert mtbf_figures(text, write_table(tmp_path))
        else:
            with pytest.raises(TimingReportError, match="bit 0 has a clock-to-Q"):
                mtbf_figures(text, write_table(tmp_path))


@pytest.mark.parametrize("edit, message", [
    (lambda text: replaced(text, synchroniser_section(SS), ""), f"corner {SS} has no synchroniser paths"),
    (lambda text: replaced(text, synchroniser_line(text, TT, 5) + "\n", ""), f"corner {TT} has no synchroniser path "
                                                                            "of bit 5"),
    (lambda text: replaced(text, synchroniser_line(text, TT, 7), synchroniser_line(text, TT, 7) + "\n"
                           + synchroniser_line(text, TT, 7).replace("bit 7 ", "bit 8 ")),
     f"corner {TT} has a synchroniser path of bit 8, beyond its 8 bits"),
    (lambda text: replaced(text, synchroniser_line(text, TT, 2), synchroniser_line(text, TT, 2) + "\n"
                           + synchroniser_line(text, TT, 2)), "a second synchroniser path of bit 2"),
    (lambda text: replaced(text, "end of synchroniser paths\n", ""), "the synchroniser paths are not closed"),
    (lambda text: replaced(text, synchroniser_section(TT), synchroniser_section(TT) * 2),
     "a second report of synchroniser paths"),
    (lambda text: replaced(text, synchroniser_line(text, TT, 4), "synchroniser bit 4 stopped"),
     "unparsed synchroniser path line 'synchroniser bit 4 stopped'"),
], ids=["no section", "missing bit", "extra bit", "bit twice", "not closed", "second section", "cut line"])
def test_incomplete_section_fails(tmp_path, edit, message):
    with pytest.raises(TimingReportError, match=re.escape(message)):
        mtbf_figures(edit(SYNC_LOG), write_table(tmp_path))


def test_block_of_fewer_bits_than_the_log_fails(tmp_path):
    with pytest.raises(TimingReportError, match="bit 7, beyond its 7 bits"):
        mtbf_figures(SYNC_LOG, write_table(tmp_path), bits=7)
    with pytest.raises(TimingReportError, match="a block of 0 synchroniser bits"):
        mtbf_figures(SYNC_LOG, write_table(tmp_path), bits=0)


def test_log_without_sections_writes_no_report(tmp_path):
    status, report = run(tmp_path, LOG)
    assert status == 1 and not report.exists()
    assert "synchroniser paths" not in section(LOG, TT)


# report

def test_report_gives_each_path_and_the_block(tmp_path):
    text = with_path(SYNC_LOG, TT, 0, clock_arrival="0.100000", q_arrival="0.250000", clock_to_q="0.150000",
                     slack="0.000000")
    status, report = run(tmp_path, text)
    assert status == 0
    lines = report.read_text().splitlines()
    start = lines.index("## Metastability")
    assert start < lines.index("## Warnings")
    assert any(mtbf.HELD_CLOCK in line for line in lines[start:lines.index("## Warnings")])
    hand = math.log10(math.exp(3) / (0.2e-9 * 125e6 * 500e6) / YEAR)
    assert (f"| `{TT}` | 0 | `slices/s0_b0_dff` | `slices/s1_b0_dff` | fall | 0.0000 | 0.1500 | 0.1500 "
            f"| {hand:.2f} |") in lines or (f"| `{TT}` | 0 | `slices/s0_b0_dff` | `slices/s1_b0_dff` | rise | 0.0000 "
                                            f"| 0.1500 | 0.1500 | {hand:.2f} |") in lines
    corners = [line for line in lines[start:] if line.startswith("| `") and "| `bs_dff_x1` |" in line]
    assert [line.split(" | ")[0] for line in corners] == [f"| `{TT}`", f"| `{SS}`"]
    assert corners[0].startswith(f"| `{TT}` | `bs_dff_x1` | 0.05 | 0.2 | 0.05 | 0.2 | 500 | 125 |")
    assert corners[1].startswith(f"| `{SS}` | `bs_dff_x1` | 750 | 400 | 750 | 400 | 12.5 | 3.125 |")
    rows = [line for line in lines[start:] if line.startswith(f"| `{SS}` | ") and "slices/s0_b" in line]
    assert len(rows) == 8
