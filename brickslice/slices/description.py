"""Slice descriptions: one row of equal bits, or a stack of rows."""

import re
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, read_toml
from ..layout import recipe as recipes
from ..tech import template as templates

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


# reading descriptions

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


def row_sites(row, widths):
    """A row holds its bits and a closing tap."""
    return row.bits * row.pitch + widths[TAP]


def load_slice(path, template, widths=None):
    path = Path(path)
    data = read_toml(path, SliceError, "slice description")

    # row keys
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

    # the bit's cells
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

    # bit and row widths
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

    # stacked rows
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

    # rows share rails and columns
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


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)

