"""Characterisation of the extracted cells: delay, slew, energy, pin capacitance and leakage tables."""

import argparse
import concurrent.futures
import os
import re
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, logic, read_toml, spice
from .recipe import GROUND, POWER

BUILD = ROOT / "build"
CELLS = ROOT / "cells"
KINDS = ("combinational", "physical")

# Index grids per supply (ns and pF). Delays at 0.60 V are about thirty times longer.
GRIDS = {
    1.2: {"slews": (0.02, 0.06, 0.2, 0.6, 1.5), "loads": (0.001, 0.004, 0.012, 0.03, 0.06), "settle": 6.0},
    0.6: {"slews": (0.1, 0.4, 1.5, 5.0, 15.0), "loads": (0.001, 0.004, 0.012, 0.03, 0.06), "settle": 200.0},
}
LOW, HIGH = 0.2, 0.8
STEPS_A_RAMP = 10
STEPS_A_WINDOW = 1000
SETTLED = 0.05


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple
    settle: float

    @property
    def points(self):
        return [(i, j) for i in range(len(self.slews)) for j in range(len(self.loads))]


def grid_for(corner):
    try:
        return Grid(**GRIDS[round(corner.vdd, 3)])
    except KeyError:
        raise CharacteriseError(f"{corner.name}: no index grid for {corner.vdd:g} V") from None


@dataclass
class Cell:
    name: str
    kind: str
    outputs: dict                # pin -> logic.Function
    ports: list = field(default_factory=list)
    netlist: Path = None

    @property
    def inputs(self):
        names = set()
        for function in self.outputs.values():
            names.update(function.inputs)
        return sorted(names)


def load_cell(name, netlist_folder=BUILD / "extracted"):
    path = CELLS / name / "function.toml"
    data = read_toml(path, CharacteriseError, "function description")
    kind = data.get("kind")
    if kind not in KINDS:
        raise CharacteriseError(f"{path}: kind must be one of {', '.join(KINDS)}")
    try:
        outputs = {pin: logic.Function(text) for pin, text in data.get("output", {}).items()}
    except logic.LogicError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if kind == "combinational" and not outputs:
        raise CharacteriseError(f"{path}: a combinational cell needs an [output] function")
    cell = Cell(name, kind, outputs)
    cell.netlist = Path(netlist_folder) / f"{name}.spice"
    cell.ports = ports_of(cell.netlist, name)
    for pin in cell.inputs + list(outputs):
        if pin not in cell.ports:
            raise CharacteriseError(f"{cell.netlist}: {name} has no port {pin}")
    return cell


def ports_of(netlist, name):
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{netlist}: no extracted netlist (run make extract)") from None
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{netlist}: no .subckt {name}")
    return match.group(1).split()


# arcs


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    side: tuple          # ((name, value), ...)

    @property
    def label(self):
        side = "_".join(f"{name}{int(value)}" for name, value in self.side)
        return f"{self.pin}_{self.output}" + (f"_{side}" if side else "")


def arcs(cell):
    found = []
    for output, function in sorted(cell.outputs.items()):
        for pin in function.inputs:
            sides, sense = logic.sensitising(function, pin)
            if sense == "non_unate":
                raise CharacteriseError(f"{cell.name}: arc {pin} to {output} is not unate")
            for side in sides:
                found.append(Arc(pin, output, sense, tuple(sorted(side.items()))))
    return found


def ramp(slew):
    return slew / (HIGH - LOW)


