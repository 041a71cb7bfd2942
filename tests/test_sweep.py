import json
import math
import shutil

import pytest

from brickslice import ROOT
from brickslice.checks import sizing as sizing_check
from brickslice.study import sizing, sweep
from brickslice.study.sweep import Point, SweepError

CDL = ROOT / "cells" / "bs_dff_x1" / "bs_dff_x1.cdl"


def record(drive, load, mpdp, pdp, area=1.5, corner=sweep.SWEEP_CORNER):
    return {"drive": drive, "load": load, "corner": corner, "tau_ns": mpdp / pdp, "pdp_fj": pdp,
            "mpdp_fj_ns": mpdp, "power_uw": 0.1, "area_um2": area, "clock_to_q_rise_ns": 3.0,
            "clock_to_q_fall_ns": 2.5, "cpu_s": 80.0}


# the choice

@pytest.mark.parametrize("first, second", [(10.0, 12.0), (12.0, 10.0)], ids=["first less", "second less"])
def test_least_mpdp(first, second):
    records = [record(1.0, 1.0, first, 0.4), record(1.2, 0.5, second, 0.4)]
    chosen = sweep.least(records, "mpdp_fj_ns")
    assert chosen["mpdp_fj_ns"] == 10.0


@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)], ids=["first less", "second less"])
def test_least_pdp(first, second):
    records = [record(1.0, 1.0, 10.0, first), record(1.2, 0.5, 10.0, second)]
    assert sweep.least(records, "pdp_fj")["pdp_fj"] == 0.3


@pytest.mark.parametrize("areas, expected", [((1.6, 1.5), 1.2), ((1.5, 1.6), 1.0)], ids=["second smaller", "first smaller"])
def test_tie_goes_to_smaller_area(areas, expected):
    records = [record(1.0, 1.0, 10.0, 0.4, areas[0]), record(1.2, 0.5, 10.0, 0.4, areas[1])]
    assert sweep.least(records, "mpdp_fj_ns")["drive"] == expected


def test_tie_of_area_goes_to_the_earlier_point():
    records = [record(1.2, 0.5, 10.0, 0.4), record(1.0, 1.0, 10.0, 0.4)]
    assert sweep.least(records, "mpdp_fj_ns")["drive"] == 1.0


def test_failed_point_stops_the_choice():
    records = [record(1.0, 1.0, 10.0, 0.4), {"drive": 1.4, "load": 0.25, "corner": sweep.SWEEP_CORNER,
                                             "error": "the settled points span 1.5 decades, fewer than 2"}]
    with pytest.raises(SweepError, match="drive 1.4 and load 0.25 failed"):
        sweep.least(records, "mpdp_fj_ns")


def test_no_points():
    with pytest.raises(SweepError):
        sweep.least([], "pdp_fj")


def test_overhead():
    chosen, other = record(1.2, 0.5, 10.0, 0.4, 1.65), record(1.0, 1.0, 12.0, 0.3, 1.5)
    chosen.update(power_uw=0.11, clock_to_q_rise_ns=3.3)
    values = sweep.overhead(chosen, other)
    assert values["delay"] == pytest.approx(10.0)
    assert values["power"] == pytest.approx(10.0)
    assert values["area"] == pytest.approx(10.0)


# records

def test_record_round_trip(tmp_path):
    path = tmp_path / "point.json"
    path.write_text(json.dumps(record(1.0, 1.0, 10.0, 0.4)))
    assert sweep.read_record(path)["mpdp_fj_ns"] == 10.0


@pytest.mark.parametrize("text", [None, "{", "[1, 2]", json.dumps({"drive": 1.0}),
                                  json.dumps(dict(record(1.0, 1.0, 10.0, 0.4), tau_ns="6 ns"))],
                         ids=["missing", "garbled", "not a table", "no figures", "text figure"])
def test_bad_record(tmp_path, text):
    path = tmp_path / "point.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SweepError):
        sweep.read_record(path)


def test_record_of_a_failed_point(tmp_path):
    path = tmp_path / "point.json"
    path.write_text(json.dumps({"drive": 1.0, "load": 1.0, "corner": "x", "error": "no floor"}))
    assert sweep.read_record(path)["error"] == "no floor"


# netlists

