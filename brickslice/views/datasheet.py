"""python -m brickslice.views datasheets: one page a cell, from its built views."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, read_text, read_toml
from ..characterise import kinds, logic
from ..sim import spice
from ..study import mtbf, report, table
from ..study.dff_tau import StudyError, commit
from . import layout_svg
from .liberty_reader import (LEAKAGE_UNITS, LibertyReadError, liberty_constraint, liberty_energy, numbers,
                             parse_liberty, table_value)
from .sheet_sources import DatasheetError, comparison_row, mtbf_rows, rail_bench, read_macro, read_site

COMMAND = "python -m brickslice.views datasheets"
CORNERS = ("tt_1p20V_27C", "tt_0p60V_27C", "ss_0p60V_m40C")
CAPACITANCE_CORNERS = ("tt_1p20V_27C", "tt_0p60V_27C")
POINT = 2               # grid index of the input slew and load
CONSTRAINT_POINT = 1    # grid index of the data and clock slews
ARC_TYPES = ("combinational", "rising_edge", "falling_edge")
EDGES = ("rise", "fall")

# The report prints log10 MTBF to two decimals from unrounded figures, and the shipped table and the
# report's setup carry six and four digits, so a page may differ from the report by its rounding and a
# little more. A report from another run differs by far more.
MTBF_AGREEMENT = 0.015

PURPOSE = {
    "tap": "It holds the well and substrate ties that the logic cells leave out, an ntap1 under VDD and a "
           "ptap1 under VSS. The slice generator places one at every second bit boundary, so every "
           "diffusion of a row stays within the latch-up distance of a tie (`doc/tech.rst`).",
    "fill": "It holds only what every cell carries across its sides (the rails, NWell and pSD), and fills "
            "the gaps of a row so that the rails and wells run on.",
}


@dataclass
class Sources:
    root: Path
    gds: Path
    lef: Path
    lib: Path
    comparison: Path
    metastability_table: Path
    metastability_report: Path
    config: Path
    limits: Path

    @classmethod
    def under(cls, root=ROOT):
        root = Path(root)
        return cls(root, root / "build" / "gds", root / "build" / "lef", root / "build" / "lib",
                   root / "doc" / "comparison.md", root / "lib" / "brickslice_metastability.csv",
                   root / "doc" / "metastability.md", root / "signoff" / "brickslice.toml",
                   root / "signoff" / "brickslice.limits.toml")

    def shown(self, path):
        path = Path(path)
        return str(path.relative_to(self.root)) if path.is_relative_to(self.root) else str(path)


def agrees(computed, printed):
    """Whether a log10 MTBF computed here matches the report's printed one."""
    return abs(computed - printed) <= MTBF_AGREEMENT


def figure(value):
    return "none" if value is None else f"{value:.4g}"


def row(*fields):
    return "| " + " | ".join(str(field) for field in fields) + " |"


def rule(columns):
    return "|" + "---|" * columns


def table_lines(header, rows):
    return [row(*header), rule(len(header))] + [row(*fields) for fields in rows]


def function_text(text):
    return "".join(f" {token} " if token in "&|^*+" else token for token in logic.tokens(text))


# Liberty

