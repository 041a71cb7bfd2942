"""Bit slices: a slice description turned into an abutted array of our cells."""

import argparse
import math
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, read_toml
from . import recipe as recipes
from . import rules as rule_table
from . import spice
from . import template as templates
from .generator import gds
from .generator.cells import build as draw_cell
from .generator.context import DrawError
from .generator.geometry import NM, Instance, Layout, nm
from .recipe import GROUND, POWER
from .views import lef

SLICES = ROOT / "block" / "slices"
TAP = "bs_tap"
FILLS = ("bs_fill_x4", "bs_fill_x2", "bs_fill_x1")
SLICE_KEYS = {"name", "prefix", "bits", "cells", "flipped", "bit_pitch_sites", "tap_every_bits", "nets",
              "module", "wires"}
STACK_KEYS = {"name", "stack", "module", "wires"}
NET = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)(\[\])?$")


# Each cell's inputs over the six vectors of an array's logic run, where p is the bit's parity and q its
# complement and a dot leaves the pin as it was. Vector 0 sets every cell up and is not judged; the flip-flops
# take p at vector 1 and q at vector 4, and the latches hold p through vectors 3 and 4 while D is q.
STEPS = 6
STEP_NS = 40            # bs_dff_x1 takes 11.5 ns from CLK to Q at ss_0p60V_m40C
VECTORS = {
    "bs_inv_x1": {"A": "p..q.."},
    "bs_inv_x2": {"A": "p..q.."},
    "bs_buf_x4": {"A": "p..q.."},
    "bs_nand2_x1": {"A": "p..q..", "B": "1....."},
    "bs_aoi21_x1": {"A1": "p..q..", "A2": "1.....", "B1": "0....."},
    "bs_mux2_x1": {"A0": "q.....", "A1": "p.....", "S": "1..0.."},
    "bs_latch_x1": {"D": "p..q..", "G": "1.0..1"},
    "bs_dff_x1": {"CLK": "010.1.", "D": "p..q.."},
}


class SliceError(Exception):
    pass


@dataclass(frozen=True)
class Slice:
    path: Path
    name: str
    prefix: str
    bits: int
    cells: tuple
    flipped: bool
    pitch: int          # sites a bit
    tap_every: int      # bits from one tap to the next
    nets: tuple = ()    # (instance stem, pin, net), where a net ending in [] is one bit of a bus


@dataclass(frozen=True)
class Array:
    path: Path
    name: str
    rows: tuple         # slices, bottom row first
    module: str = ""    # the block netlist's module, from the rows' nets
    wires: tuple = ()   # nets of that module that are no port


@dataclass(frozen=True)
class Placed:
    instance: str
    cell: str
    row: int
    site: int
    flipped: bool
    bit: int = -1       # -1 for taps and fill


# descriptions

def _fail(path, place, message):
    raise SliceError(f"{path}: {place}: {message}")


def _whole(path, data, key, least, default=None):
    value = data.get(key, default)
    if value is None:
        _fail(path, key, "is missing")
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        _fail(path, key, f"must be a whole number of at least {least}, not {value!r}")
    return value


def _name(path, data, key):
    value = data.get(key)
    if not isinstance(value, str) or not value or not value.replace("_", "").isalnum():
        _fail(path, key, f"must be a name of letters, digits and underscores, not {value!r}")
    return value


def stems(cells):
    """Instance names of a bit's cells within the bit: the cell name without bs_ and drive, numbered
    where a cell repeats."""
    short = [cell.removeprefix("bs_").rsplit("_x", 1)[0] for cell in cells]
    return [stem + (str(short[:order].count(stem)) if short.count(stem) > 1 else "")
            for order, stem in enumerate(short)]


def _nets(path, data, cells):
    table = data.get("nets", {})
    if not isinstance(table, dict):
        _fail(path, "nets", "must be a table of instance.pin = net")
    known = stems(cells)
    found = []
    for key, net in table.items():
        stem, dot, pin = key.partition(".")
        if not dot or stem not in known or not pin:
            _fail(path, f"nets.{key}", f"names no pin of the bit's cells ({', '.join(known)})")
        if not isinstance(net, str) or not NET.match(net):
            _fail(path, f"nets.{key}", f"must be a net name, or a bus name ending in [], not {net!r}")
        found.append((stem, pin, net))
    return tuple(found)


