"""Latch hold-state check on the kit LVS deck's netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .. import ROOT, read_toml
from ..sim import spice

CELL = "bs_latch_x1"
CORNERS = ("ss_0p60V_m40C", "tt_1p20V_125C")
BENCH = ROOT / "benches" / "latch_hold.sp"
LIMITS = ROOT / "signoff" / "brickslice.limits.toml"
FIGURE = "q_drift_pct"


class HoldError(Exception):
    pass


def limit(path=LIMITS):
    for row in read_toml(path, HoldError, "limits file").get("spec", []):
        if row.get("figure") == f"latch_hold.{FIGURE}" and "max" in row:
            return float(row["max"])
    raise HoldError(f"{path}: no latch_hold row with a max")


def extract(gds, schematic, folder):
    """The layout's netlist from the kit's LVS deck, which writes it whether or not it matches."""
    deck = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not deck.is_file():
        raise HoldError(f"{deck}: the kit's LVS deck is missing")
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(deck), f"--layout={gds}", f"--netlist={schematic}", f"--run_dir={folder}",
               f"--topcell={CELL}", "--run_mode=flat"]
    (folder / "command").write_text(" ".join(command) + "\n")
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    (folder / "run_lvs.out").write_text(done.stdout + done.stderr)
    netlist = folder / f"{CELL}_extracted.cir"
    if not netlist.is_file():
        raise HoldError(f"the kit's LVS deck wrote no netlist (see {folder / 'run_lvs.out'})")
    return netlist


DEVICE = re.compile(r"^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$", re.IGNORECASE)


def ports(text, source):
    try:
        return spice.subckt_ports(text, CELL, source)
    except spice.SpiceError as error:
        raise HoldError(str(error)) from None


def simulable(text, order):
    """The extracted netlist as ngspice reads it with the kit's models, its ports in the schematic's order.

    KLayout writes each transistor as an M device with its own body node, and the kit models them
    as subcircuits. A cell holds no ties, so its bodies are joined to the rails here, as the taps of
    its row would join them."""
    found = ports(text, "the extracted netlist")
    if sorted(found) != sorted(order):
        raise HoldError(f"the extracted netlist has ports {found}, the schematic {order}")

    # ports in schematic order
    text = re.sub(rf"^\.subckt\s+{CELL}\s+.*(\n\+.*)*$", f".SUBCKT {CELL} {' '.join(order)}", text,
                  flags=re.IGNORECASE | re.MULTILINE)

    # continuation lines joined
    lines, joined = [], []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    # M devices as kit subcircuits
    for line in joined:
        match = DEVICE.match(line)
        if match:
            name, drain, gate, source, _, model, rest = match.groups()
            body = "VSS" if model.lower().endswith("nmos") else "VDD"
            rest = re.sub(r"\b([A-Za-z]+)=", lambda parameter: parameter.group(1).lower() + "=", rest)
            line = f"X{name} {drain} {gate} {source} {body} {model} {rest.strip()}"
        lines.append(line)
    return re.sub(r"\\\$", "n_", "\n".join(lines)) + "\n"


def drift(netlist_text, corner, folder):
    bench = BENCH.read_text().splitlines()
    deck = "\n".join([spice.header(corner, f"{CELL} hold state on the layout's netlist at {corner.name}"),
                      netlist_text] + bench[1:] + [""])
    label = f"{CELL} hold check at {corner.name}"
    try:
        spice.run(deck, folder, label)
    except spice.SpiceError as error:
        raise HoldError(f"ngspice failed: {error}") from None
    output = (folder / "ngspice.out").read_text()
    values = re.findall(rf"^{FIGURE} = (\S+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise HoldError(f"{label}: the bench printed {len(values)} values of {FIGURE} (see {folder})")
    try:
        return float(values[0])
    except ValueError:
        raise HoldError(f"{label}: {FIGURE} = {values[0]!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brickslice.checks hold")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / f"{CELL}.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "hold")
    arguments = parser.parse_args(argv)
    try:
        most = limit()
        corners = {corner.name: corner for corner in spice.load_corners()}

        # the layout's own netlist
        schematic = ROOT / "cells" / CELL / f"{CELL}.cdl"
        netlist = extract(arguments.gds, schematic, arguments.out / "lvs")
        text = simulable(netlist.read_text(), ports(schematic.read_text(), schematic))

        # drift at each corner
        failed = []
        for name in CORNERS:
            value = drift(text, corners[name], arguments.out / name)
            print(f"hold: {CELL} at {name}: Q drifts {value:.3g}% of vdd in 0.1 s (limit {most:g}%)")
            if value > most:
                failed.append(name)
    except (HoldError, spice.SpiceError, subprocess.TimeoutExpired) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 2
    if failed:
        print(f"hold: {CELL} holds no value at {', '.join(failed)} on the layout's own netlist")
        return 1
    return 0