class Liberty:
    """The Liberty files of the pages' corners, each read once, and the grid points the pages use."""

    def __init__(self, sources):
        self.sources, self.read = sources, {}

    def library(self, corner, cell):
        path = self.sources.lib / f"brickslice_{corner}.lib"
        if corner not in self.read:
            if not path.is_file():
                raise DatasheetError(f"{self.sources.shown(path)}: no Liberty file, so {cell} has no datasheet")
            try:
                self.read[corner] = parse_liberty(read_text(path, DatasheetError, "Liberty file"),
                                                  self.sources.shown(path))
            except LibertyReadError as error:
                raise DatasheetError(f"{error} (datasheet of {cell})") from None
        library = self.read[corner]
        found = [group for group in library.groups if group.kind == "cell" and group.arguments == [cell]]
        if len(found) != 1:
            raise DatasheetError(f"{self.sources.shown(path)}: {len(found)} cell groups for {cell}, expected one")
        return library, found[0], self.sources.shown(path)

    def grid(self, corner, cell, variables, index):
        """The index values at one grid point over variables, the cell's own where its tables state them."""
        library, group, where = self.library(corner, cell)
        found = [group for group in library.groups if group.kind == "lu_table_template"
                 and [group.attributes.get(f"variable_{axis}", [None])[0] for axis in (1, 2)] == list(variables)]
        if len(found) != 1:
            raise DatasheetError(f"{where}: {len(found)} templates over {', '.join(variables)}, expected one")
        values = []
        for axis in (1, 2):
            stated = own_index(group, found[0].arguments, axis, f"{where} {cell}")
            try:
                index_values = numbers(stated or found[0].attribute(f"index_{axis}", where), f"{where} index_{axis}")
            except LibertyReadError as error:
                raise DatasheetError(str(error)) from None
            if len(index_values) <= index:
                raise DatasheetError(f"{where}: index_{axis} of {found[0].arguments[0]} has no point {index}")
            values.append(index_values[index])
        return values


def own_index(group, template, axis, where):
    """The index that every table of a cell on this template states, or None where none states one.

    A stronger cell keeps the library's templates and gives its own loads in each table."""
    stated, tables, stating, stack = set(), 0, 0, [group]
    while stack:
        item = stack.pop()
        stack += item.groups
        if item.arguments == template and item.kind != "lu_table_template":
            tables += 1
            if f"index_{axis}" in item.attributes:
                stating += 1
                stated.add(tuple(item.attributes[f"index_{axis}"][0]))
    if len(stated) > 1 or 0 < stating < tables:
        raise DatasheetError(f"{where}: the tables on {template[0]} do not share one index_{axis}")
    return list(stated.pop()) if stated else None


DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")


def arcs_at(liberty, corner, cell, outputs):
    """Delay, slew and energy of every arc to the outputs at the middle point, in ns and fJ."""
    library, group, where = liberty.library(corner, cell)
    slew, load = liberty.grid(corner, cell, DELAY_AXES, POINT)
    wanted = dict(zip(DELAY_AXES, (slew, load)))
    found = []
    try:
        for output in outputs:
            pin = group.one("pin", [output], f"{cell}/{output}")
            for timing in (item for item in pin.groups if item.kind == "timing"):
                timing_type = timing.attribute("timing_type", cell) if "timing_type" in timing.attributes \
                    else "combinational"
                if timing_type not in ARC_TYPES:
                    continue
                related = timing.attribute("related_pin", cell)
                label = f"{cell} {related} to {output}"
                figures = {"related": related, "output": output}
                for edge in EDGES:
                    for key, name in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
                        figures[f"{key}_{edge}"] = table_value(library, timing.only(name, label), wanted,
                                                               f"{label} {name}")
                energy = liberty_energy(library, cell, output, related, slew, load)
                figures.update({f"energy_{edge}": energy[edge] * 1e3 for edge in EDGES})
                found.append(figures)
    except LibertyReadError as error:
        raise DatasheetError(f"{where}: {error}") from None
    return found, slew, load


def leakage_at(liberty, corner, cell):
    """cell_leakage_power and the least and greatest state, in pW, or None where the cell has none."""
    library, group, where = liberty.library(corner, cell)
    if "cell_leakage_power" not in group.attributes:
        return None
    unit = library.attribute("leakage_power_unit", where)
    if unit not in LEAKAGE_UNITS:
        raise DatasheetError(f"{where}: leakage_power_unit {unit!r} is not one of {', '.join(LEAKAGE_UNITS)}")
    scale = LEAKAGE_UNITS[unit] / 1e-12
    total = numbers([group.attribute("cell_leakage_power", where)], f"{where} {cell}")[0] * scale
    states = [numbers([item.attribute("value", where)], f"{where} {cell} leakage")[0] * scale
              for item in group.groups if item.kind == "leakage_power"]
    return total, (min(states) if states else None), (max(states) if states else None), len(states)


