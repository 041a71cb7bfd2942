import pytest

from brickslice import ROOT
from brickslice.study import kit_netlist
from brickslice.study.kit_netlist import KitNetlistError

CASES = ROOT / "tests" / "cases" / "kit_netlist"
CDL = CASES / "cells.cdl"
MODELS = CASES / "models.lib"


def variant(tmp_path, old, new, name="cells.cdl"):
    text = CDL.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def write(tmp_path, cells, cdl=CDL, models=MODELS):
    return kit_netlist.write(cells, tmp_path / "kit", cdl, models)


# conversion

def test_inverter_lines(tmp_path):
    [path] = write(tmp_path, ["tiny_inv"])
    assert path == tmp_path / "kit" / "tiny_inv.spice"
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* tiny_inv for ngspice, written by brickslice.study.kit_netlist from ")
    assert lines[1:] == [
        ".subckt tiny_inv Y A VDD VSS",
        "XMN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1",
        "XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1",
        ".ends tiny_inv",
    ]


def test_multipliers_kept(tmp_path):
    paths = write(tmp_path, ["tiny_nand", "tiny_fill"])
    nand = paths[0].read_text().splitlines()
    assert "XMN1 n1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=2" in nand
    assert "XMP0 Y A VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=2 m=1" in nand
    assert sum(line.startswith("X") for line in nand) == 4
    assert paths[1].read_text().splitlines()[1:] == [".subckt tiny_fill VDD VSS", ".ends tiny_fill"]


def test_kit_flip_flop(tmp_path):
    [path] = kit_netlist.write(["sg13g2_dfrbpq_1"], tmp_path)
    lines = path.read_text().splitlines()
    assert lines[1] == ".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 32
    assert all(line.split()[5] in kit_netlist.KIT_MODELS for line in devices)
    assert "XMN8 net4 net6 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1" in devices


# failures

def test_unknown_cell(tmp_path):
    with pytest.raises(KitNetlistError, match="no cell nokit_inv"):
        write(tmp_path, ["tiny_inv", "nokit_inv"])
    assert not (tmp_path / "kit").exists()


def test_diode_not_mapped(tmp_path):
    cdl = variant(tmp_path, "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1",
                  "DD1 VSS A dantenna m=1 w=780n l=780n")
    with pytest.raises(KitNetlistError, match="tiny_inv: device DD1 is not a MOSFET"):
        write(tmp_path, ["tiny_inv"], cdl)


def test_foreign_model(tmp_path):
    cdl = variant(tmp_path, "MN0 Y A VSS VSS sg13_lv_nmos", "MN0 Y A VSS VSS sg13_hv_nmos")
    with pytest.raises(KitNetlistError, match="device MN0 has model sg13_hv_nmos"):
        write(tmp_path, ["tiny_inv"], cdl)


@pytest.mark.parametrize("old, new, message", [
    ("ng=1\nMP0", "nf=1\nMP0", "parameter 'nf=1'"),
    ("ng=1\nMP0", "as=0.2p\nMP0", "parameter 'as=0.2p'"),
    ("ng=1\nMP0", "ng\nMP0", "parameter 'ng'"),
    ("w=740.00n", "w=wide", "w='wide', which is not a number"),
    ("w=740.00n", "w=740.00n w=0.74u", "gives w twice"),
    ("w=740.00n l=130.00n", "w=740.00n", "has no l"),
    ("MN0 Y A VSS VSS sg13_lv_nmos", "MN0 Y A VSS sg13_lv_nmos", "needs four nets and a model"),
], ids=["nf", "junction", "bare", "garbled", "twice", "no-length", "three-nets"])
def test_parameter_not_mapped(tmp_path, old, new, message):
    with pytest.raises(KitNetlistError, match=f"^tiny_inv: device MN0 .*{message}"):
        write(tmp_path, ["tiny_inv"], variant(tmp_path, old, new))


def test_multiplier_the_models_lack(tmp_path):
    models = tmp_path / "models.lib"
    models.write_text(MODELS.read_text().replace("ng=1 m=1", "m=1", 1))
    with pytest.raises(KitNetlistError, match="parameter 'ng=1', which is not mapped to sg13_lv_nmos"):
        write(tmp_path, ["tiny_inv"], models=models)


def test_models_without_pmos(tmp_path):
    models = tmp_path / "models.lib"
    models.write_text(MODELS.read_text().replace("sg13_lv_pmos", "sg13_lv_pmos_rf"))
    with pytest.raises(KitNetlistError, match="no .subckt sg13_lv_pmos$"):
        write(tmp_path, ["tiny_inv"], models=models)


@pytest.mark.parametrize("old, new, message", [
    (".ENDS\n\n.SUBCKT tiny_fill", "\n.SUBCKT tiny_fill", "inside tiny_nand"),
    ("*.PININFO VDD:B VSS:B\n.ENDS", "*.PININFO VDD:B VSS:B", "tiny_fill has no .ENDS"),
    ("\n.SUBCKT tiny_fill", "\n.GLOBAL VDD\n.SUBCKT tiny_fill", "unread line '.GLOBAL VDD'"),
    (".SUBCKT tiny_nand", ".SUBCKT tiny_inv", "tiny_inv is defined twice"),
], ids=["nested", "unterminated", "global", "twice"])
def test_garbled_cdl(tmp_path, old, new, message):
    with pytest.raises(KitNetlistError, match=message):
        write(tmp_path, ["tiny_inv"], variant(tmp_path, old, new))


def test_missing_cdl(tmp_path, capsys):
    status = kit_netlist.main(["tiny_inv", "--cdl", str(tmp_path / "none.cdl"), "--out", str(tmp_path)])
    assert status == 2
    assert "none.cdl: kit CDL not found" in capsys.readouterr().err


def test_kit_not_set(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitNetlistError, match="PDK_ROOT is not set"):
        kit_netlist.write(["sg13g2_inv_1"], tmp_path)


def test_kit_without_cdl(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitNetlistError, match="nokit/.*not found"):
        kit_netlist.write(["sg13g2_inv_1"], tmp_path)
