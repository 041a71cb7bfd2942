import shutil

import pytest

from brickslice import ROOT
from brickslice.checks import sizing

CELL = ROOT / "cells" / "bs_dff_x1"
# The variants start from a fixed copy at the latch's widths, so they do not move with the sizing study.
FOLDER = ROOT / "tests" / "cases" / "sizing" / "bs_dff_x1"


def variant(tmp_path, name, old, new):
    """A copy of the flip-flop's folder with one replacement in one of its files."""
    folder = tmp_path / "bs_dff_x1"
    shutil.copytree(FOLDER, folder)
    path = folder / name
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not unique in {name}"
    path.write_text(text.replace(old, new))
    return folder


def test_cell_carries_its_sizing():
    assert sizing.check(CELL) == []


def test_case_carries_its_sizing():
    assert sizing.check(FOLDER) == []


def test_sizing_names_each_group():
    widths = sizing.read_sizing(CELL / "sizing.toml")
    assert {"MNF", "MPF", "MNB1", "MNB2", "MPB1", "MPB2", "MNT", "MPT", "MNS", "MPS"} <= set(widths)
    assert {"MNSF", "MPSF", "MNSB1", "MNSB2", "MPSB1", "MPSB2"} <= set(widths)


# the two devices of a clocked stack at one width
@pytest.mark.parametrize("old, new", [("MNB1 = 0.64", "MNB1 = 0.645"), ("MNB2 = 0.64", "MNB2 = 0.645"),
                                      ("MPB2 = 0.84", "MPB2 = 0.835"), ("MNSB1 = 0.64", "MNSB1 = 0.7")],
                         ids=["first wider", "second wider", "pmos narrower", "slave stack"])
def test_unequal_stack_refused(tmp_path, old, new):
    folder = variant(tmp_path, "sizing.toml", old, new)
    with pytest.raises(sizing.SizingError, match="must have one width"):
        sizing.read_sizing(folder / "sizing.toml")


# one 5 nm grid step either way; a changed sizing file disagrees with both views
@pytest.mark.parametrize("name, old, new, views", [
    ("bs_dff_x1.cdl", "MNF MF MX VSS VSS sg13_lv_nmos m=1 w=0.64u", "MNF MF MX VSS VSS sg13_lv_nmos m=1 w=0.645u",
     ["schematic"]),
    ("bs_dff_x1.cdl", "MPS SX CN MF VDD sg13_lv_pmos m=1 w=0.84u", "MPS SX CN MF VDD sg13_lv_pmos m=1 w=0.835u",
     ["schematic"]),
    ("sizing.toml", "MNF = 0.64", "MNF = 0.645", ["schematic", "recipe"]),
    ("sizing.toml", "MPT = 0.84", "MPT = 0.835", ["schematic", "recipe"]),
])
def test_one_grid_step_fails(tmp_path, name, old, new, views):
    found = sizing.check(variant(tmp_path, name, old, new))
    assert [line.split(" in the ")[1].split(",")[0] for line in found] == views


def recipe_width(device, width):
    text = (FOLDER / "layout.toml").read_text()
    start = text.index(f'name = "{device}"')
    end = text.index("\n\n", start)
    block = text[start:end]
    return block, block.replace(next(line for line in block.splitlines() if line.startswith("w = ")),
                                f"w = {width}")


@pytest.mark.parametrize("device, width", [("MNB1", 0.645), ("MPF", 0.835)])
def test_recipe_grid_step_fails(tmp_path, device, width):
    old, new = recipe_width(device, width)
    found = sizing.check(variant(tmp_path, "layout.toml", old, new))
    assert found == [f"{device}: {width:g} um in the recipe, {0.64 if device.startswith('MN') else 0.84:g} um "
                     f"in the sizing file"]


def test_nanometre_units_read_alike(tmp_path):
    folder = variant(tmp_path, "bs_dff_x1.cdl", "MNF MF MX VSS VSS sg13_lv_nmos m=1 w=0.64u",
                     "MNF MF MX VSS VSS sg13_lv_nmos m=1 w=640n")
    assert sizing.check(folder) == []


def test_multiplier_counts(tmp_path):
    folder = variant(tmp_path, "bs_dff_x1.cdl", "MNF MF MX VSS VSS sg13_lv_nmos m=1 w=0.64u",
                     "MNF MF MX VSS VSS sg13_lv_nmos m=2 w=0.32u")
    assert sizing.check(folder) == []