def capacitance_at(liberty, corner, cell, pin):
    library, group, where = liberty.library(corner, cell)
    pins = [item for item in group.groups if item.kind == "pin" and item.arguments == [pin]]
    if len(pins) != 1:
        raise DatasheetError(f"{where}: {cell} has {len(pins)} pin groups {pin}, expected one")
    if "capacitance" not in pins[0].attributes:
        return None
    return numbers([pins[0].attribute("capacitance", where)], f"{where} {cell}/{pin}")[0] * 1e3


# page sections

def ports_section(liberty, cell, macro):
    rows = []
    for name, direction, use in macro.pins:
        signal = use == "signal"
        values = [figure(capacitance_at(liberty, corner, cell, name) if signal and direction == "input" else None)
                  for corner in CAPACITANCE_CORNERS]
        if signal:
            capacitance_at(liberty, CORNERS[0], cell, name)     # every signal pin must be in the Liberty
        rows.append([name, direction, use] + values)
    header = ["pin", "direction", "use"] + [f"capacitance at {corner} (fF)" for corner in CAPACITANCE_CORNERS]
    return ["## Ports", ""] + table_lines(header, rows)


def size_section(cell, macro, site):
    sites = macro.width / site[0]
    if abs(sites - round(sites)) > 1e-6 or abs(macro.height - site[1]) > 1e-6:
        raise DatasheetError(f"{cell}: {macro.width:g} x {macro.height:g} um is not a whole number of "
                             f"{macro.site} sites of {site[0]:g} x {site[1]:g} um")
    return ["## Size and layout", "",
            f"The cell is {round(sites)} sites of `{macro.site}` wide, {macro.width:.2f} x {macro.height:.2f} um, "
            f"which is {macro.width * macro.height:.4g} um2.", "", f"![layout]({cell}.svg)"]


def arcs_section(liberty, cell, outputs, corners):
    rows, points = [], {}
    for corner in corners:
        arcs, slew, load = arcs_at(liberty, corner.name, cell, outputs)
        if points.setdefault(corner.vdd, (slew, load)) != (slew, load):
            raise DatasheetError(f"{cell}: the corners at {corner.vdd:g} V have different grids, so one "
                                 "statement of the slew and load would not hold for both")
        for arc in arcs:
            rows.append([f"{arc['related']} to {arc['output']}", corner.name]
                        + [figure(arc[f"{key}_{edge}"]) for key in ("delay", "slew", "energy") for edge in EDGES])
    if not rows:
        return ["## Delay, slew and energy", "", "The cell has no timing arcs."]
    rows.sort(key=lambda fields: fields[0])
    stated = " and ".join(f"{slew:g} ns and {load * 1e3:g} fF at {vdd:.2f} V"
                          for vdd, (slew, load) in sorted(points.items(), reverse=True))
    header = ["arc", "corner", "delay rise (ns)", "delay fall (ns)", "slew rise (ns)", "slew fall (ns)",
              "energy rise (fJ)", "energy fall (fJ)"]
    return ["## Delay, slew and energy", "",
            f"Each figure is a Liberty table entry taken exactly at the grid point of input slew and load "
            f"{stated}, with no interpolation. Rise and fall name the output edge, and the energy is the "
            f"internal energy of one output edge."] + [""] + table_lines(header, rows)


def leakage_section(liberty, cell, corners):
    rows = []
    for corner in corners:
        found = leakage_at(liberty, corner.name, cell)
        if found is None:
            raise DatasheetError(f"{liberty.library(corner.name, cell)[2]}: {cell} has no cell_leakage_power")
        total, least, greatest, states = found
        rows.append([corner.name, figure(total), figure(least), figure(greatest), states])
    return (["## Leakage", ""] +
            table_lines(["corner", "cell_leakage_power (pW)", "least state (pW)", "greatest state (pW)", "states"],
                        rows))


