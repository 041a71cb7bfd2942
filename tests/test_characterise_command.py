import subprocess
import sys

from brickslice import ROOT
from brickslice.characterise import command
from brickslice.characterise.testbench import load_cell
from brickslice.sim import spice

from conftest import extracted


def run(*arguments):
    done = subprocess.run([sys.executable, "-m", "brickslice.characterise", *arguments], cwd=ROOT,
                          capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def test_named_cell_gets_a_library_of_its_own(tmp_path):
    extracted("bs_tap")
    code, output, error = run("--cell", "bs_tap", "--corner", "tt_1p20V_27C", "--out", str(tmp_path))
    assert code == 0, error
    assert not (tmp_path / "brickslice_tt_1p20V_27C.lib").exists()
    text = (tmp_path / "cells" / "bs_tap_tt_1p20V_27C.lib").read_text()
    assert "library (bs_tap_tt_1p20V_27C) {" in text
    assert "corner tt_1p20V_27C done (1 of 1): 1 cells, 0 transients" in output


def test_unknown_cell_fails_with_its_name(tmp_path):
    code, _, error = run("--cell", "bs_nothing_x1", "--corner", "tt_1p20V_27C", "--out", str(tmp_path))
    assert code == 1
    assert "bs_nothing_x1" in error
    assert "Traceback" not in error
    assert not list(tmp_path.rglob("*.lib"))


# progress

def fake_run(job):
    """A job that costs one transient and, at the second corner, two CPU-seconds."""
    return job, None, 1, 2.0 if job.corner.name == "tt_1p20V_27C" else 0.5


def test_each_corner_reports_once_when_its_last_job_ends(monkeypatch):
    corners = [corner for corner in spice.load_corners() if corner.name in ("tt_1p20V_m40C", "tt_1p20V_27C")]
    cell = load_cell("bs_inv_x1", extracted("bs_inv_x1").parent)
    monkeypatch.setattr(command, "timed_job", fake_run)
    monkeypatch.setattr(command.arcs, "slowest", lambda tables, label: None)
    lines = []
    command.characterise([cell], corners, progress=lines.append)
    jobs = len([job for job in command.jobs_for([cell], corners[:1])])
    assert len(lines) == 2
    assert {line.split()[2] for line in lines} == {"tt_1p20V_m40C", "tt_1p20V_27C"}
    assert "(1 of 2)" in lines[0] and "(2 of 2)" in lines[1]
    by_corner = {line.split()[2]: line for line in lines}
    assert f"1 cells, {jobs} transients, {jobs * 2.0:.1f} CPU-s" in by_corner["tt_1p20V_27C"]
    assert f"1 cells, {jobs} transients, {jobs * 0.5:.1f} CPU-s" in by_corner["tt_1p20V_m40C"]


def test_corner_without_jobs_reports_at_once(monkeypatch):
    corners = spice.load_corners()[:2]
    cell = load_cell("bs_tap", extracted("bs_tap").parent)
    lines = []
    command.characterise([cell], corners, progress=lines.append)
    assert [line.split()[2] for line in lines] == [corner.name for corner in corners]
    assert all("0 transients, 0.0 CPU-s" in line for line in lines)


def test_corners_follow_one_another_with_their_bisections_first():
    corners = spice.load_corners()[:2]
    cells = [load_cell(name, extracted(name).parent) for name in ("bs_inv_x1", "bs_latch_x1")]
    jobs = command.jobs_for(cells, corners)
    order = [job.corner.name for job in jobs]
    assert order == sorted(order, key=[corner.name for corner in corners].index)
    for corner in corners:
        kinds_of = [job.kind for job in jobs if job.corner.name == corner.name]
        assert kinds_of[:2] == ["constraint", "constraint"]
        assert "constraint" not in kinds_of[2:]
