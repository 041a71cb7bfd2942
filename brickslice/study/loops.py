"""Bare master loops and the kit flip-flop on the divergence bench."""

import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import GROUND, POWER, ROOT
from ..sim import spice
from . import divergence, kit_netlist
from .divergence import FLIP_FLOP, MetastabilityError

BUILD = ROOT / "build" / "study" / "loops"
CORNER = "tt_0p60V_27C"
KIT_CELL = "sg13g2_dfrbpq_1"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
WIDTH = {NMOS: 0.64, PMOS: 0.84}
LENGTH = 0.13

# Junctions (um2, um, um2, um) copied from the matching devices of Magic's extraction of bs_dff_x1
# at b613709, so the loops carry the same diffusion as our flip-flop. The columns follow the drain
# and source as each loop device is written, which for some devices is the extraction's order swapped.
JUNCTIONS = {
    "inverter n": (0.1952, 1.25, 0.1472, 1.10),
    "inverter p": (0.2562, 1.45, 0.1932, 1.30),
    "clocked n": (0.208, 1.29, 0.096, 0.94),
    "clocked p": (0.273, 1.49, 0.126, 1.14),
    "feedback n": (0.096, 0.94, 0.1472, 1.10),
    "feedback p": (0.126, 1.14, 0.1932, 1.30),
    "gate n": (0.208, 1.29, 0.1952, 1.25),
    "gate p": (0.273, 1.49, 0.2562, 1.45),
}


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    junction: str

    @property
    def model(self):
        return NMOS if self.junction.endswith(" n") else PMOS

    def line(self):
        bulk = GROUND if self.model == NMOS else POWER
        drain_area, drain_perimeter, source_area, source_perimeter = JUNCTIONS[self.junction]
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {bulk} {self.model} "
                f"w={WIDTH[self.model]:g}u l={LENGTH:g}u ad={drain_area:g}p pd={drain_perimeter:g}u "
                f"as={source_area:g}p ps={source_perimeter:g}u")


def inverter(name, gate, output):
    return [Device(f"n{name}", output, gate, GROUND, "inverter n"),
            Device(f"p{name}", output, gate, POWER, "inverter p")]


# the three loops, critical node mx and forward node mf
LOOPS = {
    "loop_pair": ("inverter pair", inverter("f", "mx", "mf") + inverter("b", "mf", "mx")),
    "loop_clocked": ("forward and clocked feedback", inverter("f", "mx", "mf") + [
        Device("nc", "mx", POWER, "ny", "clocked n"),
        Device("nb", "ny", "mf", GROUND, "feedback n"),
        Device("pc", "mx", GROUND, "py", "clocked p"),
        Device("pb", "py", "mf", POWER, "feedback p"),
    ]),
    "loop_gate": ("pair closed by a series gate", inverter("f", "mx", "mf") + inverter("b", "mf", "mb") + [
        Device("ng", "mx", POWER, "mb", "gate n"),
        Device("pg", "mx", GROUND, "mb", "gate p"),
    ]),
}


def loop_netlist(cell):
    if cell not in LOOPS:
        raise LoopError(f"no loop {cell} (the loops are {', '.join(LOOPS)})")
    title, devices = LOOPS[cell]
    lines = [f"* {cell}, {title}, written by brickslice.study.loops",
             f".subckt {cell} {POWER} {GROUND}"]
    lines += [device.line() for device in devices]
    return "\n".join(lines + [f".ends {cell}", ""])


def write_loops(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for cell in LOOPS:
        paths[cell] = folder / f"{cell}.spice"
        paths[cell].write_text(loop_netlist(cell))
    return paths


# benches

@dataclass(frozen=True)
class Row:
    label: str
    cell: str
    netlist: Path
    critical: str = divergence.CRITICAL
    forward: str = divergence.FORWARD
    held: dict = field(default_factory=dict)
    high: tuple = ()


def rows(folder):
    """The three loops and the kit flip-flop, with RESET_B held high and CLK and D as for our own."""
    loops = write_loops(folder / "netlists")
    try:
        kit = kit_netlist.write([KIT_CELL], folder / "kit")[0]
    except kit_netlist.KitNetlistError as error:
        raise LoopError(str(error)) from None
    table = [Row(LOOPS[cell][0], cell, path) for cell, path in loops.items()]
    return table + [Row(f"kit {KIT_CELL}", KIT_CELL, kit, "net6", "net4", FLIP_FLOP, ("RESET_B",))]


def measure(row, corner, folder, window):
    setup = divergence.bench(row.netlist, row.cell, corner, row.critical, row.forward, list(row.high),
                             folder / corner.name / row.cell, row.held)
    bias = divergence.find_bias(setup)
    taus = [divergence.diverge(setup, bias, sign, window)[2] for sign in (1, -1)]
    return setup, bias, taus


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brickslice.study loops")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--window", type=divergence.window_ns, default=divergence.WINDOW * 1e9, metavar="NS",
                        help=f"transient length; the maximum step is a {divergence.POINTS}th of it")
    arguments = parser.parse_args(argv)
    try:
        corner = spice.corner_named(arguments.corner)
        table = rows(BUILD)

        print(f"divergence of a {divergence.IMBALANCE * 1e3:g} mV imbalance at {corner.name}")
        print(f"{'loop':<30}  {'critical, forward':<18}  {'bias (V)':<18}  "
              f"{'tau +1 mV':>9}  {'tau -1 mV':>9}  run")
        for row in table:
            started = time.monotonic()
            setup, (critical, forward), (plus, minus) = measure(row, corner, BUILD, arguments.window * 1e-9)
            print(f"{row.label:<30}  {setup.critical + ', ' + setup.forward:<18}  "
                  f"{critical:.6f}, {forward:.6f}  {plus * 1e9:6.3f} ns  {minus * 1e9:6.3f} ns  "
                  f"{time.monotonic() - started:.1f} s")
    except (LoopError, MetastabilityError, spice.SpiceError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 2
    return 0