def sequential_section(liberty, cell, kind, corners):
    rows, points = [], {}
    for corner in corners:
        library, _, where = liberty.library(corner.name, cell)
        slews = liberty.grid(corner.name, cell, CONSTRAINT_AXES, CONSTRAINT_POINT)
        if slews[0] != slews[1]:
            raise DatasheetError(f"{where}: the data and clock slews of the constraint grid's middle point differ")
        if points.setdefault(corner.vdd, slews[0]) != slews[0]:
            raise DatasheetError(f"{cell}: the corners at {corner.vdd:g} V have different constraint grids")
        word = kinds.edge_word(kind.capture)
        try:
            setup = liberty_constraint(library, cell, kind.data, kind.clock, f"setup_{word}", *slews)
            hold = liberty_constraint(library, cell, kind.data, kind.clock, f"hold_{word}", *slews)
        except LibertyReadError as error:
            raise DatasheetError(f"{where}: {error}") from None
        arcs, _, load = arcs_at(liberty, corner.name, cell, [kind.output])
        launch = [arc for arc in arcs if arc["related"] == kind.clock]
        if len(launch) != 1:
            raise DatasheetError(f"{where}: {len(launch)} arcs {kind.clock} to {kind.output}, expected one")
        rows.append([corner.name] + [figure(setup[edge]) for edge in EDGES] + [figure(hold[edge]) for edge in EDGES]
                    + [figure(launch[0][f"delay_{edge}"]) for edge in EDGES])
    stated = " and ".join(f"{slew:g} ns at {vdd:.2f} V" for vdd, slew in sorted(points.items(), reverse=True))
    capture = kinds.edge_word(kind.capture)
    header = (["corner"] + [f"{name}, {kind.data} {edge} (ns)" for name in ("setup", "hold") for edge in EDGES]
              + [f"clock-to-Q, {kind.output} {edge} (ns)" for edge in EDGES])
    return ["## Setup, hold and clock-to-Q", "",
            f"Setup and hold of {kind.data} are taken against the {capture} edge of {kind.clock}, with data and clock "
            f"slews of {stated}. Clock-to-Q is the {kind.clock} to {kind.output} delay at the point of the table "
            f"above."] + [""] + table_lines(header, rows)


def metastability_section(sources, cell, corners):
    shown_table, shown_report = sources.shown(sources.metastability_table), sources.shown(sources.metastability_report)
    try:
        shipped = table.read(sources.metastability_table)
        edges = {corner.name: table.edges_at(shipped, cell, corner.name, shown_table) for corner in corners}
    except table.TableError as error:
        raise DatasheetError(f"{error} (datasheet of {cell})") from None
    reported, run = mtbf_rows(sources.metastability_report, cell, [corner.name for corner in corners])
    rows = []
    for corner in corners:
        values = {f"{key}_{edge}_ns": reported[corner.name][f"{key}_{edge}_ns"]
                  for key in ("setup", "clock_to_q") for edge in EDGES}
        for edge in EDGES:
            values[f"tau_{edge}_ns"] = edges[corner.name][edge].tau * 1e9
            values[f"t0_{edge}_ns"] = edges[corner.name][edge].t0 * 1e9
        try:
            result = report.evaluate(corner, values, f"{cell} at {corner.name}")
        except (report.ReportError, mtbf.MtbfError) as error:
            raise DatasheetError(f"{shown_report}: {error}") from None
        for key in ("one", "two"):
            if not agrees(result[key], reported[corner.name][key]):
                raise DatasheetError(
                    f"{shown_report}: log10 MTBF ({key} stage{'s' if key == 'two' else ''}) of {cell} at "
                    f"{corner.name} is {reported[corner.name][key]:.2f}, but {shown_table} gives {result[key]:.3f}, "
                    f"so the report and the table are not from one run")
        rows.append([corner.name] + [figure(values[f"{key}_{edge}_ns"]) for key in ("tau", "t0") for edge in EDGES]
                    + [f"{result['clock'] / 1e6:g}", figure(result["settling"] * 1e9),
                       f"{result['one']:.2f}", f"{result['two']:.2f}"])
    clocks = " and ".join(f"{clock / 1e6:g} MHz at {vdd:.2f} V" for vdd, clock in sorted(mtbf.CLOCKS.items(),
                                                                                     reverse=True))
    header = ["corner", "tau, D rise (ns)", "tau, D fall (ns)", "T0, D rise (ns)", "T0, D fall (ns)", "clock (MHz)",
              "t_s (ns)", "log10 MTBF (years), one stage", "two stages"]
    return ["## Metastability", "",
            f"Tau and T0 are read from `{shown_table}`. MTBF is computed with the metastability report's own "
            f"evaluation at {clocks}, with the data changing {mtbf.DATA_SHARE:g} times a clock cycle, and each "
            f"stage settles for a period less the larger setup time of the tau bench from `{shown_report}` "
            f"(`{run[0]}` at `{run[1]}`). Every MTBF agrees with that report within {MTBF_AGREEMENT:g}. "
            f"{mtbf.HELD_CLOCK}"] + \
        [""] + table_lines(header, rows)


