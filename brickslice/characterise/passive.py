"""Flip-flop inputs that move no output."""

from dataclasses import dataclass, field

from ..sim import spice
from ..sim.spice import ramp
from . import kinds
from .sequential import stepped
from .testbench import CharacteriseError

HELD = 0.10             # Q must stay within 10% of its rail in every window
CAPACITANCE_SLEW = 2    # middle slew
KEYS = ("qdd", "qin", "istart", "iend", "before", "after", "qhigh", "qlow")


@dataclass(frozen=True)
class Window:
    pin: str
    edge: str
    state: tuple        # ((name, value), ...) held through the window, the Liberty when
    stored: bool        # the value Q holds
    start: float
    end: float

    @property
    def name(self):
        return f"{self.pin}_{self.edge}_" + "_".join(f"{name}{int(value)}" for name, value in self.state)


def schedule(kind, settle):
    """Clock edges, data edges and measured windows of one slew point, in ns.

    The clock captures D = 0 first, then each input toggles in turn with the other held, and after a
    capture of D = 1 the clock toggles once more. D and Q are equal whenever the clock moves."""
    # clock and data edges
    times = [settle * k for k in range(14)]
    capture, release = kind.capture, kinds.opposite(kind.capture)
    clock = [(times[k], capture if index % 2 == 0 else release) for index, k in enumerate((1, 2, 3, 6, 10, 11, 12))]
    data = [(times[k], "rise" if index % 2 == 0 else "fall") for index, k in enumerate((4, 5, 7, 8, 9))]

    # The master is open while the clock sits at open_level, before the capture edge.
    open_level = capture == "fall"

    # clock windows, then data windows
    windows = []
    for stored, (first, second) in ((False, (2, 3)), (True, (11, 12))):
        state = ((kind.data, stored), (kind.output, stored))
        windows += [Window(kind.clock, release, state, stored, times[first], times[first + 1]),
                    Window(kind.clock, capture, state, stored, times[second], times[second + 1])]
    for held, (first, second) in ((not open_level, (4, 5)), (open_level, (7, 8))):
        state = ((kind.clock, held),)
        windows += [Window(kind.data, "rise", state, False, times[first], times[first + 1]),
                    Window(kind.data, "fall", state, False, times[second], times[second + 1])]
    return clock, data, windows, times[13]


def deck(cell, corner, grid):
    """Every slew of the grid in one process, all windows of the schedule each."""
    kind, vdd = cell.kind, corner.vdd
    nodes, placed = spice.dut(cell, vdd)
    clock, data, output = nodes[kind.clock], nodes[kind.data], nodes[kind.output]
    clock_edges, data_edges, windows, stop = schedule(kind, grid.settle)
    lines = [spice.header(corner, f"{cell.name} inputs that move no output at {corner.name}"),
             f".include {cell.netlist}", ".param slew=0.1n"] + placed
    lines.append(f"v{clock} {clock} 0 {stepped(clock_edges, kind.capture == 'fall', vdd)}")
    lines.append(f"v{data} {data} 0 {stepped(data_edges, False, vdd)}")
    lines.append(f"cload_{output} {output} 0 {grid.loads[0] * 1000:g}f")
    lines += [".option reltol=1e-4 trtol=0.15 method=gear", ".control"]

    # one transient a slew
    keys = []
    for i, slew_ns in enumerate(grid.slews):
        step = max(ramp(slew_ns) / 10, stop / 1000)
        lines += [f"alterparam slew={slew_ns:.6g}n", "reset", f"tran {step / 10:.4g}n {stop:.6g}n 0 {step:.4g}n"]
        for index, window in enumerate(windows):
            pin, start, end = nodes[window.pin], window.start, window.end
            lines += [
                f"meas tran tin{index} when v({pin})={vdd / 2:g} {window.edge}=1 from={start:.6g}n",
                f"meas tran istart{index} find i(vvdd) at={start * 0.999:.6g}n",
                f"meas tran iend{index} find i(vvdd) at={end * 0.999:.6g}n",
                f"meas tran qdd{index} integ i(vvdd) from={start:.6g}n to={end:.6g}n",
                f"meas tran qin{index} integ i(v{pin}) from={start:.6g}n to={end:.6g}n",
                f"meas tran qhigh{index} max v({output}) from={start:.6g}n to={end:.6g}n",
                f"meas tran qlow{index} min v({output}) from={start:.6g}n to={end:.6g}n",
                f"let before{index} = tin{index} - {start:.6g}e-9",
                f"let after{index} = {end:.6g}e-9 - tin{index}",
            ]
            for key in KEYS:
                lines.append(spice.echo(f"{key}_{window.name}_{i}", f"{key}{index}"))
                keys.append(f"{key}_{window.name}_{i}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), keys


@dataclass
class PassiveTables:
    energy: dict = field(default_factory=dict)      # (pin, state) -> edge -> {slew index: pJ}
    capacitance: dict = field(default_factory=dict)  # edge -> pF of the data pin with the master open


def tables(results, cell, corner, grid, label):
    kind, vdd = cell.kind, corner.vdd
    _, _, windows, _ = schedule(kind, grid.settle)
    found = PassiveTables()
    open_level = kind.capture == "fall"
    for window in windows:
        energies = found.energy.setdefault((window.pin, window.state), {}).setdefault(window.edge, {})
        for i in range(len(grid.slews)):
            qdd, qin, istart, iend, before, after, high, low = spice.need(
                results, [f"{key}_{window.name}_{i}" for key in KEYS], label)

            # Q held on its rail
            rail = vdd if window.stored else 0.0
            if max(abs(high - rail), abs(low - rail)) > HELD * vdd:
                raise CharacteriseError(f"{label}: {kind.output} left {rail:g} V while {window.pin} moved "
                                        f"({window.name}, slew {grid.slews[i]:g} ns)")
            # The supply sources current, so its charge reads negative.
            energies[i] = vdd * (-qdd - (-istart) * before - (-iend) * after) * 1e12

            # D's capacitance is taken with the master open (CLK = 0 in a rising flip-flop), because D then
            # also drives the master's storage node. That is the larger load, and the one D sees in setup.
            if window.pin == kind.data and dict(window.state)[kind.clock] == open_level and i == CAPACITANCE_SLEW:
                found.capacitance[window.edge] = abs(qin) / vdd * 1e12
    if set(found.capacitance) != {"rise", "fall"}:
        raise CharacteriseError(f"{label}: no charge of {kind.data} with the master open")
    return found