def test_sized_device_missing_from_schematic(tmp_path):
    folder = variant(tmp_path, "bs_dff_x1.cdl", "MNS SX CP MF VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1\n", "")
    assert sizing.check(folder) == ["MNS: not in the schematic"]


def test_sized_device_missing_from_both_views():
    widths = {"MNX": 0.64}
    assert sizing.mismatches(widths, {}, {}) == ["MNX: not in the schematic", "MNX: not in the recipe"]


@pytest.mark.parametrize("name, old, new, message", [
    ("sizing.toml", "MNF = 0.64", 'MNF = "wide"', "must be a width"),
    ("sizing.toml", "MNF = 0.64", "MNF = -0.64", "must be a width"),
    ("sizing.toml", "MNF = 0.64", "MNF = 0", "must be a width"),
    ("sizing.toml", "MNF = 0.64", "MNF = inf", "forward.MNF must be a width in um, not inf"),
    ("sizing.toml", "MNF = 0.64", "MNF = nan", "forward.MNF must be a width in um, not nan"),
    ("sizing.toml", "MPF = 0.84\n", "", "forward.MPF is missing"),
    ("sizing.toml", "MNB2 = 0.64\n", "", "feedback.MNB2 is missing"),
    ("sizing.toml", "MNF = 0.64\n", "", "forward.MNF is missing"),
    ("sizing.toml", "MPS = 0.84", "MPS = 0.84\nMNF = 0.64", r"load.MNF belongs under \[forward\]"),
    ("sizing.toml", "MNS = 0.64", "MNS = 0.64\nMNX = 0.64", "load.MNX is no device of the master loop"),
    ("sizing.toml", "[forward]", "[forwards]", "unknown entries"),
    ("sizing.toml", "MNF = 0.64", "MNF = 0.64\nMNF = 0.64", "not valid TOML"),
    ("bs_dff_x1.cdl", "w=0.64u l=0.13u ng=1\nMPCN", "w=0.64q l=0.13u ng=1\nMPCN", "unreadable size"),
    ("bs_dff_x1.cdl", ".SUBCKT bs_dff_x1", ".SUBCKT bs_dff_x2", "no .subckt bs_dff_x1"),
    ("bs_dff_x1.cdl", "* output\n", "* output\nR1 Q VSS 1k\n", "unparsed line"),
    ("bs_dff_x1.cdl", "w=0.74u l=0.13u ng=1\nMPO", "w=0.74u l=0.13u ng=two\nMPO", "has ng=two"),
])
def test_garbled_input_fails(tmp_path, name, old, new, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check(variant(tmp_path, name, old, new))


def test_device_moved_to_another_group_fails(tmp_path):
    folder = variant(tmp_path, "sizing.toml", "MNF = 0.64\n", "")
    path = folder / "sizing.toml"
    path.write_text(path.read_text().replace("MNT = 0.64", "MNT = 0.64\nMNF = 0.64"))
    with pytest.raises(sizing.SizingError, match=r"load.MNF belongs under \[forward\]"):
        sizing.check(folder)


@pytest.mark.parametrize("name", ["sizing.toml", "bs_dff_x1.cdl", "layout.toml"])
def test_missing_file_fails(tmp_path, name):
    folder = tmp_path / "bs_dff_x1"
    shutil.copytree(FOLDER, folder)
    (folder / name).unlink()
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.check(folder)


@pytest.mark.parametrize("old, new, message", [
    ("MPF = 0.84\n", "", "forward.MPF is missing"),
    ("MNF = 0.64\n", "", "forward.MNF is missing"),
    ("MNF = 0.64", "MNF = nan", "forward.MNF must be a width"),
    ("MNF = 0.64", "MNF = inf", "forward.MNF must be a width"),
])
def test_command_names_the_file_and_key(tmp_path, capsys, old, new, message):
    folder = variant(tmp_path, "sizing.toml", old, new)
    assert sizing.main([str(folder)]) == 1
    error = capsys.readouterr().err
    assert f"{folder / 'sizing.toml'}: {message}" in error
    assert "Traceback" not in error


def test_command_fails_on_mismatch(tmp_path, capsys):
    folder = variant(tmp_path, "sizing.toml", "MPB1 = 0.84", "MPB1 = 0.9")
    assert sizing.main([str(folder)]) == 1
    assert "MPB1" in capsys.readouterr().err


def test_fingers_read_from_ng(tmp_path):
    folder = variant(tmp_path, "bs_dff_x1.cdl", "MNO Q SX VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1",
                     "MNO Q SX VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=2")
    assert sizing.schematic_devices(folder / "bs_dff_x1.cdl")["MNO"] == (0.74, 2)
