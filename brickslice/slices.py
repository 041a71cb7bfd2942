"""Bit slices: a slice description turned into an abutted array of our cells."""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, read_toml
from . import recipe as recipes
from . import rules as rule_table
from . import template as templates
from .generator import gds
from .generator.cells import build as draw_cell
from .generator.context import DrawError
from .generator.geometry import NM, nm
from .recipe import GROUND
from .views import lef

SLICES = ROOT / "block" / "slices"
TAP = "bs_tap"
FILLS = ("bs_fill_x4", "bs_fill_x2", "bs_fill_x1")
SLICE_KEYS = {"name", "prefix", "bits", "cells", "flipped", "bit_pitch_sites", "tap_every_bits", "nets",
              "module", "wires"}
STACK_KEYS = {"name", "stack", "module", "wires"}
NET = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)(\[\])?$")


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


def _nets(path, data, cells, pins):
    table = data.get("nets", {})
    if not isinstance(table, dict):
        _fail(path, "nets", "must be a table of instance.pin = net")
    known = stems(cells)
    found = []
    for key, net in table.items():
        stem, dot, pin = key.partition(".")
        if not dot or stem not in known or not pin:
            _fail(path, f"nets.{key}", f"names no pin of the bit's cells ({', '.join(known)})")
        cell = cells[known.index(stem)]
        if pin not in pins[cell]:
            _fail(path, f"nets.{key}", f"{cell} has no pin {pin}")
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
    widths, pins = dict(widths or {}), {}
    for index, cell in enumerate(cells):
        place = f"cells[{index}]"
        if not isinstance(cell, str):
            _fail(path, place, f"{cell!r} is not a cell name")
        if cell == TAP or cell in FILLS:
            _fail(path, place, f"{cell} is a tap or fill cell, which the tap policy places")
        try:
            recipe = recipes.load(cell)
        except recipes.RecipeError:
            _fail(path, place, f"unknown cell {cell}")
        if recipe.kind != "logic":
            _fail(path, place, f"{cell} is a {recipe.kind} cell, which the tap policy places")
        widths.setdefault(cell, recipe.sites)
        pins[cell] = {pin.name for pin in recipe.pins}
    if TAP not in widths:
        widths[TAP] = recipes.load(TAP).sites

    need = bit_sites(cells, widths)
    if need > pitch:
        _fail(path, "bit_pitch_sites", f"a bit of {', '.join(cells)} and a tap needs {need} sites, "
                                       f"more than the pitch of {pitch}")
    row = Slice(path, name, prefix, bits, tuple(cells), flipped, pitch, tap_every, _nets(path, data, cells, pins))
    sites, limit = row_sites(row, widths), template["slice.max_row_sites"]
    if sites > limit:
        key = "bit_pitch_sites" if pitch + widths[TAP] > limit else "bits"
        _fail(path, key, f"{bits} bits of {pitch} sites and the closing tap make a row of {sites} sites, "
                         f"more than slice.max_row_sites ({limit})")
    return row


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
    if len(stack) < 2:
        _fail(path, "stack", "lists one row only, and a single row is a slice description of its own")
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


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# command line

def descriptions():
    return sorted(SLICES.glob("*.toml"))


def members(out, record):
    """The descriptions whose arrays signoff.toml lists: those of block/slices in the default out folder,
    and every description built into any other."""
    if out.resolve() == (ROOT / "build").resolve():
        return [shown(path) for path in descriptions()]
    return sorted(record)


def given_names(path):
    """The array and module that a description names, as far as it can be read, or None."""
    try:
        data = read_toml(path, SliceError, "slice description")
    except SliceError:
        return None
    name, module = data.get("name"), data.get("module", "")

    # A name becomes part of a path to delete, so it must be a plain name.
    def plain(value):
        return isinstance(value, str) and value.replace("_", "").isalnum()
    return (name, module if plain(module) else "") if plain(name) else None


