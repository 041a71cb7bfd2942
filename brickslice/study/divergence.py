"""Metastable bias and tau of the flip-flop's master loop."""

import argparse
import io
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import GROUND, POWER, ROOT
from ..sim import spice
from ..sim.session import Session

CELL = "bs_dff_x1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
BUILD = ROOT / "build" / "metastability"
CLOCK, DATA, OUTPUT = "CLK", "D", "Q"
CRITICAL, FORWARD = "mx", "mf"

# inputs that hold a flip-flop's master loop closed, as shares of vdd
FLIP_FLOP = {CLOCK: 1.0, DATA: 0.0}

# divergence run
IMBALANCE = 1e-3
BAND = (0.01, 0.1)
WINDOW = 100e-9
POINTS = 4000
STEPS_PER_TAU = 20

# bias search, shares of vdd
BRACKET = (0.1, 0.9)
BIAS_STEPS = 30


class MetastabilityError(Exception):
    pass


class WindowTooShort(MetastabilityError):
    pass


class StepTooCoarse(MetastabilityError):
    pass


# probed netlist

def subcircuit(text, cell, source):
    try:
        return spice.subckt_body(text, cell, source)
    except spice.SpiceError as error:
        raise MetastabilityError(str(error)) from None


def nets(lines, source):
    try:
        return spice.element_nets(lines, source)
    except spice.SpiceError as error:
        raise MetastabilityError(str(error)) from None


def probed(text, cell, probes, source):
    """A copy of the subcircuit with the probe nets added as ports, and its port list.

    ngspice cannot connect the forcing source to a net inside a subcircuit (an initial condition
    can name one, as v(xdut.mx)), so the bench simulates this copy instead of the netlist itself."""
    if len({net.lower() for net in probes}) != len(probes):
        raise MetastabilityError(f"the probe nets {', '.join(probes)} are not distinct")
    ports, lines = subcircuit(text, cell, source)
    present = nets(lines, source) | {port.lower() for port in ports}
    missing = [net for net in probes if net.lower() not in present]
    if missing:
        raise MetastabilityError(f"{source}: {cell} has no net {', '.join(missing)}")
    added = [net for net in probes if net.lower() not in {port.lower() for port in ports}]
    order = ports + added
    copy = [f"* {cell} from {source}, with {', '.join(probes)} brought out as ports",
            f".subckt {cell} {' '.join(order)}"] + lines + [f".ends {cell}", ""]
    return "\n".join(copy), order


def placement(cell, ports, vdd, high, probes, held=FLIP_FLOP):
    """The instance line and the sources that hold the supplies, the held inputs and those in high.

    A bare loop has no inputs, so it is placed with held empty and only VDD and VSS are driven."""
    levels = {POWER: vdd, GROUND: 0.0}
    levels.update({port.upper(): share * vdd for port, share in held.items()})
    levels.update({port.upper(): vdd for port in high})
    names = {port.upper() for port in ports}
    for port in levels:
        if port not in names:
            raise MetastabilityError(f"{cell} has no port {port}")
    known = set(levels) | {OUTPUT} | {net.upper() for net in probes}
    for port in ports:
        if port.upper() not in known:
            raise MetastabilityError(f"{cell}: port {port} is neither held nor an output (hold it with --high)")
    lines = [f"xdut {' '.join(port.lower() for port in ports)} {cell}"]
    lines += [f"v{port.lower()} {port.lower()} 0 {level:g}" for port, level in levels.items()]
    return lines


# metastable bias

def bisect_bias(current, low, high, steps=BIAS_STEPS):
    """The voltage between low and high at which current changes sign, to (high - low) / 2**steps."""
    low_current, high_current = current(low), current(high)
    if not low_current * high_current < 0:
        raise MetastabilityError(f"the current does not change sign between {low:.4g} V ({low_current:.3g} A) "
                                 f"and {high:.4g} V ({high_current:.3g} A)")
    for _ in range(steps):
        middle = (low + high) / 2
        if (current(middle) < 0) == (low_current < 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


# divergence and tau

def divergence(times, imbalance, band=BAND):
    """Times at which the imbalance passes the two ends of the band, and tau between them.

    The imbalance must keep the sign it starts with and grow through the whole band."""
    times, imbalance = np.asarray(times, float), np.asarray(imbalance, float)
    if times.size < 2 or times.shape != imbalance.shape or not np.all(np.isfinite(imbalance)):
        raise MetastabilityError("the waveform needs two or more finite points")
    if imbalance[0] == 0:
        raise MetastabilityError("the imbalance starts at zero")
    size = imbalance * np.sign(imbalance[0])
    low, high = band
    if size[0] >= low:
        raise MetastabilityError(f"the imbalance starts at {size[0] * 1e3:.3g} mV, not below {low * 1e3:g} mV")

    reached = np.flatnonzero(size >= high)
    end = reached[0] if reached.size else size.size
    if size[:end].min() <= 0:
        raise MetastabilityError("the imbalance changes sign before it passes the band")
    if not reached.size:
        if size.max() <= size[0]:
            raise MetastabilityError(f"the imbalance shrinks from {size[0] * 1e3:.3g} mV "
                                     f"to {size[-1] * 1e3:.3g} mV")
        raise WindowTooShort(f"the imbalance reaches only {size.max() * 1e3:.3g} mV of "
                                 f"{high * 1e3:g} mV in the window")

    def crossing(level):
        index = np.flatnonzero(size[:end + 1] >= level)[0]
        before, after = size[index - 1], size[index]
        return times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])

    start, stop = crossing(low), crossing(high)
    return start, stop, (stop - start) / math.log(high / low)