def _module(path, data):
    module = data.get("module", "")
    if module:
        module = _name(path, data, "module")
    wires = data.get("wires", [])
    if not isinstance(wires, list) or not all(isinstance(wire, str) and NET.match(wire) for wire in wires):
        _fail(path, "wires", "must list net names")
    if wires and not module:
        _fail(path, "wires", "names wires of no module")
    return module, tuple(wires)


def bit_sites(cells, widths):
    """Sites a bit needs: its cells, and a tap's width at its left, which fill takes where no tap stands."""
    return sum(widths[cell] for cell in cells) + widths[TAP]


def load_slice(path, template, widths=None):
    path = Path(path)
    data = read_toml(path, SliceError, "slice description")
    unknown = sorted(set(data) - SLICE_KEYS)
    if unknown:
        _fail(path, unknown[0], "unknown key")
    name = _name(path, data, "name")
    prefix = _name(path, data, "prefix")
    bits = _whole(path, data, "bits", 1)
    pitch = _whole(path, data, "bit_pitch_sites", 1, template["slice.bit_pitch_sites"])
    tap_every = _whole(path, data, "tap_every_bits", 1, template["slice.tap_every_bits"])
    flipped = data.get("flipped", False)
    if not isinstance(flipped, bool):
        _fail(path, "flipped", f"must be true or false, not {flipped!r}")

    cells = data.get("cells")
    if not isinstance(cells, list) or not cells:
        _fail(path, "cells", "must list the bit's cells from left to right")
    widths = dict(widths or {})
    for index, cell in enumerate(cells):
        place = f"cells[{index}]"
        if not isinstance(cell, str):
            _fail(path, place, f"{cell!r} is not a cell name")
        if cell == TAP or cell in FILLS:
            _fail(path, place, f"{cell} is a tap or fill cell, which the tap policy places")
        if cell in widths:
            continue
        try:
            recipe = recipes.load(cell)
        except recipes.RecipeError:
            _fail(path, place, f"unknown cell {cell}")
        if recipe.kind != "logic":
            _fail(path, place, f"{cell} is a {recipe.kind} cell, which the tap policy places")
        widths[cell] = recipe.sites
    if TAP not in widths:
        widths[TAP] = recipes.load(TAP).sites

    need = bit_sites(cells, widths)
    if need > pitch:
        _fail(path, "bit_pitch_sites", f"a bit of {', '.join(cells)} and a tap needs {need} sites, "
                                       f"more than the pitch of {pitch}")
    return Slice(path, name, prefix, bits, tuple(cells), flipped, pitch, tap_every, _nets(path, data, cells))


def load(path, template=None, widths=None):
    """An array description: one slice, or a stack of slice files named bottom row first."""
    path = Path(path)
    template = template or templates.load()
    data = read_toml(path, SliceError, "slice description")
    if "stack" not in data:
        row = load_slice(path, template, widths)
        return Array(path, row.name, (row,), *_module(path, data))

    unknown = sorted(set(data) - STACK_KEYS)
    if unknown:
        _fail(path, unknown[0], "unknown key")
    name = _name(path, data, "name")
    stack = data["stack"]
    if not isinstance(stack, list) or not stack or not all(isinstance(entry, str) for entry in stack):
        _fail(path, "stack", "must list slice description files, bottom row first")
    rows = []
    for index, entry in enumerate(stack):
        row_path = path.parent / entry
        if not row_path.is_file():
            _fail(path, f"stack[{index}]", f"no slice description {entry}")
        if row_path.resolve() == path.resolve():
            _fail(path, f"stack[{index}]", "names the stack itself")
        rows.append(load_slice(row_path, template, widths))

    first = rows[0]
    for index, row in enumerate(rows[1:], start=1):
        place = f"stack[{index}]"
        for field, what in (("bits", "bits"), ("pitch", "bit pitch"), ("tap_every", "tap policy")):
            if getattr(row, field) != getattr(first, field):
                _fail(path, place, f"{row.path.name} has another {what} than {first.path.name}, "
                                   "so its bits would leave their columns")
        if row.flipped == rows[index - 1].flipped:
            _fail(path, place, f"{row.path.name} is flipped as the row below it, so the two rows "
                               "would not share a rail")
    prefixes = [row.prefix for row in rows]
    if len(set(prefixes)) != len(prefixes):
        _fail(path, "stack", f"two rows share a prefix ({', '.join(prefixes)})")
    return Array(path, name, tuple(rows), *_module(path, data))


