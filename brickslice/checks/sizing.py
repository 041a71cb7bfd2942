"""Flip-flop master loop widths against the schematic and the recipe."""

import argparse
import math
import re
import sys
from pathlib import Path

from .. import ROOT, read_toml
from ..layout import recipe
from ..sim import spice

CELL = "bs_dff_x1"
GROUPS = {
    "forward": ("MNF", "MPF"),
    "feedback": ("MNB1", "MNB2", "MPB1", "MPB2"),
    "load": ("MNT", "MPT", "MNS", "MPS"),
    "slave": ("MNSF", "MPSF", "MNSB1", "MNSB2", "MPSB1", "MPSB2"),
}
# The two devices of a clocked stack share an uncontacted diffusion, which takes no width step.
STACKS = (("MNB1", "MNB2"), ("MPB1", "MPB2"), ("MNSB1", "MNSB2"), ("MPSB1", "MPSB2"))
UNITS = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


class SizingError(Exception):
    pass


def nanometres(value):
    return round(value * 1000)


def read_sizing(path):
    """Device name to total width in um, over the forward, feedback and load groups."""
    data = read_toml(path, SizingError, "sizing file")
    unknown = set(data) - set(GROUPS) - {"status"}
    if unknown:
        raise SizingError(f"{path}: unknown entries {sorted(unknown)}")

    # widths by group
    widths = {}
    for group in GROUPS:
        entries = data.get(group)
        if not isinstance(entries, dict) or not entries:
            raise SizingError(f"{path}: no [{group}] widths")
        for name, width in entries.items():
            if name not in GROUPS[group]:
                home = next((other for other, names in GROUPS.items() if name in names), None)
                where = f"belongs under [{home}]" if home else "is no device of the master loop or its load"
                raise SizingError(f"{path}: {group}.{name} {where}")
            if (isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width)
                    or width <= 0):
                raise SizingError(f"{path}: {group}.{name} must be a width in um, not {width!r}")
            widths[name] = float(width)

    # every device sized, each stack at one width
    for group, names in GROUPS.items():
        missing = [name for name in names if name not in widths]
        if missing:
            raise SizingError(f"{path}: {group}.{missing[0]} is missing")
    for first, second in STACKS:
        if nanometres(widths[first]) != nanometres(widths[second]):
            raise SizingError(f"{path}: {first} ({widths[first]:g} um) and {second} ({widths[second]:g} um) "
                              f"share an uncontacted diffusion and must have one width")
    return widths


def length_of(text, path, device):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e-?[0-9]+)?)([unm]?)", text, re.IGNORECASE)
    if not match:
        raise SizingError(f"{path}: device {device} has an unreadable size {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def schematic_devices(path, cell=CELL):
    """Device name to (total width in um, fingers) from the cell's .SUBCKT in a CDL file.

    The total width is w times m, and fingers is ng (1 when absent)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: schematic not found") from None
    try:
        _, lines = spice.subckt_body(text, cell, path)
    except spice.SpiceError as error:
        raise SizingError(str(error)) from None

    # w, m and ng
    devices = {}
    for line in lines:
        if line[0] not in "Mm":
            raise SizingError(f"{path}: unparsed line {line!r}")
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in parameters:
            raise SizingError(f"{path}: device {words[0]} has no w")
        counts = {key: parameters.get(key, "1") for key in ("m", "ng")}
        for key, count in counts.items():
            if not count.isdigit():
                raise SizingError(f"{path}: device {words[0]} has {key}={count}")
        width = length_of(parameters["w"], path, words[0]) * int(counts["m"])
        devices[words[0]] = (width, int(counts["ng"]))
    return devices


def schematic_widths(path, cell=CELL):
    """Device name to total width (w times m) in um."""
    return {name: width for name, (width, _) in schematic_devices(path, cell).items()}


def recipe_widths(path):
    """Device name to total drawn width (w times fingers) in um, from the layout recipe."""
    try:
        cell = recipe.load(path)
    except recipe.RecipeError as error:
        raise SizingError(str(error)) from None
    return {name: device.w * device.fingers for name, device in cell.devices.items()}


def mismatches(sizing, schematic, layout):
    """Every sized device whose width differs, to the nanometre, in the schematic or the recipe."""
    found = []
    for name, width in sorted(sizing.items()):
        for view, widths in (("schematic", schematic), ("recipe", layout)):
            if name not in widths:
                found.append(f"{name}: not in the {view}")
            elif nanometres(widths[name]) != nanometres(width):
                found.append(f"{name}: {widths[name]:g} um in the {view}, {width:g} um in the sizing file")
    return found


def check(folder):
    folder = Path(folder)
    name = folder.name
    return mismatches(read_sizing(folder / "sizing.toml"), schematic_widths(folder / f"{name}.cdl", name),
                      recipe_widths(folder / "layout.toml"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brickslice.checks sizing")
    parser.add_argument("folder", type=Path, nargs="?", default=ROOT / "cells" / CELL)
    arguments = parser.parse_args(argv)
    try:
        found = check(arguments.folder)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"sizing: {line}", file=sys.stderr)
    if found:
        return 1
    print(f"sizing: {arguments.folder.name} carries the widths of its sizing file")
    return 0