def read_wave(path):
    """Time, critical node and forward node from ngspice's wrdata file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MetastabilityError(f"{path}: no readable waveform ({error.strerror})") from None
    try:
        data = np.loadtxt(io.StringIO(text), ndmin=2, skiprows=1)
    except ValueError as error:
        raise MetastabilityError(f"{path}: no readable waveform ({error})") from None
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise MetastabilityError(f"{path}: expected three finite columns of at least ten rows, got {data.shape}")
    return data[:, 0], data[:, 1], data[:, 2]


# ngspice benches

@dataclass
class Bench:
    cell: str
    corner: spice.Corner
    netlist: Path
    critical: str
    forward: str
    placed: list
    folder: Path
    header: Path = None

    def deck(self, title, lines):
        return "\n".join(spice.prologue(self.corner, f"{self.cell} {title} at {self.corner.name}", self.header)
                         + [f".include {self.netlist}"] + self.placed + lines + [".end", ""])


def bench(netlist, cell, corner, critical, forward, high, folder, held=FLIP_FLOP, header=None):
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise MetastabilityError(f"{netlist}: no netlist ({error.strerror})") from None
    copy, ports = probed(text, cell, [critical, forward], netlist)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}_probed.spice"
    path.write_text(copy)
    return Bench(cell, corner, path, critical.lower(), forward.lower(),
                 placement(cell, ports, corner.vdd, high, [critical, forward], held), folder, header)


def find_bias(bench, steps=BIAS_STEPS):
    """Metastable bias of the critical and forward nodes, with the critical node forced by a DC source."""
    vdd = bench.corner.vdd
    deck = bench.deck("metastable bias", [f"vforce {bench.critical} 0 {vdd / 2:g}"])
    label = f"{bench.cell} metastable bias at {bench.corner.name}"

    with Session(deck, bench.folder / "bias", label) as session:
        def operating_point(level):
            results = session.run([f"alter vforce dc={level:.12g}", "op", spice.echo("current", "i(vforce)"),
                                   spice.echo("forward", f"v({bench.forward})")])
            return spice.need(results, ["current", "forward"], label)

        critical = bisect_bias(lambda level: operating_point(level)[0],
                               BRACKET[0] * vdd, BRACKET[1] * vdd, steps)
        # echo prints six digits, so the forward bias is good to about 1 uV, small against the 0.5 mV start.
        _, forward = operating_point(critical)
    return critical, forward


def diverge(bench, bias, sign, window=WINDOW, points=POINTS):
    """Tau of one sign of the starting imbalance: the critical node starts sign * 0.5 mV off its bias."""
    critical, forward = bias
    half = sign * IMBALANCE / 2
    step = window / points
    name = "plus" if sign > 0 else "minus"
    label = f"{bench.cell} divergence {name} at {bench.corner.name}"
    deck = bench.deck(f"divergence of a {sign * IMBALANCE * 1e3:+g} mV imbalance", [
        f".ic v({bench.critical})={critical + half:.12g} v({bench.forward})={forward - half:.12g}",
        ".option reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6g} {window:.6g} 0 {step:.6g}",
        f"wrdata wave.txt v({bench.critical}) v({bench.forward})",
        ".endc",
    ])
    folder = bench.folder / name
    (folder / "wave.txt").unlink(missing_ok=True)
    spice.run(deck, folder, label)
    times, critical_wave, forward_wave = read_wave(folder / "wave.txt")
    try:
        start, stop, tau = divergence(times, (critical_wave - critical) - (forward_wave - forward))
    except MetastabilityError as error:
        raise type(error)(f"{label}: {error} (see {folder})") from None
    if tau < STEPS_PER_TAU * step:
        raise StepTooCoarse(f"{label}: tau {tau * 1e9:.3g} ns is under {STEPS_PER_TAU} maximum steps "
                                 f"of {step * 1e9:.3g} ns (shorten --window)")
    return start, stop, tau


# command line

def window_ns(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of ns") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} must be a positive length in ns")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brickslice.study divergence")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--critical", default=CRITICAL)
    parser.add_argument("--forward", default=FORWARD)
    parser.add_argument("--high", action="append", default=[], metavar="PORT",
                        help="another input to hold at vdd (RESET_B of a kit flip-flop)")
    parser.add_argument("--window", type=window_ns, default=WINDOW * 1e9, metavar="NS",
                        help=f"transient length; the maximum step is a {POINTS}th of it")
    arguments = parser.parse_args(argv)
    try:
        corner = spice.corner_named(arguments.corner)
        folder = BUILD / arguments.cell / corner.name
        setup = bench(arguments.netlist, arguments.cell, corner, arguments.critical, arguments.forward,
                      arguments.high, folder)

        # bias, then both signs
        started = time.monotonic()
        critical, forward = find_bias(setup)
        print(f"{arguments.cell} at {corner.name}, netlist {arguments.netlist}")
        print(f"metastable bias: {setup.critical} {critical:.6f} V, {setup.forward} {forward:.6f} V "
              f"({time.monotonic() - started:.1f} s)")
        print(f"imbalance: ({setup.critical} - {critical:.6f} V) - ({setup.forward} - {forward:.6f} V)")
        print(f"{'start':>6}  {'10 mV at':>10}  {'100 mV at':>10}  {'tau':>9}  run")
        for sign in (1, -1):
            started = time.monotonic()
            start, stop, tau = diverge(setup, (critical, forward), sign, arguments.window * 1e-9)
            print(f"{sign * IMBALANCE * 1e3:+4g} mV  {start * 1e9:7.3f} ns  {stop * 1e9:7.3f} ns  "
                  f"{tau * 1e9:6.3f} ns  {time.monotonic() - started:.1f} s")
    except (MetastabilityError, spice.SpiceError) as error:
        print(f"metastability: {error}", file=sys.stderr)
        return 2
    return 0