def physical_section(sources, cell, role):
    bench = rail_bench(sources.config, sources.root, cell)
    return ["## Purpose and rail bench", "", PURPOSE[role], "",
            f"A cell with no logic gets a stated bench in signoff instead of logic checks, with the reason "
            f"\"{bench.reason}\". "
            f"`signoff run` runs it at every CI corner on the extracted cell, whose own supply in the deck feeds "
            f"nothing else.", ""] + \
        table_lines(["bench", "deck", "instance", "figure", "spec", "limit"],
                    [[bench.bench, f"`{bench.deck}`", bench.instance, f"`{bench.figure}`", bench.spec, bench.limit]])


def comparison_section(sources, cell):
    header, line, run = comparison_row(sources.comparison, cell)
    return ["## Against the kit", "",
            f"The row of `{sources.shown(sources.comparison)}` (`{run[0]}` at `{run[1]}`). Every ratio is ours over "
            f"the kit's, and a range runs over the arcs, edges, loads and corners.", "",
            header, rule(7), line]


def run_section(sources, cell, kind):
    libraries = ", ".join(f"`{sources.shown(sources.lib / f'brickslice_{corner}.lib')}`" for corner in CORNERS)
    rows = [["pins and size", f"`{sources.shown(sources.lef / f'{cell}.lef')}`", "`make cells`"],
            ["layout picture", f"`{sources.shown(sources.gds / f'{cell}.gds')}`", "`make cells`"]]
    if isinstance(kind, kinds.Physical):
        rows.append(["the cell's Liberty group (area only)", libraries, "`make lib`"])
    else:
        figures = "capacitance, delay, slew, energy, leakage"
        rows.append([figures + (", setup, hold" if isinstance(kind, kinds.Sequential) else ""), libraries,
                     "`make lib`"])
    if isinstance(kind, kinds.FlipFlop):
        rows.append(["tau and T0", f"`{sources.shown(sources.metastability_table)}`",
                     "`make study`, copied by `make views`"])
    return ["## Run", "",
            f"The page was written by `{COMMAND}` (`make datasheets`), which first brings the built views "
            f"up to date, so every figure read from `build/` comes from the commit on the first line."] + \
        [""] + table_lines(["figures", "read from", "made by"], rows)


# pages

