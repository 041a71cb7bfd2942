"""The sizing sweep of bs_dff_x1: master loop drive against master node load, on the schematic."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, read_text
from ..characterise.testbench import GRIDS
from ..layout import recipe as recipes
from ..layout.cells import build
from ..layout.context import DrawError
from ..sim import spice
from ..sim.session import Session
from ..tech import rules as rule_table
from ..tech import template as templates
from . import kit_netlist, tau

CELL = tau.CELL
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
RECIPE = ROOT / "cells" / CELL / "layout.toml"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
BUILD = ROOT / "build" / "sizing"

# The two axes scale the widths of the schematic. Each clocked feedback stack moves as a pair. The
# output inverter (MNO, MPO) keeps its width, because it sets the cell's x1 drive.
DRIVE = ("MNF", "MPF", "MNB1", "MNB2", "MPB1", "MPB2")
LOAD = ("MNT", "MPT", "MNS", "MPS", "MNSF", "MPSF", "MNSB1", "MNSB2", "MPSB1", "MPSB2")
AXES = {"drive": (0.8, 0.9, 1.0, 1.1), "load": (0.5, 0.625, 0.75, 0.875, 1.0)}
SWEEP_CORNER = "tt_0p60V_m40C"
REPORTED = ("tt_0p60V_27C", "tt_1p20V_m40C")
GRID = 0.005            # um
BASE_NMOS, BASE_PMOS = 0.64, 0.84
MIN_WIDTH = 0.15        # um
MASTER = ("mx", "mf")

# power at 25% data activity: D changes on two of eight cycles
CLOCK_NS = {1.2: 2.0, 0.6: 50.0}
PATTERN = (0, 0, 1, 1, 1, 1, 0, 0)
CYCLES = len(PATTERN)


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    drive: float
    load: float

    @property
    def name(self):
        return f"drive{self.drive:g}_load{self.load:g}"


def points():
    return [Point(drive, load) for drive in AXES["drive"] for load in AXES["load"]]


def schematic_text(text, sized, source):
    """The CDL with each named device's width replaced."""
    lines, replaced = [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() in sized:
            line, count = re.subn(r"\bw=[0-9.]+u\b", f"w={sized[words[0].upper()]:g}u", line, flags=re.IGNORECASE)
            if count != 1:
                raise SweepError(f"{source}: {words[0]} has no width in um")
            replaced.add(words[0].upper())
        lines.append(line)
    if replaced != set(sized):
        raise SweepError(f"{source}: no device {', '.join(sorted(set(sized) - replaced))}")
    return "\n".join(lines) + "\n"


def recipe_text(text, sized):
    """The layout recipe with each named device's drawn width replaced."""
    for name, width in sized.items():
        found = re.compile(rf'(name = "{re.escape(name)}"\nmodel = "[^"]+"\nw = )[0-9.]+', re.MULTILINE)
        text, count = found.subn(lambda match: match.group(1) + f"{width:g}", text)
        if count != 1:
            raise SweepError(f"{name}: {count} widths found to replace in the recipe, not one")
    return text


def drawable(point, folder, recipe=RECIPE):
    """None when the generator draws the recipe at the point's widths, else its reason for refusing."""
    sized = widths(point)
    path = Path(folder) / point.name / "layout.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(recipe_text(read_text(recipe, SweepError, "layout recipe"), sized))
    try:
        rules = rule_table.load()
        build(recipes.load(path, rules), templates.check(templates.load(), rules), rules)
    except (DrawError, recipes.RecipeError) as error:
        return str(error).replace(f"{path}: ", "")
    return None


# the point's netlist

def snapped(width):
    return max(MIN_WIDTH, round(width / GRID) * GRID)


def widths(point):
    """Device name to width in um at the point. Both axes scale the latch's widths (0.64 um NMOS,
    0.84 um PMOS), the starting point of the sizing file, so the sweep does not move with its choice."""
    return {name: snapped((BASE_NMOS if name.startswith("MN") else BASE_PMOS)
                          * (point.drive if name in DRIVE else point.load)) for name in DRIVE + LOAD}


def wiring(extracted=EXTRACTED):
    """The extracted capacitor lines with a terminal on a master node, and each node's total in F."""
    text = read_text(extracted, SweepError, "extracted netlist")
    try:
        _, lines = spice.subckt_body(text, CELL, extracted)
    except spice.SpiceError as error:
        raise SweepError(str(error)) from None
    kept, totals = [], {node: 0.0 for node in MASTER}
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        nodes = {words[1].lower(), words[2].lower()}
        if nodes & set(MASTER):
            try:
                value = float(words[3])
            except (IndexError, ValueError):
                raise SweepError(f"{extracted}: unread capacitor {line!r}") from None
            kept.append(f"Cwire{len(kept)} {words[1]} {words[2]} {value:.6g}")
            for node in nodes & set(MASTER):
                totals[node] += value
    if not all(totals.values()):
        raise SweepError(f"{extracted}: no wiring capacitance on {', '.join(n for n, c in totals.items() if not c)}")
    return kept, totals


def point_netlist(point, folder, wires, cdl=CDL):
    """The schematic at the point's widths with the master nodes' wiring, as X instances of the kit models."""
    sized = widths(point)
    text = schematic_text(read_text(cdl, SweepError, "schematic"), sized, cdl)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / f"{CELL}.cdl"
    source.write_text(text)
    try:
        (path,) = kit_netlist.write([CELL], folder, cdl=source)
    except kit_netlist.KitNetlistError as error:
        raise SweepError(str(error)) from None
    text = path.read_text()
    path.write_text(text.replace(f".ends {CELL}", "\n".join(wires + [f".ends {CELL}"])))
    return path, sized


# power at 25% data activity

def power(corner, netlist, folder):
    """Mean supply power over eight clock cycles in which D changes twice, after one settling cycle."""
    grid = GRIDS[round(corner.vdd, 3)]
    period = CLOCK_NS[round(corner.vdd, 3)] * 1e-9
    ramp = spice.ramp(grid["slews"][1] * 1e-9)
    vdd = corner.vdd
    clock = f"pulse(0 {vdd:g} {period / 2:.6g} {ramp:.6g} {ramp:.6g} {period / 2 - ramp:.6g} {period:.6g})"
    points = ["0 0"]
    level = 0
    for cycle, value in enumerate(PATTERN, 1):
        if value != level:
            # D changes a quarter period after the capturing edge
            start = cycle * period + period / 2 + period / 4
            points += [f"{start:.6g} {level * vdd:g}", f"{start + ramp:.6g} {value * vdd:g}"]
            level = value
    stop = (CYCLES + 1) * period + period / 2
    text = "\n".join(spice.prologue(corner, f"{CELL} power at 25% data activity at {corner.name}") + [
        f".include {netlist}",
        f"xdut clk d q vdd vss {CELL}",
        f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
        f"vclk clk 0 {clock}", f"vd d 0 pwl({' '.join(points)})",
        f"cload q 0 {grid['loads'][1] * 1e3:g}f",
        ".option reltol=1e-4 method=gear",
        ".end", ""])
    label = f"{CELL} power at {corner.name}"
    with Session(text, Path(folder) / "power", label) as session:
        results = session.run([f"tran {ramp / 5:.6g} {stop:.6g} 0 {ramp / 5:.6g}",
                               f"meas tran bscharge integ i(vvdd) from={period + period / 2:.6g} to={stop:.6g}",
                               spice.echo("charge", "bscharge")])
    (charge,) = spice.need(results, ["charge"], label)
    watts = -charge * vdd / (stop - period - period / 2)
    if not watts > 0:
        raise SweepError(f"{label}: the supply delivered {watts:.3g} W")
    return watts


# one point at one corner

def measure(point, corner, folder, wires):
    """Tau, clock-to-Q of both Q edges and power of one point, as figures."""
    folder = Path(folder) / point.name / corner.name
    netlist, sized = point_netlist(point, folder, wires)
    figures, cpu = tau.measure(corner, netlist, folder)
    spent = spice.child_seconds()
    watts = power(corner, netlist, folder)
    delay = max(figures["clock_to_q_rise_ns"], figures["clock_to_q_fall_ns"]) * 1e-9
    return {"drive": point.drive, "load": point.load, "corner": corner.name, "widths": sized,
            "tau_ns": figures["tau_ns"], "clock_to_q_rise_ns": figures["clock_to_q_rise_ns"],
            "clock_to_q_fall_ns": figures["clock_to_q_fall_ns"], "power_uw": watts * 1e6,
            "pdp_fj": watts * delay * 1e15, "mpdp_fj_ns": watts * delay * figures["tau_ns"] * 1e15,
            "area_um2": sum(width * 0.13 for width in sized.values()),
            "cpu_s": cpu + spice.child_seconds() - spent}


def record_path(point, corner, folder=BUILD):
    return Path(folder) / f"{point.name}_{corner}.json"


def read_record(path):
    text = read_text(path, SweepError, "sweep record")
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise SweepError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(record, dict):
        raise SweepError(f"{path}: not a sweep record")
    if "error" in record or "undrawable" in record:
        return record
    for key in ("drive", "load", "corner", "tau_ns", "pdp_fj", "mpdp_fj_ns", "power_uw", "area_um2"):
        if key not in record:
            raise SweepError(f"{path}: no {key}")
        if key != "corner" and not (isinstance(record[key], (int, float)) and math.isfinite(record[key])):
            raise SweepError(f"{path}: {key} is {record[key]!r}")
    return record


# the choice

def least(records, key):
    """The record with the least key among the drawable points. A tie goes to the smaller area, then to
    the earlier point of the sweep (lower drive, then lower load)."""
    records = [record for record in records if "undrawable" not in record]
    if not records:
        raise SweepError("no drawable sweep points to choose from")
    for record in records:
        if "error" in record:
            raise SweepError(f"the point at drive {record['drive']:g} and load {record['load']:g} failed "
                             f"({record['error']}), so no point is chosen")
    return min(records, key=lambda record: (record[key], record["area_um2"], record["drive"], record["load"]))


def overhead(chosen, other):
    """Per cent by which the chosen point exceeds the other in delay, power and area."""
    delay = max(chosen["clock_to_q_rise_ns"], chosen["clock_to_q_fall_ns"])
    base = max(other["clock_to_q_rise_ns"], other["clock_to_q_fall_ns"])
    return {"delay": 100 * (delay / base - 1), "power": 100 * (chosen["power_uw"] / other["power_uw"] - 1),
            "area": 100 * (chosen["area_um2"] / other["area_um2"] - 1)}