def arc_deck(cell, corner, arc, grid):
    """Every grid point of one arc in one process: input up, then down, per point."""
    vdd = corner.vdd
    lines = [spice.header(corner, f"{cell.name} {arc.label} at {corner.name}")]
    lines.append(f".include {cell.netlist}")
    lines.append(".param slew=0.1n load=1f rise_at=1n fall_at=2n stop=3n")
    nodes = {port: port.lower() for port in cell.ports}
    lines.append("xdut " + " ".join(nodes[port] for port in cell.ports) + f" {cell.name}")
    lines.append(f"vvdd {nodes[POWER]} 0 {vdd:g}")
    lines.append(f"vvss {nodes[GROUND]} 0 0")
    source = f"v{nodes[arc.pin]}"
    lines.append(f"{source} {nodes[arc.pin]} 0 pwl(0 0 rise_at 0 {{rise_at+slew/{HIGH - LOW:g}}} {vdd:g} "
                 f"fall_at {vdd:g} {{fall_at+slew/{HIGH - LOW:g}}} 0)")
    for name, value in arc.side:
        lines.append(f"v{nodes[name]} {nodes[name]} 0 {vdd if value else 0:g}")
    for output in cell.outputs:
        load = "load" if output == arc.output else "1f"
        lines.append(f"cload_{nodes[output]} {nodes[output]} 0 {{{load}}}")
    lines.append(".option reltol=1e-4 trtol=0.15 method=gear")
    lines.append(".control")

    out, pin = f"v({nodes[arc.output]})", f"v({nodes[arc.pin]})"
    first, second = ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")
    keys = []
    for i, j in grid.points:
        slew_ns, load_pf = grid.slews[i], grid.loads[j]
        edge = ramp(slew_ns)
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
            name = f"{edge_out}_{tag}"
            low, high = LOW * vdd, HIGH * vdd
            first_level, last_level = (low, high) if edge_out == "rise" else (high, low)
            lines += [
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
            for key, expression in (("delay", f"delay_{index}"), ("slew", f"slope_{index}"),
                                    ("vend", f"vend_{index}"), ("istart", f"istart_{index}"),
                                    ("iend", f"iend_{index}"), ("qdd", f"qdd_{index}"),
                                    ("qin", f"qin_{index}"), ("before", f"before_{index}"),
                                    ("after", f"after_{index}")):
                lines.append(spice.echo(f"{key}_{name}", expression))
                keys.append(f"{key}_{name}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), keys


@dataclass
class ArcTables:
    delay: dict = field(default_factory=dict)        # edge -> {(i, j): ns}
    slew: dict = field(default_factory=dict)         # edge -> {(i, j): ns}
    energy: dict = field(default_factory=dict)       # edge -> {(i, j): pJ}
    charge: dict = field(default_factory=dict)       # input edge -> {(i, j): pF}


def arc_tables(results, cell, corner, arc, grid, label):
    """Turn one run's results into tables, checking that every output settled."""
    vdd = corner.vdd
    tables = ArcTables()
    first, second = ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")
    for edge_in, edge_out in (("rise", first), ("fall", second)):
        for key in ("delay", "slew", "energy"):
            getattr(tables, key)[edge_out] = {}
        tables.charge[edge_in] = {}
        for i, j in grid.points:
            name = f"{edge_out}_{i}_{j}"
            keys = [f"{key}_{name}" for key in
                    ("delay", "slew", "vend", "istart", "iend", "qdd", "qin", "before", "after")]
            delay, slope, vend, istart, iend, qdd, qin, before, after = spice.need(results, keys, label)
            target = vdd if edge_out == "rise" else 0.0
            if abs(vend - target) > SETTLED * vdd:
                raise CharacteriseError(f"{label}: {arc.output} did not settle at point {i},{j} "
                                        f"({edge_out}, {vend:.3g} V); lengthen the settle window")
            if delay <= 0 or slope <= 0:
                raise CharacteriseError(f"{label}: negative delay or slew at point {i},{j} ({edge_out})")
            # The supply sources current, so its charge reads negative.
            drawn = -qdd - (-istart) * before - (-iend) * after
            energy = vdd * drawn
            if edge_out == "rise":
                energy -= grid.loads[j] * 1e-12 * vdd * vdd
            tables.delay[edge_out][(i, j)] = delay * 1e9
            tables.slew[edge_out][(i, j)] = slope * 1e9
            tables.energy[edge_out][(i, j)] = energy * 1e12
            tables.charge[edge_in][(i, j)] = abs(qin) / vdd * 1e12
    return tables


def slowest(tables):
    """Per grid point, the slowest of the side states (and their largest slew and energy)."""
    if not tables:
        raise CharacteriseError("no side state to pick from")
    merged = ArcTables()
    for key in ("delay", "slew", "energy", "charge"):
        combined = {}
        for table in tables:
            for edge, values in getattr(table, key).items():
                target = combined.setdefault(edge, {})
                for point, value in values.items():
                    target[point] = max(target.get(point, value), value)
        setattr(merged, key, combined)
    return merged


def leakage_deck(cell, corner):
    nodes = {port: port.lower() for port in cell.ports}
    lines = [spice.header(corner, f"{cell.name} leakage at {corner.name}"), f".include {cell.netlist}"]
    lines.append("xdut " + " ".join(nodes[port] for port in cell.ports) + f" {cell.name}")
    lines.append(f"vvdd {nodes[POWER]} 0 {corner.vdd:g}")
    lines.append(f"vvss {nodes[GROUND]} 0 0")
    for pin in cell.inputs:
        lines.append(f"v{nodes[pin]} {nodes[pin]} 0 0")
    # The default gmin of 1e-12 S passes 0.6 pA at 0.60 V, as much as the leakage itself.
    lines += [".option reltol=1e-6 abstol=1e-15 gmin=1e-15 itl1=1000", ".control"]
    keys = []
    for state in logic.states(cell.inputs):
        for pin, value in state.items():
            lines.append(f"alter v{nodes[pin]} dc={corner.vdd if value else 0:g}")
        lines.append("op")
        key = "leak_" + ("_".join(f"{pin}{int(value)}" for pin, value in state.items()) or "none")
        # Inputs held high feed gate leakage, so every source's power counts.
        drawn = [f"{corner.vdd:g}*i(vvdd)"] + [f"{corner.vdd:g}*i(v{nodes[pin]})"
                                             for pin, value in state.items() if value]
        lines.append(f"let {key} = -({' + '.join(drawn)})")
        lines.append(spice.echo(key, key))
        keys.append((state, key))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), keys


# jobs


@dataclass
class Job:
    cell: Cell
    corner: spice.Corner
    kind: str
    arc: Arc = None

    @property
    def label(self):
        what = self.arc.label if self.arc else self.kind
        return f"{self.cell.name} {self.corner.name} {what}"

    @property
    def folder(self):
        what = self.arc.label if self.arc else self.kind
        return BUILD / "char" / self.cell.name / self.corner.name / what


def run_job(job):
    if job.kind == "leakage":
        deck, keys = leakage_deck(job.cell, job.corner)
        results = spice.run(deck, job.folder, job.label)
        values = spice.need(results, [key for _, key in keys], job.label)
        return job, list(zip((state for state, _ in keys), values)), 1
    grid = grid_for(job.corner)
    deck, _ = arc_deck(job.cell, job.corner, job.arc, grid)
    results = spice.run(deck, job.folder, job.label)
    return job, arc_tables(results, job.cell, job.corner, job.arc, grid, job.label), len(grid.points)


@dataclass
class CellResult:
    cell: Cell
    corner: spice.Corner
    grid: Grid
    arcs: dict = field(default_factory=dict)      # (pin, output) -> (sense, ArcTables)
    leakage: list = field(default_factory=list)   # (state, watts)


def jobs_for(cells, corners):
    jobs = []
    for corner in corners:
        for cell in cells:
            if cell.kind != "combinational":
                continue
            jobs += [Job(cell, corner, "arc", arc) for arc in arcs(cell)]
            jobs.append(Job(cell, corner, "leakage"))
    return jobs


def workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def characterise(cells, corners, report=print):
    jobs = jobs_for(cells, corners)
    results = {(cell.name, corner.name): CellResult(cell, corner, grid_for(corner))
               for cell in cells for corner in corners}
    per_arc = {}
    transients = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(run_job, job) for job in jobs]
        for future in concurrent.futures.as_completed(futures):
            try:
                job, value, count = future.result()
            except (spice.SpiceError, CharacteriseError) as error:
                for other in futures:
                    other.cancel()
                raise CharacteriseError(str(error)) from None
            result = results[(job.cell.name, job.corner.name)]
            if job.kind == "leakage":
                result.leakage = value
            else:
                key = (job.cell.name, job.corner.name, job.arc.pin, job.arc.output)
                per_arc.setdefault(key, (job.arc.sense, []))[1].append(value)
            transients += count
    for (cell, corner, pin, output), (sense, tables) in per_arc.items():
        results[(cell, corner)].arcs[(pin, output)] = (sense, slowest(tables))
    return results, transients


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    from . import draw
    from .views import liberty

    parser = argparse.ArgumentParser(prog="python -m brickslice.characterise")
    parser.add_argument("--corner", action="append", help="corner name (default: every locked corner)")
    parser.add_argument("--cell", action="append", help="cell name (default: every cell)")
    parser.add_argument("--bench", action="store_true", help="time one corner and project the library")
    parser.add_argument("--out", type=Path, default=BUILD / "lib")
    arguments = parser.parse_args(argv)

    start, cpu = time.monotonic(), cpu_seconds()
    try:
        corners = spice.load_corners()
        if arguments.corner:
            known = {corner.name: corner for corner in corners}
            unknown = [name for name in arguments.corner if name not in known]
            if unknown:
                raise CharacteriseError(f"unknown corners {unknown}")
            corners = [known[name] for name in arguments.corner]
        if arguments.bench:
            corners = corners[:1] if not arguments.corner else corners
        names = arguments.cell or draw.cell_names()
        cells = [load_cell(name) for name in names]
        results, transients = characterise(cells, corners)
        if not arguments.bench:
            for corner in corners:
                liberty.write_library([results[(cell.name, corner.name)] for cell in cells], corner,
                                      arguments.out / f"brickslice_{corner.name}.lib")
    except (CharacteriseError, spice.SpiceError, liberty.LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    used = cpu_seconds() - cpu
    print(f"characterise: {len(cells)} cells at {len(corners)} corners, {transients} transients, "
          f"{used:.1f} CPU-s, {time.monotonic() - start:.1f} s wall")
    if arguments.bench:
        bench_report(cells, corners, transients, used)
    return 0


# Arc runs (an arc in one side state) of the core library; the latch and flip-flop count their
# delay arcs only, because their setup and hold bisections are not built yet.
CORE_ARC_RUNS = {
    "bs_inv_x1": 1, "bs_inv_x2": 1, "bs_buf_x4": 1, "bs_nand2_x1": 2, "bs_aoi21_x1": 5,
    "bs_mux2_x1": 6, "bs_tielo": 0, "bs_tiehi": 0, "bs_tap": 0, "bs_latch_x1": 3, "bs_dff_x1": 3,
}
BUDGET = 200.0


def bench_report(cells, corners, transients, used):
    per_corner = used / len(corners)
    rate = transients / used if used else float("inf")
    measured_runs = sum(len(arcs(cell)) for cell in cells if cell.kind == "combinational")
    per_run = per_corner / measured_runs if measured_runs else 0.0
    runs = sum(CORE_ARC_RUNS.values())
    projected = per_run * runs
    print(f"bench: {per_corner:.2f} CPU-s a corner for {', '.join(cell.name for cell in cells)}")
    print(f"bench: {rate:.1f} transients a CPU-s")
    print(f"bench: {per_run:.2f} CPU-s an arc run with its share of leakage; the core library's {runs} "
          f"arc runs project to {projected:.1f} CPU-s a corner against a budget of {BUDGET:.0f}")
    print("bench: not projected: the setup and hold bisections of bs_latch_x1 and bs_dff_x1")


if __name__ == "__main__":
    sys.exit(main())