def test_widths_scale_by_axis():
    sized = sweep.widths(Point(1.5, 0.5))
    assert sized["MNF"] == pytest.approx(0.96) and sized["MPB2"] == pytest.approx(1.26)
    assert sized["MNT"] == pytest.approx(0.32) and sized["MPSF"] == pytest.approx(0.42)
    assert "MPO" not in sized
    # each clocked feedback stack moves as a pair
    assert sized["MNB1"] == sized["MNB2"] and sized["MPB1"] == sized["MPB2"]


def test_widths_snap_and_stop_at_the_minimum():
    sized = sweep.widths(Point(1.23, 0.1))
    assert all(round(width / sweep.GRID) * sweep.GRID == pytest.approx(width) for width in sized.values())
    assert min(sized.values()) == pytest.approx(sweep.MIN_WIDTH)


def test_point_netlist_missing_device(tmp_path):
    cdl = tmp_path / "bs_dff_x1.cdl"
    cdl.write_text("\n".join(line for line in CDL.read_text().splitlines() if not line.startswith("MPS ")))
    with pytest.raises(SweepError, match="MPS"):
        sweep.point_netlist(Point(1.0, 1.0), tmp_path / "out", [], cdl)


def test_wiring(tmp_path):
    path = tmp_path / "dff.spice"
    path.write_text(".subckt bs_dff_x1 CLK D Q VDD VSS\nX0 mf mx VSS VSS sg13_lv_nmos w=0.64u l=0.13u\n"
                    "Cw0 mx VDD 1e-15\nCw1 mx mf 2e-16\nCw2 cn VSS 5e-16\n.ends\n")
    lines, totals = sweep.wiring(path)
    assert len(lines) == 2
    assert totals["mx"] == pytest.approx(1.2e-15) and totals["mf"] == pytest.approx(2e-16)


@pytest.mark.parametrize("caps", ["Cw0 cn VSS 5e-16", "Cw0 mx VSS big"], ids=["none on the master", "garbled"])
def test_wiring_bad(tmp_path, caps):
    path = tmp_path / "dff.spice"
    path.write_text(f".subckt bs_dff_x1 CLK D Q VDD VSS\nX0 mf mx VSS VSS sg13_lv_nmos w=0.64u l=0.13u\n{caps}\n.ends\n")
    with pytest.raises(SweepError):
        sweep.wiring(path)


def test_point_netlist(tmp_path):
    path, sized = sweep.point_netlist(Point(1.2, 0.75), tmp_path, ["Cwire0 mx VDD 1e-15"])
    text = path.read_text()
    assert "XMNF MF MX VSS VSS sg13_lv_nmos" in text
    assert f"w={sized['MNF']:g}u" in text
    assert "Cwire0 mx VDD 1e-15\n.ends bs_dff_x1" in text


# report

def test_report_names_both_points_and_the_run():
    main = [record(1.0, 1.0, 12.0, 0.3, 1.5), record(1.2, 0.5, 10.0, 0.4, 1.6)]
    text, best_mpdp, best_pdp = sizing.report({sweep.SWEEP_CORNER: main}, {"mx": 1.6e-15, "mf": 1.3e-15},
                                              {"command": "make sizing", "date": "today", "commit": "abc"})
    assert text.splitlines()[0].startswith("Generated by")
    assert best_mpdp["drive"] == 1.2 and best_pdp["drive"] == 1.0
    assert "| least MPDP | 1.2 | 0.5 |" in text and "| least PDP | 1 | 1 |" in text
    assert "| `make sizing` | today | `abc` |" in text
    assert not math.isnan(sweep.overhead(best_mpdp, best_pdp)["area"])


# the chosen point written into the cell

def test_apply_writes_a_consistent_cell(tmp_path):
    folder = tmp_path / "bs_dff_x1"
    shutil.copytree(sizing.FOLDER, folder)
    chosen = dict(record(1.4, 0.5, 10.0, 0.4), widths=sweep.widths(Point(1.4, 0.5)))
    sizing.apply(chosen, {"commit": "abc"}, folder, tmp_path / "fault.patch")
    assert sizing_check.check(folder) == []
    widths = sizing_check.read_sizing(folder / "sizing.toml")
    assert widths["MNF"] == pytest.approx(0.895) and widths["MNT"] == pytest.approx(0.32)
    assert (folder / "sizing.toml").read_text().startswith("# Generated by")
    patch = (tmp_path / "fault.patch").read_text()
    assert patch.startswith("Deliberate test bug") and "-w = 0.895\n+w = 0.925\n" in patch


