"""The tau study at the CI corners (make study) and the dff_tau bench of signoff run."""

import argparse
import concurrent.futures
import os
import sys
import time
from pathlib import Path

from ..sim import spice
from . import divergence, fit, record, tau

BUDGET = 120        # CPU-s a corner for the fit and the small-signal estimate together
FIGURES = ("tau_ns", "tau_rise_ns", "tau_fall_ns", "t0_rise_ns", "t0_fall_ns", "steepest_decade_tau_rise_ns",
           "steepest_decade_tau_fall_ns", "t_meta_rise_ns", "t_meta_fall_ns", "floor_rise_fs", "floor_fall_fs",
           "settled_rise", "settled_fall", "tau_divergence_ns")


class StudyError(Exception):
    pass


def workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def timed(function, *arguments):
    """The result and the ngspice CPU-seconds of one job, run in a pool thread."""
    spent = spice.child_seconds()
    result = function(*arguments)
    return result, spice.child_seconds() - spent


def study(corners, netlist, folder=None, progress=print):
    """Figures and CPU-seconds of every corner. The setups run first, then both edges of every corner,
    slowest corners first, each a job of its own."""
    netlist, folder = Path(netlist), Path(record.STUDY if folder is None else folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        # relaxed delay and divergence tau
        setups = {corner.name: pool.submit(timed, tau.setup, corner, netlist, folder / corner.name)
                  for corner in corners}
        bases, cpu = {}, {}
        for corner in corners:
            bases[corner.name], cpu[corner.name] = setups[corner.name].result()

        # both edges
        order = sorted(corners, key=lambda corner: -bases[corner.name].tau_divergence)
        jobs = {(corner.name, edge): pool.submit(timed, tau.measure_edge, corner, netlist, None,
                                                 folder / corner.name, edge, bases[corner.name].tau_divergence,
                                                 bases[corner.name].relaxed)
                for corner in order for edge in tau.EDGES}
        results = {}
        for corner in order:
            edges = {}
            for edge in tau.EDGES:
                edges[edge], seconds = jobs[(corner.name, edge)].result()
                cpu[corner.name] += seconds
            base = bases[corner.name]
            results[corner.name] = tau.figures(corner, edges, base.tau_divergence, base.relaxed)
            progress(line(corner.name, results[corner.name], cpu[corner.name]))
    return results, cpu


def line(name, values, cpu):
    return (f"study: {name}: tau {values['tau_ns']:.4g} ns (D {values['worse_edge']}), "
            f"divergence {values['tau_divergence_ns']:.4g} ns, floor {values['floor_rise_fs']:.3g} and "
            f"{values['floor_fall_fs']:.3g} fs, {cpu:.1f} CPU-s")


def corners_named(names):
    corners = {corner.name: corner for corner in spice.load_corners()}
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise StudyError(f"no corner {', '.join(unknown)} in {spice.LIMITS}")
    return [corners[name] for name in names] if names else list(corners.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brickslice.study tau")
    parser.add_argument("--corner", action="append", default=[], help="a CI corner (all twelve without it)")
    parser.add_argument("--netlist", type=Path, default=divergence.NETLIST)
    parser.add_argument("--bench", action="store_true", help="time the study at the given corners")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        corners = corners_named(arguments.corner)
        netlist_digest = record.netlist_hash(arguments.netlist, tau.CELL)
        sources_digest = record.sources_hash()
        results, cpu = study(corners, arguments.netlist)
        for name, values in results.items():
            record.write(name, netlist_digest, sources_digest, values, cpu[name])
    except (StudyError, record.RecordError, tau.TauError, fit.FitError, divergence.MetastabilityError,
            spice.SpiceError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 2
    total = sum(cpu.values())
    print(f"study: {len(corners)} corners, {total:.1f} CPU-s, {time.monotonic() - started:.1f} s wall")
    if arguments.bench:
        for name in cpu:
            verdict = "within" if cpu[name] <= BUDGET else "over"
            print(f"bench: study of {tau.CELL} at {name}: {cpu[name]:.1f} CPU-s a corner, {verdict} "
                  f"the budget of {BUDGET} for the fit and the estimate")
    return 0


# the signoff bench

def environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise StudyError(f"{', '.join(missing)} not set (the bench runs under signoff run)")
    return [os.environ[name] for name in names]


def signoff_main(argv=None):
    """Figures of the netlist that signoff gives, reused from make study when both hashes match."""
    argparse.ArgumentParser(prog="python -m brickslice.study dff-tau").parse_args(argv)
    try:
        name, netlist, header, folder = environment(["SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_HEADER",
                                                      "SIGNOFF_DIR"])
        (corner,) = corners_named([name])
        given = {"SIGNOFF_VDD": corner.vdd, "SIGNOFF_TEMP": corner.temp}
        for key, value in given.items():
            if key in os.environ and float(os.environ[key]) != value:
                raise StudyError(f"{key}={os.environ[key]} differs from {name} in {spice.LIMITS}")
        values, reason = record.reusable(name, record.netlist_hash(netlist, tau.CELL), record.sources_hash())
        if values is None:
            print(f"dff_tau: simulating {name}, because {reason}")
            values, cpu = tau.measure(corner, netlist, Path(folder) / "study", header)
            print(f"dff_tau: {cpu:.1f} CPU-s")
        else:
            print(f"dff_tau: {name} reused from {record.path_for(name)}")
        for key in FIGURES:
            if key not in values:
                raise StudyError(f"the figures of {name} have no {key}")
            print(f"{key} = {values[key]:.6g}")
        print(f"dff_tau: the D {values['worse_edge']} gives the larger tau")
    except (StudyError, record.RecordError, tau.TauError, fit.FitError, divergence.MetastabilityError,
            spice.SpiceError) as error:
        print(f"dff_tau: {error}", file=sys.stderr)
        return 1
    return 0
