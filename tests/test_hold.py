import pytest

from brickslice import ROOT
from brickslice.checks import hold
from brickslice.checks.hold import HoldError
from brickslice.sim import spice

CASE = ROOT / "tests" / "cases" / "latch" / "extracted.cir"
SCHEMATIC = ROOT / "cells" / "bs_latch_x1" / "bs_latch_x1.cdl"
CORNER = spice.Corner("ss_0p60V_m40C", "ss", 0.6, -40.0)


# limit

def test_limit_from_locked_file():
    assert hold.limit() == 10


def test_limit_without_hold_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "tau_agreement"\nfigure = "tau_agreement.pct"\nmax = 5\n')
    with pytest.raises(HoldError, match="no latch_hold row"):
        hold.limit(path)


# simulable netlist

@pytest.fixture
def order():
    return hold.ports(SCHEMATIC.read_text(), SCHEMATIC)


def test_schematic_order(order):
    assert order == ["D", "G", "Q", "VDD", "VSS"]


def test_simulable(order):
    text = hold.simulable(CASE.read_text(), order)
    lines = text.splitlines()
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
    assert ".SUBCKT bs_latch_x1 D G Q VDD VSS" in lines
    assert devices["X$1"] == ["X$1", "VSS", "D", "n_3", "VSS", "sg13_lv_nmos", "l=0.13u", "w=0.64u",
                              "as=0.2176p", "ad=0.1696p", "ps=1.96u", "pd=1.17u", "rfmode=0"]
    assert devices["X$2"][:6] == ["X$2", "n_3", "G", "n_5", "VSS", "sg13_lv_nmos"]
    assert devices["X$8"][:6] == ["X$8", "VDD", "D", "n_3", "VDD", "sg13_lv_pmos"]
    assert devices["X$8"][-3:] == ["ps=2.36u", "pd=1.37u", "rfmode=0"]
    assert not [line for line in lines if line.startswith(("M", "+"))]
    assert "\\" not in text


@pytest.mark.parametrize("old, new, named", [
    ("VSS Q D G VDD", "VSS Q D G VDD EN", "has ports"),
    ("VSS Q D G VDD", "VSS Q D VDD", "has ports"),
    (".SUBCKT bs_latch_x1 VSS Q D G VDD\n", "", "no .subckt"),
], ids=["extra-port", "missing-port", "no-subckt"])
def test_simulable_rejects(order, old, new, named):
    with pytest.raises(HoldError, match=named):
        hold.simulable(CASE.read_text().replace(old, new, 1), order)


# drift, with ngspice replaced by a canned run

@pytest.fixture
def ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "kit", lambda: tmp_path / "kit")

    def answer(stdout, returncode=0):
        def execute(command, folder, label):
            (folder / "ngspice.out").write_text(stdout)
            return returncode, stdout
        monkeypatch.setattr(spice, "execute", execute)
    return answer


def test_drift_reads_figure(tmp_path, ngspice):
    ngspice("Circuit: bs_latch_x1\nq_drift_pct = 0.25\n")
    assert hold.drift(".SUBCKT bs_latch_x1 D G Q VDD VSS\n.ENDS\n", CORNER, tmp_path / "run") == 0.25
    deck = (tmp_path / "run" / "deck.sp").read_text()
    assert deck.startswith("* bs_latch_x1 hold state")
    assert ".SUBCKT bs_latch_x1 D G Q VDD VSS" in deck and "echo q_drift_pct" in deck


@pytest.mark.parametrize("stdout, count", [
    ("Circuit: bs_latch_x1\n", 0),
    ("q_drift_pct = 0.25\nq_drift_pct = 0.5\n", 2),
], ids=["none", "twice"])
def test_drift_needs_one_value(tmp_path, ngspice, stdout, count):
    ngspice(stdout)
    with pytest.raises(HoldError, match=f"printed {count} values"):
        hold.drift("", CORNER, tmp_path / "run")


def test_drift_failed_run(tmp_path, ngspice):
    ngspice("q_drift_pct = 0.25\n", returncode=1)
    with pytest.raises(HoldError, match="ngspice failed"):
        hold.drift("", CORNER, tmp_path / "run")


def test_ports_wrapped_onto_continuation_lines():
    text = ".SUBCKT bs_latch_x1 VSS Q\n+ D G VDD\nM$1 Q D VSS \\$1 sg13_lv_nmos L=0.13u W=0.64u\n.ENDS bs_latch_x1\n"
    assert hold.ports(text, "wrapped") == ["VSS", "Q", "D", "G", "VDD"]
    out = hold.simulable(text, ["D", "G", "Q", "VDD", "VSS"])
    assert ".SUBCKT bs_latch_x1 D G Q VDD VSS\n" in out and "+ D G VDD" not in out
