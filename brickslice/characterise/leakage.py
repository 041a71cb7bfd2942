"""Leakage from operating points."""

from pathlib import Path

from .. import GROUND, POWER
from ..sim import spice
from . import kinds, logic
from .testbench import CharacteriseError

# The default gmin of 1e-12 S passes 0.6 pA at 0.60 V, as much as the leakage itself.
OPTIONS = ".option reltol=1e-6 abstol=1e-15 gmin=1e-15 itl1=1000"
HELD = 0.10             # the stored value must sit within 10% of its rail


def deck(cell, corner):
    if isinstance(cell.kind, kinds.FlipFlop):
        raise CharacteriseError(f"{cell.name}: a flip-flop's leakage takes a write and a hold run "
                                "(stored_leakage)")
    return input_deck(cell, corner)


def state_key(state):
    return "leak_" + ("_".join(f"{pin}{int(value)}" for pin, value in state.items()) or "none")


def input_deck(cell, corner):
    nodes, placed = spice.dut(cell, corner.vdd)
    lines = [spice.header(corner, f"{cell.name} leakage at {corner.name}"), f".include {cell.netlist}"] + placed
    for pin in cell.inputs:
        lines.append(f"v{nodes[pin]} {nodes[pin]} 0 0")
    lines += [OPTIONS, ".control"]
    keys = []
    outputs = cell.output_pins if isinstance(cell.kind, kinds.Combinational) else []
    # A closed latch has two states for each input state, so its leakage is taken while open.
    states = [state for state in logic.states(cell.inputs)
              if not isinstance(cell.kind, kinds.Latch) or state[cell.kind.enable]]
    for state in states:
        for pin, value in state.items():
            lines.append(f"alter v{nodes[pin]} dc={corner.vdd if value else 0:g}")
        lines.append("op")
        key = state_key(state)
        # Inputs held high feed gate leakage, so every source's power counts.
        drawn = [f"{corner.vdd:g}*i(vvdd)"] + [f"{corner.vdd:g}*i(v{nodes[pin]})"
                                             for pin, value in state.items() if value]
        lines.append(f"let {key} = -({' + '.join(drawn)})")
        lines.append(spice.echo(key, key))
        for output in outputs:
            lines += [f"let {key}_{output} = v({nodes[output]})", spice.echo(f"{key}_{output}", f"{key}_{output}")]
        keys.append((state, key))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), keys


def inner_nets(cell):
    """Nets inside the cell's subcircuit that are not ports, in lower case."""
    try:
        text = Path(cell.netlist).read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{cell.netlist}: no extracted netlist (run make extract)") from None
    try:
        ports, lines = spice.subckt_body(text, cell.name, cell.netlist)
        nets = spice.element_nets(lines, cell.netlist)
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None
    return sorted(nets - {port.lower() for port in ports})


def stored_states(kind):
    return list(logic.states([kind.clock, kind.data, kind.output]))


def placed_copy(cell, index, supply):
    """Instance index of the cell, with its own clock and data nodes and the given supply node."""
    nodes = {port: f"{port.lower()}{index}" for port in cell.ports}
    nodes[POWER], nodes[GROUND] = supply, "0"
    return nodes, f"xstate{index} {' '.join(nodes[port] for port in cell.ports)} {cell.name}"


def write_deck(cell, corner, grid, nets):
    """A transient that writes each stored state into its own copy of the cell and prints every net.

    A DC sweep through the capture edge is no way to write a state, because at a static mid-rail
    clock both latches conduct, and at tt_1p20V_m40C the slave's old value won against the master."""
    kind, vdd, settle = cell.kind, corner.vdd, grid.settle
    edge = spice.ramp(grid.slews[0])
    before = kind.capture == "fall"
    lines = [spice.header(corner, f"{cell.name} stored states written at {corner.name}"),
             f".include {cell.netlist}", f"vvdd vdd 0 {vdd:g}"]

    # one copy a stored state
    printed = []
    for index, state in enumerate(stored_states(kind)):
        nodes, instance = placed_copy(cell, index, "vdd")
        clock_end, data_start, data_end = state[kind.clock], state[kind.output], state[kind.data]
        clock = [(0, before), (settle, before), (settle + edge, not before), (2 * settle, not before),
                 (2 * settle + edge, clock_end)]
        data = [(0, data_start), (3 * settle, data_start), (3 * settle + edge, data_end)]
        lines.append(instance)
        for pin, points in ((kind.clock, clock), (kind.data, data)):
            wave = " ".join(f"{time:.6g}n {vdd if high else 0:g}" for time, high in points)
            lines.append(f"v{nodes[pin]} {nodes[pin]} 0 pwl({wave})")
        printed += [(f"w{index}_{net}", f"v(xstate{index}.{net})") for net in nets]
        printed.append((f"w{index}_{kind.output.lower()}", f"v({nodes[kind.output]})"))
    stop = 4 * settle
    lines += [".option reltol=1e-4 method=gear", ".control",
              f"tran {edge / 10:.4g}n {stop:.6g}n 0 {max(edge, stop / 400):.4g}n"]

    # last value of every net
    for key, vector in printed:
        lines += [f"let {key} = {vector}[length({vector}) - 1]", spice.echo(key, key)]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), [key for key, _ in printed]


