"""Delay, slew and energy of the arcs through open logic."""

from dataclasses import dataclass, field

from ..sim import spice
from . import kinds, logic
from .testbench import HIGH, LOW, SETTLED, STEPS_A_RAMP, STEPS_A_WINDOW, CharacteriseError


UNATE = ("positive_unate", "negative_unate")


@dataclass(frozen=True)
class Arc:
    """One arc in one side state.

    sense is the arc's timing_sense, and state_sense is its sense in this side state. The two differ
    only in a non_unate arc, whose states each run with their own sense."""
    pin: str
    output: str
    sense: str
    side: tuple          # ((name, value), ...)
    state_sense: str

    def __post_init__(self):
        consistent = self.sense == "non_unate" or self.sense == self.state_sense
        if self.state_sense not in UNATE or not consistent:
            raise CharacteriseError(f"arc {self.label}: sense {self.sense} cannot hold {self.state_sense} "
                                    f"in a side state")

    @property
    def label(self):
        side = "_".join(f"{name}{int(value)}" for name, value in self.side)
        return f"{self.pin}_{self.output}" + (f"_{side}" if side else "")

    @property
    def output_edges(self):
        """The output edges that follow the input rise and the input fall in this side state."""
        return ("rise", "fall") if self.state_sense == "positive_unate" else ("fall", "rise")


def arcs(cell):
    kind = cell.kind
    if isinstance(kind, kinds.Latch):
        return [Arc(kind.data, kind.output, "positive_unate", ((kind.enable, True),), "positive_unate")]
    if not isinstance(kind, kinds.Combinational):
        return []
    found = []
    for output, function in sorted(kind.outputs.items()):
        for pin in function.inputs:
            sides, sense = logic.sensitising(function, pin)
            for side in sides:
                found.append(Arc(pin, output, sense, tuple(sorted(side.items())),
                                 logic.sense_in(function, pin, side)))
    return found


def arc_deck(cell, corner, arc, grid):
    """Every grid point of one arc in one process: input up, then down, per point."""
    # cell, sources and loads
    vdd = corner.vdd
    lines = [spice.header(corner, f"{cell.name} {arc.label} at {corner.name}")]
    lines.append(f".include {cell.netlist}")
    lines.append(".param slew=0.1n load=1f rise_at=1n fall_at=2n stop=3n")
    nodes, placed = spice.dut(cell, vdd)
    lines += placed
    source = f"v{nodes[arc.pin]}"
    lines.append(f"{source} {nodes[arc.pin]} 0 pwl(0 0 rise_at 0 {{rise_at+slew/{HIGH - LOW:g}}} {vdd:g} "
                 f"fall_at {vdd:g} {{fall_at+slew/{HIGH - LOW:g}}} 0)")
    for name, value in arc.side:
        lines.append(f"v{nodes[name]} {nodes[name]} 0 {vdd if value else 0:g}")
    for output in cell.output_pins:
        load = "load" if output == arc.output else "1f"
        lines.append(f"cload_{nodes[output]} {nodes[output]} 0 {{{load}}}")
    lines.append(".option reltol=1e-4 trtol=0.15 method=gear")
    lines.append(".control")

    # one transient a grid point
    out, pin = f"v({nodes[arc.output]})", f"v({nodes[arc.pin]})"
    first, second = arc.output_edges
    keys = []
    for i, j in grid.points:
        slew_ns, load_pf = grid.slews[i], grid.loads[j]
        edge = spice.ramp(slew_ns, LOW, HIGH)
        rise_at = 0.2 * grid.settle
        fall_at = rise_at + edge + grid.settle
        stop = fall_at + edge + grid.settle
        step = max(edge / STEPS_A_RAMP, stop / STEPS_A_WINDOW)
        tag = f"{i}_{j}"
        lines += [
            f"alterparam slew={slew_ns:.6g}n",
            f"alterparam load={load_pf * 1000:.6g}f",
            f"alterparam rise_at={rise_at:.6g}n",
            f"alterparam fall_at={fall_at:.6g}n",
            "reset",
            f"tran {step / 10:.4g}n {stop:.6g}n 0 {step:.4g}n",
        ]
        for index, (edge_in, edge_out, start, end) in enumerate(
                (("rise", first, rise_at, fall_at), ("fall", second, fall_at, stop))):
            edge_lines, edge_keys = measure_edge(f"{edge_out}_{tag}", index, pin, out, edge_in, edge_out,
                                                 start, end, source, vdd)
            lines += edge_lines
            keys += edge_keys
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), keys