# placement

def fill_cells(sites, widths):
    """Fill cells, widest first, that cover a gap of this many sites."""
    found = []
    for cell in FILLS:
        while sites >= widths[cell]:
            found.append(cell)
            sites -= widths[cell]
    if sites:
        raise SliceError(f"no fill covers {sites} sites")
    return found


def row_sites(row, widths):
    """A row holds its bits and a closing tap."""
    return row.bits * row.pitch + widths[TAP]


def place(array, widths):
    placed = []
    for index, row in enumerate(array.rows):
        taps = fills = 0

        def add(instance, cell, site, bit=-1):
            placed.append(Placed(instance, cell, index, site, row.flipped, bit))

        def fill(site, sites):
            nonlocal fills
            for cell in fill_cells(sites, widths):
                add(f"{row.prefix}_fill{fills}", cell, site)
                fills += 1
                site += widths[cell]

        for bit in range(row.bits):
            site = bit * row.pitch
            if bit % row.tap_every == 0:
                add(f"{row.prefix}_tap{taps}", TAP, site)
                taps += 1
            else:
                fill(site, widths[TAP])
            site += widths[TAP]
            for cell, stem in zip(row.cells, stems(row.cells)):
                add(f"{row.prefix}_b{bit}_{stem}", cell, site, bit)
                site += widths[cell]
            fill(site, (bit + 1) * row.pitch - site)
        add(f"{row.prefix}_tap{taps}", TAP, row.bits * row.pitch)
    return placed


def tie_reach(array, placed, layouts, template, rules):
    """The farthest that any device diffusion lies from a tie of its own row, against LU.a and LU.b.

    Returns (distance in um, limit in um, rule, instance) of the worst diffusion. The farthest point of a
    diffusion lies at one of its ends or midway between two ties, on its edge away from the rail."""
    site = nm(template.site_width)
    worst = None
    for index, row in enumerate(array.rows):
        # the ntap1 and the ptap1 of bs_tap span the same columns
        ties = sorted((item.site * site + s.x0, item.site * site + s.x1)
                      for item in placed if item.row == index and item.cell == TAP
                      for s in layouts[TAP].on("Activ") if s.net == GROUND)
        if not ties:
            raise SliceError(f"{row.path}: row {index} has no tap")
        middles = [(a[1] + b[0]) / 2 for a, b in zip(ties, ties[1:])]
        for item in placed:
            if item.row != index or item.cell == TAP or item.cell in FILLS:
                continue
            origin = item.site * site
            for shape in layouts[item.cell].on("Activ"):
                nmos = shape.y1 <= nm(template["nwell.bottom"])
                if nmos:
                    height, limit, rule = shape.y1 - nm(template["ptap.top"]), rules["LU.b"], "LU.b"
                else:
                    height, limit, rule = nm(template["ntap.bottom"]) - shape.y0, rules["LU.a"], "LU.a"
                x0, x1 = origin + shape.x0, origin + shape.x1
                points = [x0, x1] + [x for x in middles if x0 < x < x1]
                across = max(min(max(0, low - x, x - high) for low, high in ties) for x in points)
                reach = math.hypot(across, max(height, 0)) / NM
                if worst is None or reach - limit > worst[0] - worst[1]:
                    worst = (reach, limit, rule, item.instance)
    return worst