def hold_deck(cell, corner, nets, written):
    """One operating point of every state at once, each copy started from the nets its write left."""
    kind, vdd = cell.kind, corner.vdd
    lines = [spice.header(corner, f"{cell.name} leakage at {corner.name}"), f".include {cell.netlist}"]

    # one copy a state
    keys, guesses = [], []
    for index, state in enumerate(stored_states(kind)):
        nodes, instance = placed_copy(cell, index, f"vdd{index}")
        lines += [instance, f"vvdd{index} vdd{index} 0 {vdd:g}"]
        for pin in (kind.clock, kind.data):
            lines.append(f"v{nodes[pin]} {nodes[pin]} 0 {vdd if state[pin] else 0:g}")
        guesses += [f"v(xstate{index}.{net})={written[f'w{index}_{net}']:.6g}" for net in nets]
        guesses.append(f"v({nodes[kind.output]})={written[f'w{index}_{kind.output.lower()}']:.6g}")
        key = state_key(state)
        drawn = [f"{vdd:g}*i(vvdd{index})"] + [f"{vdd:g}*i(v{nodes[pin]})" for pin in (kind.clock, kind.data)
                                              if state[pin]]
        keys.append((state, key, drawn, nodes[kind.output]))

    # one operating point for all
    lines += [f".nodeset {guess}" for guess in guesses]
    lines += [OPTIONS, ".control", "op"]
    for state, key, drawn, output in keys:
        lines += [f"let {key} = -({' + '.join(drawn)})", spice.echo(key, key),
                  f"let {key}_q = v({output})", spice.echo(f"{key}_q", f"{key}_q")]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), [(state, key) for state, key, _, _ in keys]


def written_states(results, cell, corner, label):
    """Every net's value at the end of the write. A state that Q does not show was not written."""
    output = cell.kind.output.lower()
    for index, state in enumerate(stored_states(cell.kind)):
        (held,) = spice.need(results, [f"w{index}_{output}"], label)
        target = corner.vdd if state[cell.kind.output] else 0.0
        if abs(held - target) > HELD * corner.vdd:
            raise CharacteriseError(f"{label}: writing {logic.when(state)} left {cell.kind.output} at "
                                    f"{held:.3g} V")
    return results


def stored_leakage(cell, corner, grid, folder, label):
    """Leakage of a flip-flop in every clock, data and stored state, from a write and an operating point."""
    nets = inner_nets(cell)
    deck, keys = write_deck(cell, corner, grid, nets)
    results = spice.run(deck, Path(folder) / "write", label)
    written = written_states(dict(zip(keys, spice.need(results, keys, label))), cell, corner, label)
    deck, keys = hold_deck(cell, corner, nets, written)
    results = spice.run(deck, Path(folder) / "hold", label)
    return values(results, cell, corner, keys, label)


def values(results, cell, corner, keys, label):
    """(state, watts) of each state. A flip-flop whose Q left the stored value fails."""
    found = list(zip((state for state, _ in keys), spice.need(results, [key for _, key in keys], label)))
    if isinstance(cell.kind, kinds.Combinational):
        for state, key in keys:
            settled_outputs(results, cell, corner, state, key, label)
    if isinstance(cell.kind, kinds.FlipFlop):
        output = cell.kind.output
        for state, key in keys:
            (held,) = spice.need(results, [f"{key}_q"], label)
            target = corner.vdd if state[output] else 0.0
            if abs(held - target) > HELD * corner.vdd:
                raise CharacteriseError(f"{label}: the operating point of {logic.when(state)} holds "
                                        f"{output} at {held:.3g} V, so the stored value was lost")
    return found


def settled_outputs(results, cell, corner, state, key, label):
    """A combinational operating point must put every output within 10% of the rail its function names."""
    for output, function in sorted(cell.kind.outputs.items()):
        (level,) = spice.need(results, [f"{key}_{output}"], label)
        target = corner.vdd if function(state) else 0.0
        if abs(level - target) > HELD * corner.vdd:
            where = f" with {logic.when(state)}" if state else ""
            raise CharacteriseError(f"{label}: the operating point{where} holds {output} at {level:.3g} V, "
                                    f"not at the {target:g} V of its function {function.text!r}")