def measure_edge(name, index, pin, out, edge_in, edge_out, start, end, source, vdd):
    """Control lines that measure one output edge in [start, end] ns, and the keys they print."""
    low, high = LOW * vdd, HIGH * vdd
    first_level, last_level = (low, high) if edge_out == "rise" else (high, low)
    lines = [
        f"meas tran tin_{index} when {pin}={vdd / 2:g} {edge_in}=1 from={start:.6g}n",
        f"meas tran tout_{index} when {out}={vdd / 2:g} {edge_out}=1 from={start:.6g}n",
        f"meas tran ta_{index} when {out}={first_level:g} {edge_out}=1 from={start:.6g}n",
        f"meas tran tb_{index} when {out}={last_level:g} {edge_out}=1 from={start:.6g}n",
        f"meas tran vend_{index} find {out} at={end * 0.999:.6g}n",
        f"meas tran istart_{index} find i(vvdd) at={start * 0.999:.6g}n",
        f"meas tran iend_{index} find i(vvdd) at={end * 0.999:.6g}n",
        f"meas tran qdd_{index} integ i(vvdd) from={start:.6g}n to={end:.6g}n",
        f"meas tran qin_{index} integ i({source}) from={start:.6g}n to={end:.6g}n",
        f"let delay_{index} = tout_{index} - tin_{index}",
        f"let slope_{index} = tb_{index} - ta_{index}",
        f"let before_{index} = tout_{index} - {start:.6g}e-9",
        f"let after_{index} = {end:.6g}e-9 - tout_{index}",
    ]
    keys = []
    for key, expression in (("delay", f"delay_{index}"), ("slew", f"slope_{index}"),
                            ("vend", f"vend_{index}"), ("istart", f"istart_{index}"),
                            ("iend", f"iend_{index}"), ("qdd", f"qdd_{index}"),
                            ("qin", f"qin_{index}"), ("before", f"before_{index}"),
                            ("after", f"after_{index}")):
        lines.append(spice.echo(f"{key}_{name}", expression))
        keys.append(f"{key}_{name}")
    return lines, keys


@dataclass
class ArcTables:
    delay: dict = field(default_factory=dict)        # edge -> {(i, j): ns}
    slew: dict = field(default_factory=dict)         # edge -> {(i, j): ns}
    energy: dict = field(default_factory=dict)       # edge -> {(i, j): pJ}
    charge: dict = field(default_factory=dict)       # input edge -> {(i, j): pF}


def edge_values(results, name, vdd, load_pf, edge_out, label, where):
    """Delay, slew, internal energy and input charge of one measured output edge."""
    keys = [f"{key}_{name}" for key in
            ("delay", "slew", "vend", "istart", "iend", "qdd", "qin", "before", "after")]
    delay, slope, vend, istart, iend, qdd, qin, before, after = spice.need(results, keys, label)
    target = vdd if edge_out == "rise" else 0.0
    if abs(vend - target) > SETTLED * vdd:
        raise CharacteriseError(f"{label}: the output did not settle at {where} "
                                f"({edge_out}, {vend:.3g} V); lengthen the settle window")
    if delay <= 0 or slope <= 0:
        raise CharacteriseError(f"{label}: negative delay or slew at {where} ({edge_out})")
    # The supply sources current, so its charge reads negative.
    drawn = -qdd - (-istart) * before - (-iend) * after
    energy = vdd * drawn
    if edge_out == "rise":
        energy -= load_pf * 1e-12 * vdd * vdd
    return delay * 1e9, slope * 1e9, energy * 1e12, abs(qin) / vdd * 1e12


def arc_tables(results, cell, corner, arc, grid, label):
    """Turn one run's results into tables, checking that every output settled."""
    tables = ArcTables()
    first, second = arc.output_edges
    for edge_in, edge_out in (("rise", first), ("fall", second)):
        for key in ("delay", "slew", "energy"):
            getattr(tables, key)[edge_out] = {}
        tables.charge[edge_in] = {}
        for i, j in grid.points:
            values = edge_values(results, f"{edge_out}_{i}_{j}", corner.vdd, grid.loads[j], edge_out, label,
                                 f"point {i},{j}")
            tables.delay[edge_out][(i, j)], tables.slew[edge_out][(i, j)], \
                tables.energy[edge_out][(i, j)], tables.charge[edge_in][(i, j)] = values
    return tables


def slowest(tables, label="arc"):
    """Per grid point, the slowest of the side states (and their largest slew and energy).

    Delay, slew and energy are kept by output edge, so in a non_unate arc the output rise of each
    state is the one that its own input edge produced."""
    if not tables:
        raise CharacteriseError(f"{label}: no side state to pick from")
    merged = ArcTables()
    for key in ("delay", "slew", "energy", "charge"):
        shape = points_of(getattr(tables[0], key))
        if any(points_of(getattr(table, key)) != shape for table in tables[1:]):
            raise CharacteriseError(f"{label}: the side states hold different {key} edges or grid points")
        combined = {}
        for table in tables:
            for edge, values in getattr(table, key).items():
                target = combined.setdefault(edge, {})
                for point, value in values.items():
                    target[point] = max(target.get(point, value), value)
        setattr(merged, key, combined)
    return merged


def points_of(table):
    return {edge: sorted(values) for edge, values in table.items()}