def check_ties(array, placed, layouts, template, rules):
    reach, limit, rule, instance = tie_reach(array, placed, layouts, template, rules)
    if reach > limit + 1e-9:
        row = next(row for row in array.rows if instance.startswith(row.prefix + "_"))
        raise SliceError(f"{row.path}: tap_every_bits: taps every {row.tap_every} bits of {row.pitch} sites "
                         f"leave diffusion of {instance} {reach:.3f} um from a tie, past {rule} ({limit:g} um)")
    return reach


# views

def instances(array, placed, layouts, template):
    site, height = nm(template.site_width), nm(template.height)
    return [Instance(item.instance, layouts[item.cell], item.site * site, item.row * height, item.flipped)
            for item in placed]


def ports(placed, layouts):
    """The array's signal ports, a pin of one instance each, in placement order."""
    found = []
    for item in placed:
        for pin in sorted(layouts[item.cell].pins):
            direction, net = layouts[item.cell].pins[pin]
            found.append((f"{item.instance}_{pin}", direction, item.instance, pin, net))
    return found


def transformed(instance, x, y):
    """A point of an instance's master in the array's frame."""
    height = instance.layout.height
    return instance.x + x, instance.y + (height - y if instance.flipped else y)


def rail_nets(array):
    """The net of every rail, from the bottom edge up; rows of a stack alternate their flip."""
    nets = []
    for row in array.rows:
        bottom, top = (POWER, GROUND) if row.flipped else (GROUND, POWER)
        nets = nets or [bottom]
        nets.append(top)
    return nets


