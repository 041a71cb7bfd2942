"""Our own benches that cross-check the Liberty tables."""

import io
import math
from pathlib import Path

import numpy as np

from .. import GROUND, POWER, read_text
from ..sim import spice
from ..sim.session import Session
from ..views.liberty_reader import EDGES


class CrosscheckError(Exception):
    pass


# comparing edges

def compare_edges(what, reported, measured, allowance, keys=EDGES):
    """Raise unless both edges (or the two states named in keys) of reported lie within allowance of measured.

    The two measured values must also differ by more than twice the allowance, because otherwise a
    pair with its edges swapped could pass."""
    if not (isinstance(allowance, (int, float)) and math.isfinite(allowance) and allowance > 0):
        raise CrosscheckError(f"{what}: the allowance must be a positive number, not {allowance!r}")

    # well-formed pairs
    first, second = keys
    for name, pair in (("reported", reported), ("measured", measured)):
        if not isinstance(pair, dict) or set(pair) != set(keys):
            raise CrosscheckError(f"{what}: the {name} values must be a {first} and a {second}, not {pair!r}")
        for edge in keys:
            value = pair[edge]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CrosscheckError(f"{what}: the {name} {edge} value {value!r} is not a number")

    # separation, then allowance
    separation = abs(measured[first] - measured[second])
    if separation <= 2 * allowance:
        raise CrosscheckError(f"{what}: the measured values differ by {separation:.4g}, not more than twice the "
                              f"allowance of {allowance:.4g}, so a swapped pair would pass")
    misses = [f"{edge} reported {reported[edge]:.6g}, measured {measured[edge]:.6g}"
              for edge in keys if abs(reported[edge] - measured[edge]) > allowance]
    if misses:
        raise CrosscheckError(f"{what}: " + "; ".join(misses) + f" (allowance {allowance:.4g})")


# netlist and instance

def subckt_ports(netlist, cell):
    text = read_text(netlist, CrosscheckError, "netlist")
    try:
        return spice.subckt_ports(text, cell, netlist)
    except spice.SpiceError as error:
        raise CrosscheckError(str(error)) from None


def instance(netlist, cell, nodes):
    """The cell's instance line, with every port given a node in nodes."""
    ports = subckt_ports(netlist, cell)
    missing = [port for port in ports if port not in nodes]
    unused = [port for port in nodes if port not in ports]
    if missing or unused:
        raise CrosscheckError(f"{netlist}: {cell} ports {ports}, but nodes are given for {sorted(nodes)}")
    return f"xcell {' '.join(nodes[port] for port in ports)} {cell}"


# internal energy

def energy_deck(netlist, cell, corner, pin, output, input_edge, slew, load, settle):
    """One input edge from the operating point of the old state, with the load behind a current probe."""
    vdd = corner.vdd
    old, new = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    edge = slew / 0.6
    start, stop = 0.1, 0.1 + edge + settle
    nodes = {POWER: "supply", GROUND: "0", pin: "in", output: "out"}
    lines = [spice.header(corner, f"{cell} own energy bench, {pin} {input_edge} at {corner.name}"),
             f".include {netlist}", instance(netlist, cell, nodes), f"vsupply supply 0 {vdd:g}",
             f"vin in 0 pwl(0 {old:g} {start:g}n {old:g} {start + edge:.6g}n {new:g})",
             "vprobe out probe 0", f"cload probe 0 {load:g}p"]
    lines += [".option gmin=1e-15 reltol=1e-5", ".control"]
    for state, level in (("old", old), ("new", new)):
        lines += [f"alter vin dc={level:g}", "op", spice.echo(f"ileak_{state}", "i(vsupply)"),
                  spice.echo(f"vout_{state}", "v(out)")]
    lines += [f"tran 0.1p {stop:.6g}n 0 {min(edge / 20, settle / 500):.4g}n",
              f"meas tran qsupply integ i(vsupply) from={start:g}n to={stop:.6g}n",
              f"meas tran qload integ i(vprobe) from={start:g}n to={stop:.6g}n",
              f"meas tran tout when v(out)={vdd / 2:g} cross=1",
              f"meas tran vstop find v(out) at={stop * 0.999:.6g}n"]
    lines += [spice.echo(key, key) for key in ("qsupply", "qload", "tout", "vstop")]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), (start, stop)


ENERGY_KEYS = ("ileak_old", "vout_old", "ileak_new", "vout_new", "qsupply", "qload", "tout", "vstop")