@pytest.mark.parametrize("drawn", [0.64, 0.895, 1.02])
def test_fault_patch_widens_by_at_least_two_percent(drawn):
    recipe = (ROOT / "tests" / "cases" / "sizing" / "bs_dff_x1" / "layout.toml").read_text()
    recipe = recipe.replace('name = "MNF"\nmodel = "sg13_lv_nmos"\nw = 0.64', f'name = "MNF"\nmodel = "sg13_lv_nmos"\nw = {drawn:g}')
    patch = sizing.fault_patch({"MNF": drawn, "MNB2": 0.64, "MNS": 0.64}, recipe)
    wide = float(patch.split("\n+w = ")[1].split()[0])
    assert wide >= drawn * 1.02 and round(wide / 0.005) * 0.005 == pytest.approx(wide)


def test_apply_without_the_device(tmp_path):
    folder = tmp_path / "bs_dff_x1"
    shutil.copytree(sizing.FOLDER, folder)
    chosen = dict(record(1.4, 0.5, 10.0, 0.4), widths={"MNX": 0.7})
    with pytest.raises(SweepError, match="MNX"):
        sizing.apply(chosen, {"commit": "abc"}, folder, tmp_path / "fault.patch")


@pytest.mark.parametrize("drive, load, expected", [
    (0.9, 0.75, {(0.8, 0.75), (1.0, 0.75), (0.9, 0.625), (0.9, 0.875)}),
    (1.1, 0.5, {(1.0, 0.5), (1.1, 0.625)}),
], ids=["inside", "corner of the grid"])
def test_neighbours(drive, load, expected):
    points = sizing.neighbours({"drive": drive, "load": load})
    assert {(point.drive, point.load) for point in points} == expected


@pytest.mark.parametrize("neighbour_mpdp, holds", [(10.5, True), (9.5, False)], ids=["chosen least", "neighbour less"])
def test_recheck(monkeypatch, tmp_path, neighbour_mpdp, holds):
    monkeypatch.setattr(sweep, "wiring", lambda: ([], {}))

    def job(point, corner, wires, folder, refused=None):
        chosen = (point.drive, point.load) == (0.9, 0.75)
        return record(point.drive, point.load, 10.0 if chosen else neighbour_mpdp, 0.4)
    monkeypatch.setattr(sizing, "job", job)
    monkeypatch.setattr(sweep, "drawable", lambda point, folder: None)
    chosen = record(0.9, 0.75, 10.0, 0.4)
    if holds:
        found, cpu = sizing.recheck(chosen, tmp_path, progress=lambda line: None)
        assert len(found) == 5 and cpu == pytest.approx(400.0)
    else:
        with pytest.raises(SweepError, match="lower MPDP"):
            sizing.recheck(chosen, tmp_path, progress=lambda line: None)


# drawing

def test_drawable_point(tmp_path):
    assert sweep.drawable(Point(1.0, 1.0), tmp_path) is None


def test_undrawable_point(tmp_path):
    reason = sweep.drawable(Point(1.6, 1.0), tmp_path)
    assert reason and "gate contact" in reason


def test_undrawable_points_are_not_chosen():
    records = [record(1.0, 1.0, 12.0, 0.4), {"drive": 1.1, "load": 0.5, "corner": sweep.SWEEP_CORNER,
                                             "undrawable": "no contact fits"}]
    assert sweep.least(records, "mpdp_fj_ns")["drive"] == 1.0
    with pytest.raises(SweepError, match="no drawable"):
        sweep.least(records[1:], "mpdp_fj_ns")
    assert "not drawn: no contact fits" in sizing.row(records[1])


def test_failed_point_row():
    failed = {"drive": 1.0, "load": 0.625, "corner": "tt_1p20V_m40C", "error": "stopped twice"}
    assert "failed: stopped twice" in sizing.row(failed)


def test_fault_patch_needs_the_drawn_width():
    recipe = (ROOT / "tests" / "cases" / "sizing" / "bs_dff_x1" / "layout.toml").read_text()
    with pytest.raises(SweepError, match="MNF entry"):
        sizing.fault_patch({"MNF": 0.705, "MNB2": 0.705, "MNS": 0.32}, recipe)


def test_fault_patch_matches_the_committed_one():
    recipe = (sizing.FOLDER / "layout.toml").read_text()
    widths = sizing_check.read_sizing(sizing.FOLDER / "sizing.toml")
    assert sizing.fault_patch(widths, recipe) == sizing.PATCH.read_text()