def clear(paths, names, out, record):
    """Delete every view of the arrays named here, as the record knows them and as they are described now."""
    from .views import manifest

    known = [record.get(shown(path)) for path in paths]
    arrays = {(item["name"], item["module"]) for item in known if item} | set(names)
    gone = {path for name, module in arrays for path in manifest.files(out, name, module)}
    for path in sorted(gone):
        path.unlink(missing_ok=True)

    # another description that shares a file with these no longer has all of its views
    for key, item in record.items():
        if item and gone & set(manifest.files(out, item["name"], item["module"])):
            record[key] = {}
    record.update({shown(path): {} for path in paths})
    manifest.save(out / "slices", record)


def build(paths, out, template, rules, layouts=None):
    from .views import arrays, manifest

    layouts = layouts if layouts is not None else {}
    signoff = out / "slices" / "signoff.toml"
    signoff.unlink(missing_ok=True)
    record = manifest.read(out / "slices")

    # Descriptions past one that fails are still read, so that their arrays' names are known to clear.
    described, names, failure = [], [], None
    for path in paths:
        try:
            described.append(load(path, template))
            names.append((described[-1].name, described[-1].module))
        except (SliceError, recipes.RecipeError) as error:
            failure = failure or error
            given = given_names(path)
            if given:
                names.append(given)
    clear(paths, names, out, record)
    if failure:
        raise failure
    owners = {}
    for array in described:
        for path in arrays.view_paths(array.name, array.module):
            if path in owners:
                raise SliceError(f"{shown(owners[path].path)} and {shown(array.path)} both make {path}")
            owners[path] = array

    # every view in memory first
    contents, built, lines = {}, {}, []
    for array in described:
        cells = {TAP, *FILLS, *(cell for row in array.rows for cell in row.cells)}
        for cell in sorted(cells - set(layouts)):
            layouts[cell] = draw_cell(recipes.load(recipes.path_of(cell), rules), template, rules)
        widths = {cell: layout.width // nm(template.site_width) for cell, layout in layouts.items()}
        placed = place(array, widths)
        reach = check_ties(array, placed, layouts, template, rules)
        layout, views = arrays.views(array, placed, layouts, template)
        contents.update({out / path: content for path, content in views.items()})
        built[shown(array.path)] = {"name": array.name, "module": array.module, "sources": manifest.sources(array),
                                    "entry": arrays.signoff_entry(array, placed, layouts, arrays.STEP_NS)}
        lines.append(f"sliced {array.name}: {len(array.rows)} x {layout.width / NM:.2f} um rows, "
                     f"{sum(1 for item in placed if item.bit >= 0)} cells, ties within {reach:.2f} um")
    manifest.replace_all(contents)
    record.update(built)
    manifest.save(out / "slices", record)
    for line in lines:
        print(line)

    # signoff.toml only when every array it lists is current
    listed = members(out, record)
    stale = [key for key in listed if not manifest.current(out, record.get(key))]
    if stale:
        print(f"slices: no {shown(signoff)}, because these descriptions have no current array: "
              f"{', '.join(stale)} (run python -m brickslice.slices on them)")
    else:
        entries = [f"# Generated by brickslice.slices from {shown(SLICES)}: the slice arrays, signed off as blocks.",
                   ""] + [record[key]["entry"] for key in listed]
        manifest.replace_all({signoff: "\n".join(entries)})
    return described


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brickslice.slices")
    parser.add_argument("descriptions", nargs="*", type=Path, help="slice descriptions (default: block/slices)")
    parser.add_argument("--out", type=Path, default=ROOT / "build")
    arguments = parser.parse_args(argv)
    if arguments.out.exists() and not arguments.out.is_dir():
        print(f"slices: --out: {arguments.out} is not a folder", file=sys.stderr)
        return 1
    start = time.monotonic()
    try:
        rules = rule_table.load()
        template = templates.check(templates.load(), rules)
        build(arguments.descriptions or descriptions(), arguments.out, template, rules)
    except (SliceError, DrawError, recipes.RecipeError, rule_table.RuleError, templates.TemplateError) as error:
        print(f"slices: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"slices: {error.filename}: {error.strerror}" if error.filename else f"slices: {error}",
              file=sys.stderr)
        return 1
    print(f"slices: {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    # Run as python -m, this file is __main__ as well as brickslice.slices, which views/arrays.py imports.
    # The package module's main is the one that catches the SliceError that arrays raises.
    from brickslice import slices
    sys.exit(slices.main())