def edge_energy(results, vdd, window, label):
    """The output edge and its internal energy (pJ) from one energy run.

    The supply's charge over the window, less each state's leakage on its side of the output's 50%
    crossing, is what the cell drew. On a rising output the probe's charge times vdd is the load's share."""
    values = dict(zip(ENERGY_KEYS, spice.need(results, ENERGY_KEYS, label)))

    # output edge in the window
    before, after = values["vout_old"], values["vout_new"]
    if before < 0.1 * vdd and after > 0.9 * vdd:
        edge = "rise"
    elif before > 0.9 * vdd and after < 0.1 * vdd:
        edge = "fall"
    else:
        raise CrosscheckError(f"{label}: the output goes from {before:.3g} V to {after:.3g} V, "
                              "not from rail to rail")
    target = vdd if edge == "rise" else 0.0
    if abs(values["vstop"] - target) > 0.02 * vdd:
        raise CrosscheckError(f"{label}: the output is at {values['vstop']:.3g} V at the end of the window")
    start, stop = (time * 1e-9 for time in window)
    crossing = values["tout"]
    if not start < crossing < stop:
        raise CrosscheckError(f"{label}: the output crosses 50% outside the window")

    # ngspice counts the charge and current of a sourcing supply as negative.
    leaked = -values["ileak_old"] * (crossing - start) - values["ileak_new"] * (stop - crossing)
    drawn = -values["qsupply"] - leaked
    energy = vdd * drawn
    if edge == "rise":
        energy -= vdd * values["qload"]
    return edge, energy * 1e12


def own_energy(netlist, cell, corner, pin, output, slew, load, settle, folder):
    """Rise and fall internal energy (pJ) of a single-input cell, one run an input edge."""
    energies = {}
    for input_edge in EDGES:
        label = f"{cell} {corner.name} own energy {pin} {input_edge}"
        deck, window = energy_deck(netlist, cell, corner, pin, output, input_edge, slew, load, settle)
        results = spice.run(deck, Path(folder) / input_edge, label)
        edge, energy = edge_energy(results, corner.vdd, window, label)
        if edge in energies:
            raise CrosscheckError(f"{label}: both input edges give an output {edge}")
        energies[edge] = energy
    return energies


# latch setup

PUSHOUT = 1.10
RAIL = 0.10


def setup_deck(netlist, cell, corner, data, enable, output, data_edge, load):
    """The data edge crosses 50% at 'change' and the enable's falling edge at 'close'."""
    vdd = corner.vdd
    old, new = (0.0, vdd) if data_edge == "rise" else (vdd, 0.0)
    nodes = {POWER: "supply", GROUND: "0", data: "data", enable: "enable", output: "out"}
    return "\n".join([
        spice.header(corner, f"{cell} own setup bench, {data} {data_edge} at {corner.name}"),
        f".include {netlist}",
        ".param change=1n close=2n dramp=0.1n gramp=0.1n",
        instance(netlist, cell, nodes),
        f"vsupply supply 0 {vdd:g}",
        f"vdata data 0 pwl(0 {old:g} {{change-dramp/2}} {old:g} {{change+dramp/2}} {new:g})",
        f"venable enable 0 pwl(0 {vdd:g} {{close-gramp/2}} {vdd:g} {{close+gramp/2}} 0)",
        f"cload out 0 {load:g}p",
        ".option reltol=1e-5",
        ".end", "",
    ])


def arrival(times, values, vdd, rising):
    """Time of the last 50% crossing towards the new value, or None if the output ends on the old side."""
    new = np.asarray(values) if rising else vdd - np.asarray(values)
    times = np.asarray(times)
    if new[-1] < vdd / 2:
        return None
    below = np.nonzero(new < vdd / 2)[0]
    if not len(below):
        raise CrosscheckError("the output is at its new value from the start")
    k = below[-1]
    return times[k] + (vdd / 2 - new[k]) * (times[k + 1] - times[k]) / (new[k + 1] - new[k])


def setup_passes(times, values, vdd, rising, change, relaxed):
    """Q reaches the new value (50%) no later than PUSHOUT x relaxed after the data's 50% point, and once
    within RAIL of the new rail it stays there to the end of the window."""
    reached = arrival(times, values, vdd, rising)
    if reached is None or reached > change + PUSHOUT * relaxed:
        return False
    new = np.asarray(values) if rising else vdd - np.asarray(values)
    later = np.nonzero(np.asarray(times) > reached)[0]
    inside = later[new[later] >= (1 - RAIL) * vdd]
    if not len(inside):
        return False
    return bool(np.all(new[inside[0]:] >= (1 - RAIL) * vdd))