def sheet(cell, sources, corners, revision):
    """The Markdown page of one cell. Its picture is written apart, by picture()."""
    function_path = sources.root / "cells" / cell / "function.toml"
    try:
        kind = kinds.load(function_path)
    except kinds.KindError as error:
        raise DatasheetError(f"{error} (datasheet of {cell})") from None
    macro = read_macro(sources.lef / f"{cell}.lef", cell)
    site = read_site(sources.lef / f"{macro.site}.lef", macro.site)
    liberty = Liberty(sources)
    for corner in corners:
        liberty.library(corner.name, cell)

    lines = [f"Generated by `{COMMAND}` (`make datasheets`) at commit `{revision}`. Do not edit.", "",
             f"# {cell}", ""]
    try:
        if isinstance(kind, kinds.Physical):
            tap = read_toml(sources.config, DatasheetError, "signoff configuration").get("library", {}).get("tap")
            role = "tap" if cell == tap else "fill"
            lines += [f"`{cell}` is a {role} cell with no logic.", ""]
        elif isinstance(kind, kinds.Combinational):
            functions = ", ".join(f"{pin} = {function_text(function.text)}" for pin, function in kind.outputs.items())
            constant = not any(function.inputs for function in kind.outputs.values())
            lines += [f"`{cell}` is a {'tie' if constant else 'combinational'} cell with {functions}.", ""]
        elif isinstance(kind, kinds.Latch):
            lines += [f"`{cell}` is a latch. {kind.output} follows {kind.data} while {kind.enable} = 1 and holds "
                      f"while {kind.enable} = 0.", ""]
        else:
            lines += [f"`{cell}` is a flip-flop. {kind.output} takes {kind.data} at the "
                      f"{kinds.edge_word(kind.edge)} edge of {kind.clock}.", ""]
        lines += ports_section(liberty, cell, macro) + [""] + size_section(cell, macro, site) + [""]
        if isinstance(kind, kinds.Physical):
            lines += physical_section(sources, cell, role) + [""]
        else:
            lines += arcs_section(liberty, cell, kind.output_pins, corners) + [""]
            lines += leakage_section(liberty, cell, corners) + [""]
        if isinstance(kind, kinds.Sequential):
            lines += sequential_section(liberty, cell, kind, corners) + [""]
        if isinstance(kind, kinds.FlipFlop):
            lines += metastability_section(sources, cell, corners) + [""]
        lines += comparison_section(sources, cell) + [""] + run_section(sources, cell, kind)
    except LibertyReadError as error:
        raise DatasheetError(f"{error} (datasheet of {cell})") from None
    return "\n".join(lines) + "\n"


def write(cell, sources, corners, revision, out):
    """Write out/CELL.md and out/CELL.svg, and return the picture's size in bytes."""
    text = sheet(cell, sources, corners, revision)
    picture = Path(out) / f"{cell}.svg"
    try:
        layout_svg.write(sources.gds / f"{cell}.gds", cell, picture, COMMAND)
    except layout_svg.SvgError as error:
        raise DatasheetError(f"{error} (datasheet of {cell})") from None
    (Path(out) / f"{cell}.md").write_text(text)
    return picture.stat().st_size


def datasheet_corners(limits):
    named = {corner.name: corner for corner in spice.load_corners(limits)}
    missing = [name for name in CORNERS if name not in named]
    if missing:
        raise DatasheetError(f"{limits}: no corner {', '.join(missing)}")
    return [named[name] for name in CORNERS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cells", nargs="*", help="cells to write (default: every recipe under cells/)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "datasheets")
    arguments = parser.parse_args(argv)
    sources = Sources.under(ROOT)
    cells = arguments.cells or sorted(path.parent.name for path in (ROOT / "cells").glob("*/layout.toml"))
    try:
        corners = datasheet_corners(sources.limits)
        revision = commit()
        arguments.out.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            size = write(cell, sources, corners, revision, arguments.out)
            print(f"datasheet {cell}: {arguments.out / cell}.md, picture {size} bytes")
    except (DatasheetError, spice.SpiceError, StudyError) as error:
        print(f"datasheets: {error}", file=sys.stderr)
        return 1
    return 0