def array_layout(array, placed, layouts, template):
    parts = instances(array, placed, layouts, template)
    by_name = {part.name: part for part in parts}
    labels = []
    for port, _, instance, pin, _ in ports(placed, layouts):
        part = by_name[instance]
        x, y = next((x, y) for text, x, y in part.layout.labels if text == pin)
        labels.append((port, *transformed(part, x, y)))
    width = max(part.x + part.layout.width for part in parts)
    height = len(array.rows) * nm(template.height)
    for index, net in enumerate(rail_nets(array)):
        labels.append((net, width // 2, index * nm(template.height)))
    return Layout(array.name, width, height, [], labels, {}, parts)


def cdl(array, placed, layouts):
    subckt_ports = {}
    for cell in {item.cell for item in placed if layouts[item.cell].pins}:
        source = recipes.CELLS / cell / f"{cell}.cdl"
        try:
            subckt_ports[cell] = spice.subckt_ports(source.read_text(), cell, source)
        except FileNotFoundError:
            raise SliceError(f"{source}: schematic not found") from None
        except spice.SpiceError as error:
            raise SliceError(str(error)) from None
        unmatched = set(subckt_ports[cell]) - set(layouts[cell].pins) - {POWER, GROUND}
        if unmatched:
            raise SliceError(f"{source}: ports {', '.join(sorted(unmatched))} are no pins of the layout")

    names = [port for port, *_ in ports(placed, layouts)] + [POWER, GROUND]
    lines = [f"* Generated by brickslice.slices from {_shown(array.path)}.",
             f".SUBCKT {array.name} {' '.join(names)}"]
    for item in placed:
        if item.cell not in subckt_ports:
            continue
        nets = [net if net in (POWER, GROUND) else f"{item.instance}_{net}" for net in subckt_ports[item.cell]]
        lines.append(f"X{item.instance} {' '.join(nets)} {item.cell}")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def verilog(array, placed, layouts):
    """A structural model of the array: every instance, each pin on a port of its own."""
    names = [port for port, *_ in ports(placed, layouts)]
    lines = [f"// Generated by brickslice.slices from {_shown(array.path)}.",
             f"module {array.name} ("]
    lines += [f"  {name}," for name in names[:-1]] + [f"  {names[-1]}", ");"]
    for port, direction, *_ in ports(placed, layouts):
        lines.append(f"  {direction} {port};")
    for item in placed:
        pins = sorted(layouts[item.cell].pins)
        if pins:
            connections = ", ".join(f".{pin}({item.instance}_{pin})" for pin in pins)
            lines.append(f"  {item.cell} {item.instance} ({connections});")
    lines += ["endmodule", ""]

    # cell models
    for cell in sorted({item.cell for item in placed if layouts[item.cell].pins}):
        source = recipes.CELLS / cell / f"{cell}.v"
        try:
            lines += ["", source.read_text().rstrip("\n"), ""]
        except FileNotFoundError:
            raise SliceError(f"{source}: Verilog model not found") from None
    return "\n".join(lines)


def vectors(placed, layouts):
    """The logic run's input vectors: every output of every cell takes both levels, and neighbours differ."""
    steps = [[] for _ in range(STEPS)]
    for item in placed:
        pins = layouts[item.cell].pins
        inputs = sorted(pin for pin, (direction, _) in pins.items() if direction == "input")
        if not inputs:
            continue
        table = VECTORS.get(item.cell)
        if table is None or sorted(table) != inputs:
            raise SliceError(f"no vectors for the inputs of {item.cell} ({', '.join(inputs)})")
        parity = (item.bit + item.row) % 2
        for pin in inputs:
            level = 0
            for step, code in enumerate(table[pin]):
                if code == ".":
                    continue
                value = {"p": parity, "q": 1 - parity}.get(code)
                value = int(code) if value is None else value
                if value != level or step == 0:
                    steps[step].append(f"{item.instance}_{pin}={value}")
                level = value
    return ["? " + " ".join(steps[0])] + [" ".join(step) for step in steps[1:]]


def block_verilog(array, placed, layouts):
    """The array as a module of the block, its cells joined by the rows' nets.

    Every input pin must have a net; an output without one is left open. A net is a port unless the
    description lists it among the wires, and a port is an output where a cell drives it."""
    rows = {index: row for index, row in enumerate(array.rows)}
    buses, scalars, drivers, lines = {}, set(), {}, []
    for item in placed:
        if item.bit < 0:
            continue
        row = rows[item.row]
        stem = item.instance.removeprefix(f"{row.prefix}_b{item.bit}_")
        named = {pin: net for net_stem, pin, net in row.nets if net_stem == stem}
        pins = layouts[item.cell].pins
        unknown = sorted(set(named) - set(pins))
        if unknown:
            raise SliceError(f"{row.path}: nets.{stem}.{unknown[0]}: {item.cell} has no pin {unknown[0]}")
        connections = []
        for pin in sorted(pins):
            direction = pins[pin][0]
            if pin not in named:
                if direction == "input":
                    raise SliceError(f"{row.path}: nets: no net for input {stem}.{pin}")
                continue
            name, bus = NET.match(named[pin]).groups()
            if bus:
                buses[name] = row.bits
                net = f"{name}[{item.bit}]"
            else:
                scalars.add(name)
                net = name
            if direction == "output":
                if net in drivers:
                    raise SliceError(f"{row.path}: nets.{stem}.{pin}: {net} is driven by {drivers[net]} "
                                     f"and {item.instance}")
                drivers[net] = item.instance
            connections.append(f".{pin}({net})")
        lines.append(f"  {item.cell} {item.instance} ({', '.join(connections)});")

    clash = sorted(set(buses) & scalars)
    if clash:
        raise SliceError(f"{array.path}: {clash[0]} is both a bus and a single net")
    names = sorted(buses) + sorted(scalars)
    unknown = sorted(set(array.wires) - set(names))
    if unknown:
        raise SliceError(f"{array.path}: wires: {unknown[0]} is no net of the rows")

    def driven(name):
        bits = [f"{name}[{bit}]" for bit in range(buses[name])] if name in buses else [name]
        found = [bit in drivers for bit in bits]
        if any(found) and not all(found):
            raise SliceError(f"{array.path}: only some bits of {name} have a driver")
        return all(found)

    header = [f"// Generated by brickslice.slices from {_shown(array.path)}.",
              f"module {array.module} ({', '.join(name for name in names if name not in array.wires)});"]
    for name in names:
        width = f"[{buses[name] - 1}:0] " if name in buses else ""
        if name in array.wires:
            if not driven(name):
                raise SliceError(f"{array.path}: wires: {name} has no driver")
            kind = "wire"
        else:
            kind = "output" if driven(name) else "input"
        header.append(f"  {kind} {width}{name};")
    return "\n".join(header + [""] + lines + ["endmodule", ""])


def signoff_entry(array, placed, layouts, step_ns):
    """The array's [[cell]] entry for signoff run: a block, with its own vectors for the logic check."""
    lines = ["[[cell]]", f'name = "{array.name}"', "row = false",
             f'schematic = "build/slices/{array.name}.cdl"', f'lef = ["lef/{array.name}.lef"]',
             f'verilog = "build/slices/{array.name}.v"', f"step_ns = {step_ns}", "vectors = ["]
    lines += [f'    "{vector}",' for vector in vectors(placed, layouts)]
    lines += ["]", ""]
    return "\n".join(lines)


def placement(array, placed):
    lines = [f"# Generated by brickslice.slices from {_shown(array.path)}.",
             "# instance cell row site orientation"]
    lines += [f"{item.instance} {item.cell} {item.row} {item.site} {'MX' if item.flipped else 'R0'}"
              for item in placed]
    return "\n".join(lines) + "\n"


def _shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# command line

def descriptions():
    return sorted(SLICES.glob("*.toml"))


def build(paths, out, template, rules, layouts=None):
    layouts = layouts if layouts is not None else {}
    shutil.rmtree(out / "slices", ignore_errors=True)
    entries = [f"# Generated by brickslice.slices from {_shown(SLICES)}: the slice arrays, signed off as blocks.", ""]
    arrays = [load(path, template) for path in paths]
    names = [array.name for array in arrays]
    if len(set(names)) != len(names):
        raise SliceError(f"two descriptions name one array ({', '.join(sorted(names))})")
    for array in arrays:
        cells = {TAP, *FILLS, *(cell for row in array.rows for cell in row.cells)}
        for cell in sorted(cells - set(layouts)):
            layouts[cell] = draw_cell(recipes.load(recipes.path_of(cell), rules), template, rules)
        widths = {cell: layout.width // nm(template.site_width) for cell, layout in layouts.items()}
        placed = place(array, widths)
        reach = check_ties(array, placed, layouts, template, rules)
        layout = array_layout(array, placed, layouts, template)
        for path in (out / "gds" / f"{array.name}.gds", out / "lef" / f"{array.name}.lef"):
            path.unlink(missing_ok=True)

        gds.write(layout, out / "gds" / f"{array.name}.gds")
        (out / "slices").mkdir(parents=True, exist_ok=True)
        (out / "slices" / f"{array.name}.cdl").write_text(cdl(array, placed, layouts))
        (out / "slices" / f"{array.name}.place").write_text(placement(array, placed))
        (out / "slices" / f"{array.name}.v").write_text(verilog(array, placed, layouts))
        if array.module:
            (out / "slices" / f"{array.module}.v").write_text(block_verilog(array, placed, layouts))
        lef.write_block(layout, ports(placed, layouts), out / "lef" / f"{array.name}.lef", _shown(array.path))
        entries.append(signoff_entry(array, placed, layouts, STEP_NS))
        print(f"sliced {array.name}: {len(array.rows)} x {layout.width / NM:.2f} um rows, "
              f"{sum(1 for item in placed if item.bit >= 0)} cells, ties within {reach:.2f} um")
    (out / "slices" / "signoff.toml").write_text("\n".join(entries))
    return arrays


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brickslice.slices")
    parser.add_argument("descriptions", nargs="*", type=Path, help="slice descriptions (default: block/slices)")
    parser.add_argument("--out", type=Path, default=ROOT / "build")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        rules = rule_table.load()
        template = templates.check(templates.load(), rules)
        build(arguments.descriptions or descriptions(), arguments.out, template, rules)
    except (SliceError, DrawError, recipes.RecipeError, rule_table.RuleError, templates.TemplateError) as error:
        print(f"slices: {error}", file=sys.stderr)
        return 1
    print(f"slices: {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