def boundary(passes, failing, passing, resolution, limit=40):
    """The offset between failing and passing, by halving the bracket until it is resolution wide.

    Both ends are tried first and must fail and pass. The middle of the last bracket is returned."""
    if not resolution > 0 or failing == passing:
        raise CrosscheckError(f"no bracket: {failing:g} to {passing:g} at a resolution of {resolution!r}")
    if passes(failing):
        raise CrosscheckError(f"the failing end {failing:.4g} of the bracket passes")
    if not passes(passing):
        raise CrosscheckError(f"the passing end {passing:.4g} of the bracket fails")
    for _ in range(limit):
        if abs(passing - failing) <= resolution:
            return (failing + passing) / 2
        middle = (failing + passing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    raise CrosscheckError(f"the bracket is still {abs(passing - failing):.3g} wide after {limit} halvings")


def read_wave(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CrosscheckError(f"{path}: no readable waveform ({error.strerror})") from None
    if not text.strip():
        raise CrosscheckError(f"{path}: the waveform is empty")
    try:
        data = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise CrosscheckError(f"{path}: no readable waveform ({error})") from None
    if data.shape[1] != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise CrosscheckError(f"{path}: expected two finite columns of at least ten rows, got {data.shape}")
    return data[:, 0] * 1e9, data[:, 1]


class SetupRun:
    """Relaxed delay and setup boundary of one data edge at one pair of slews, in one ngspice session."""

    def __init__(self, session, corner, data_edge, data_slew, enable_slew, settle):
        self.session, self.vdd, self.rising = session, corner.vdd, data_edge == "rise"
        self.data_ramp, self.enable_ramp = data_slew / 0.6, enable_slew / 0.6
        self.settle = settle

    def wave(self, offset):
        """Q against time (ns) with the data's 50% point offset ns ahead of the enable's, or with the
        enable held open when offset is None, and the data's 50% time."""
        change = self.data_ramp + self.enable_ramp + max(0.0, -(offset or 0.0))
        if offset is None:
            close, end = 1e6, change + self.data_ramp / 2
        else:
            close = change + offset
            end = max(change + self.data_ramp / 2, close + self.enable_ramp / 2)
        stop = end + self.settle
        step = min(self.data_ramp, self.enable_ramp, self.settle / 50) / 5

        # A step that writes no waveform must not leave the previous one to be read.
        wave = self.session.folder / "wave.txt"
        wave.unlink(missing_ok=True)
        self.session.run([f"alterparam dramp={self.data_ramp:.6g}n", f"alterparam gramp={self.enable_ramp:.6g}n",
                          f"alterparam change={change:.6g}n", f"alterparam close={close:.6g}n", "reset",
                          f"tran {step:.4g}n {stop:.6g}n 0 {step:.4g}n", "wrdata wave.txt v(out)"])
        times, values = read_wave(wave)
        return times, values, change

    def relaxed(self):
        times, values, change = self.wave(None)
        reached = arrival(times, values, self.vdd, self.rising)
        if reached is None or reached <= change:
            raise CrosscheckError(f"{self.session.label}: no data-to-output delay with the enable open")
        return float(reached - change)

    def setup(self, resolution):
        delay = self.relaxed()

        def passes(offset):
            times, values, change = self.wave(offset)
            return setup_passes(times, values, self.vdd, self.rising, change, delay)
        reach = (self.data_ramp + self.enable_ramp) / 2
        return float(boundary(passes, -reach, reach + 3 * delay, resolution)), delay


def own_setup(netlist, cell, corner, data, enable, output, data_slew, enable_slew, load, settle,
              resolution, folder):
    """Setup time (ns) of data rising and falling against the falling enable, and the relaxed delays."""
    values, delays = {}, {}
    for edge in EDGES:
        label = f"{cell} {corner.name} own setup {data} {edge}"
        deck = setup_deck(netlist, cell, corner, data, enable, output, edge, load)
        with Session(deck, Path(folder) / edge, label) as session:
            run = SetupRun(session, corner, edge, data_slew, enable_slew, settle)
            values[edge], delays[edge] = run.setup(resolution)
    return values, delays


# flip-flop leakage

HELD = 0.10


def stored_leakage_deck(netlist, cell, corner, levels, guesses):
    """One operating point with the inputs at levels and the inner nets started from guesses (in V)."""
    vdd = corner.vdd
    nodes = {port: port.lower() for port in subckt_ports(netlist, cell)}
    lines = [spice.header(corner, f"{cell} own leakage bench at {corner.name}"), f".include {netlist}",
             instance(netlist, cell, nodes), f"vsupply {nodes[POWER]} 0 {vdd:g}", f"vground {nodes[GROUND]} 0 0"]
    drawn = [f"{vdd:g}*i(vsupply)"]
    for pin, high in levels.items():
        lines.append(f"vin_{pin.lower()} {nodes[pin]} 0 {vdd if high else 0:g}")
        if high:
            drawn.append(f"{vdd:g}*i(vin_{pin.lower()})")
    lines.append(".nodeset " + " ".join(f"v(xcell.{net})={volts:g}" for net, volts in sorted(guesses.items())))
    lines += [".option reltol=1e-6 abstol=1e-15 gmin=1e-15 itl1=1000", ".control", "op",
              f"let leakage = -({' + '.join(drawn)})", spice.echo("leakage", "leakage")]
    return nodes, lines


def own_stored_leakage(netlist, cell, corner, levels, guesses, output, stored, folder):
    """Leakage (W) of a flip-flop in one state, whose stored value is set by nodesets on its inner nets.

    Q must sit within HELD of the stored value's rail, or the state was not the one asked for."""
    nodes, lines = stored_leakage_deck(netlist, cell, corner, levels, guesses)
    lines += [spice.echo("held", f"v({nodes[output]})"), "quit", ".endc", ".end", ""]
    label = f"{cell} {corner.name} own leakage"
    results = spice.run("\n".join(lines), folder, label)
    leakage, held = spice.need(results, ["leakage", "held"], label)
    target = corner.vdd if stored else 0.0
    if abs(held - target) > HELD * corner.vdd:
        raise CrosscheckError(f"{label}: {output} sits at {held:.3g} V, so the stored value was not held")
    return leakage
