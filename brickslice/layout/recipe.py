"""Layout recipes, read apart from the cells' schematics."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import GROUND, POWER, ROOT, read_toml
from ..tech import rules as rule_table

CELLS = ROOT / "cells"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
KINDS = ("logic", "tap", "fill")
DIRECTIONS = ("input", "output", "inout")
TABLES = ("cell", "rows", "tracks")
ARRAYS = ("device", "pin", "wire")
DEVICE_FIELDS = {"name", "model", "w", "l", "fingers", "gate", "source", "drain"}


class RecipeError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    fingers: int
    gate: str
    source: str
    drain: str

    @property
    def row(self):
        return MODELS[self.model]


@dataclass(frozen=True)
class Pin:
    name: str           # the label, which is the port name
    direction: str
    track: int
    metal2: int
    net: str            # the net whose metal the label sits on


@dataclass(frozen=True)
class Token:
    """One place along a diffusion row: a gate, a diffusion, a break or nothing."""
    kind: str           # "gate", "diffusion", "break", "empty"
    name: str = ""      # device for a gate, net for a diffusion
    contacted: bool = False
    contacts: int | None = None   # at most this many contacts; None is as many as fit, 0 is none


@dataclass(frozen=True)
class Wire:
    net: str
    layer: str          # "GatPoly", "Metal1" or "Metal2"
    track: int
    columns: tuple      # Metal2 wires drop a Via1 in each
    contacts: tuple = ()  # GatPoly wires: the only columns whose gates keep a contact


@dataclass
class Recipe:
    name: str
    kind: str
    sites: int
    path: Path
    devices: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    wires: list = field(default_factory=list)

    @property
    def nets(self):
        names = {POWER, GROUND}
        for device in self.devices.values():
            names.update((device.gate, device.source, device.drain))
        return names


def path_of(cell):
    return CELLS / cell / "layout.toml"


def _fail(path, message):
    raise RecipeError(f"{path}: {message}")


def _nm(value):
    return round(value * 1000)


def _sections(data, path):
    for key in TABLES:
        if not isinstance(data.get(key, {}), dict):
            _fail(path, f"[{key}] must be a table, written [{key}]")
    for key in ARRAYS:
        entries = data.get(key, [])
        if isinstance(entries, dict):
            label = entries.get("name", entries.get("net"))
            named = f" ({key} {label})" if isinstance(label, str) else ""
            _fail(path, f"[{key}] is a single table{named}, but each {key} must be an array entry, "
                        f"written [[{key}]]")
        if not isinstance(entries, list):
            _fail(path, f"{key} must be an array of tables, written [[{key}]]")
        for index, entry in enumerate(entries, 1):
            if not isinstance(entry, dict):
                _fail(path, f"{key} entry {index} is not a table (write each {key} as [[{key}]])")


def _length(path, device, key, value, rules, least):
    """A drawn width or length in um, on the manufacturing grid and no less than the rule least."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(path, f"device {device}: {key} must be a number in um, not {value!r}")
    if value <= 0:
        _fail(path, f"device {device}: {key} = {value} um must be positive")

    # Allow a millionth of a step, because TOML floats such as 0.74 sit a few ulps off the grid.
    steps = value / rules.grid
    if abs(steps - round(steps)) > 1e-6:
        _fail(path, f"device {device}: {key} = {value} um is off the {_nm(rules.grid)} nm grid")
    if _nm(value) < _nm(rules[least]):
        _fail(path, f"device {device}: {key} = {value} um is below {least} ({rules[least]} um)")
    return float(value)


def _column(place, columns):
    return isinstance(place, int) and not isinstance(place, bool) and 0 <= place < columns


def _parse_token(text, path, row):
    if text == "|":
        return Token("break")
    if text == ".":
        return Token("empty")
    if text.startswith("~"):
        if len(text) == 1:
            _fail(path, f"{row} row: '~' needs a net name")
        return Token("diffusion", text[1:], contacted=False)
    if ":" in text:
        net, _, count = text.partition(":")
        if not net or not (count.isascii() and count.isdigit()):
            _fail(path, f"{row} row: {text!r} must be a net and a contact count, such as VDD:2")
        return Token("diffusion", net, contacted=True, contacts=int(count))
    return Token("name", text)


def load(source, rules=None):
    """Read the recipe of a cell from its name, folder or layout file.

    Widths and lengths are checked against rules, the rule table, which is loaded when not given."""
    path = Path(source)
    if path.is_dir():
        path = path / "layout.toml"
    elif not path.suffix:
        path = path_of(str(source))
    data = read_toml(path, RecipeError, "recipe")
    if rules is None:
        rules = rule_table.load()

    # cell table
    unknown = set(data) - {"cell", "device", "rows", "tracks", "pin", "wire"}
    if unknown:
        _fail(path, f"unknown sections {sorted(unknown)}")
    _sections(data, path)
    cell = data.get("cell", {})
    name = cell.get("name")
    if not name or not isinstance(name, str):
        _fail(path, "[cell] has no name")
    kind = cell.get("kind", "logic")
    if kind not in KINDS:
        _fail(path, f"unknown cell kind {kind!r} (one of {', '.join(KINDS)})")
    sites = cell.get("sites")
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        _fail(path, "[cell] sites must be a whole number of sites")
    recipe = Recipe(name, kind, sites, path)

    # device entries
    for entry in data.get("device", []):
        device_name = entry.get("name")
        if not device_name:
            _fail(path, "a device has no name")
        if not isinstance(device_name, str):
            _fail(path, f"device {device_name!r}: name must be a name in quotes")
        missing = {"model", "w", "l", "gate", "source", "drain"} - set(entry)
        if missing:
            _fail(path, f"device {device_name} lacks {sorted(missing)}")
        unknown = set(entry) - DEVICE_FIELDS
        if unknown:
            _fail(path, f"device {device_name} has unknown fields {sorted(unknown)}")
        for key in ("model", "gate", "source", "drain"):
            if not isinstance(entry[key], str) or not entry[key]:
                _fail(path, f"device {device_name}: {key} must be a name in quotes, not {entry[key]!r}")
        if entry["model"] not in MODELS:
            _fail(path, f"device {device_name}: unknown device {entry['model']!r} "
                        f"(only {', '.join(MODELS)} are drawn)")
        width = _length(path, device_name, "w", entry["w"], rules, "Act.a")
        length = _length(path, device_name, "l", entry["l"], rules, "Gat.a")
        fingers = entry.get("fingers", 1)
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            _fail(path, f"device {device_name}: fingers must be a whole number of one or more, "
                        f"not {fingers!r}")
        if device_name in recipe.devices:
            _fail(path, f"device {device_name} is listed twice")
        recipe.devices[device_name] = Device(
            device_name, entry["model"], width, length, fingers,
            entry["gate"], entry["source"], entry["drain"])
    if kind != "logic" and recipe.devices:
        _fail(path, f"a {kind} cell has no devices")

    # diffusion rows
    rows = data.get("rows", {})
    if kind == "logic":
        for row in ("nmos", "pmos"):
            if row not in rows:
                _fail(path, f"[rows] has no {row} row")
            if not isinstance(rows[row], str):
                _fail(path, f"[rows] {row} must be one string of places, not {rows[row]!r}")
        texts = {row: rows[row].split() for row in ("nmos", "pmos")}
        if len(texts["nmos"]) != len(texts["pmos"]):
            _fail(path, "the nmos and pmos rows must have the same number of places, one a column")
        for row, words in texts.items():
            tokens = []
            for word in words:
                token = _parse_token(word, path, row)
                if token.kind == "name":
                    if token.name in recipe.devices:
                        token = Token("gate", token.name)
                    else:
                        token = Token("diffusion", token.name, contacted=True)
                tokens.append(token)
            recipe.rows[row] = tokens
    elif rows:
        _fail(path, f"a {kind} cell has no rows")

    # nets, tracks, pins
    nets = recipe.nets
    for row, tokens in recipe.rows.items():
        for token in tokens:
            if token.kind == "diffusion" and token.name not in nets:
                _fail(path, f"{row} row names unknown net or device {token.name!r}")
    for net, track in data.get("tracks", {}).items():
        if net not in nets:
            _fail(path, f"[tracks] names unknown net {net!r}")
        if not isinstance(track, int) or isinstance(track, bool):
            _fail(path, f"[tracks] {net}: a track is a whole number")
        recipe.tracks[net] = track
    for entry in data.get("pin", []):
        unknown = set(entry) - {"name", "net", "direction", "track", "metal2"}
        if unknown:
            _fail(path, f"pin {entry.get('name')!r} has unknown fields {sorted(unknown)}")
        pin_name = entry.get("name")
        net = entry.get("net", pin_name)
        if not isinstance(pin_name, str) or not isinstance(net, str):
            _fail(path, f"pin {pin_name!r}: name and net must be names in quotes")
        if not pin_name or net not in nets or net in (POWER, GROUND):
            _fail(path, f"pin {pin_name!r} does not label a signal net of the cell")
        direction = entry.get("direction")
        if direction not in DIRECTIONS:
            _fail(path, f"pin {pin_name}: direction must be one of {', '.join(DIRECTIONS)}")
        for key in ("track", "metal2"):
            if not isinstance(entry.get(key), int) or isinstance(entry.get(key), bool):
                _fail(path, f"pin {pin_name}: {key} must be a track number")
        recipe.pins.append(Pin(pin_name, direction, entry["track"], entry["metal2"], net))

    # wire entries
    columns = len(recipe.rows.get("nmos", []))
    for entry in data.get("wire", []):
        unknown = set(entry) - {"net", "layer", "track", "columns", "contacts"}
        if unknown:
            _fail(path, f"a wire has unknown fields {sorted(unknown)}")
        net = entry.get("net")
        if not isinstance(net, str) or net not in nets:
            _fail(path, f"a wire names unknown net {net!r}")
        if entry.get("layer") not in ("GatPoly", "Metal1", "Metal2"):
            _fail(path, f"wire of {net}: layer must be GatPoly, Metal1 or Metal2")
        track, places = entry.get("track"), entry.get("columns")
        if not isinstance(track, int) or isinstance(track, bool):
            _fail(path, f"wire of {net}: track must be a track number")
        if not isinstance(places, list) or len(places) < 2 or not all(
                _column(place, columns) for place in places):
            _fail(path, f"wire of {net}: columns must list two or more columns of the rows")
        contacts = entry.get("contacts", [])
        if not isinstance(contacts, list) or not all(_column(place, columns) for place in contacts):
            _fail(path, f"wire of {net}: contacts must list columns of the rows")
        if contacts and entry["layer"] != "GatPoly":
            _fail(path, f"wire of {net}: only a GatPoly wire takes contacts")
        if not set(contacts) <= set(places):
            _fail(path, f"wire of {net}: contacts {sorted(set(contacts) - set(places))} are not among its columns")
        recipe.wires.append(Wire(net, entry["layer"], track, tuple(sorted(places)), tuple(sorted(contacts))))

    # unique pin names and nets
    for key in ("name", "net"):
        values = [getattr(pin, key) for pin in recipe.pins]
        if len(set(values)) != len(values):
            _fail(path, f"two pins share a {key}")

    _check_rows(recipe)
    return recipe


def _check_rows(recipe):
    path = recipe.path
    placed = {name: 0 for name in recipe.devices}
    for row, tokens in recipe.rows.items():
        # gates between source and drain
        for index, token in enumerate(tokens):
            if token.kind != "gate":
                continue
            device = recipe.devices[token.name]
            if device.row != row:
                _fail(path, f"device {device.name} ({device.model}) is placed in the {row} row")
            placed[device.name] += 1
            left = tokens[index - 1] if index > 0 else None
            right = tokens[index + 1] if index + 1 < len(tokens) else None
            if not (left and right and left.kind == "diffusion" and right.kind == "diffusion"):
                _fail(path, f"device {device.name} needs a diffusion net on both sides in the {row} row")
            if {left.name, right.name} != {device.source, device.drain}:
                _fail(path, f"device {device.name} sits between {left.name} and {right.name}, "
                            f"but its source and drain are {device.source} and {device.drain}")

        # breaks and uncontacted diffusions
        for index, token in enumerate(tokens):
            if token.kind == "break":
                left = tokens[index - 1] if index > 0 else None
                right = tokens[index + 1] if index + 1 < len(tokens) else None
                if not (left and right and left.kind == "diffusion" and right.kind == "diffusion"
                        and left.contacted and right.contacted):
                    _fail(path, f"a break in the {row} row needs a contacted diffusion on both sides")
            if token.kind == "diffusion" and not token.contacted:
                neighbours = [tokens[i] for i in (index - 1, index + 1) if 0 <= i < len(tokens)]
                if len(neighbours) < 2 or any(neighbour.kind != "gate" for neighbour in neighbours):
                    _fail(path, f"uncontacted diffusion {token.name} in the {row} row must lie between gates")

    # finger counts
    for name, count in placed.items():
        if count != recipe.devices[name].fingers:
            _fail(path, f"device {name} has {recipe.devices[name].fingers} fingers "
                        f"but is placed {count} times")

    # column kinds and gate lengths
    nmos, pmos = recipe.rows.get("nmos", []), recipe.rows.get("pmos", [])
    for column, (lower, upper) in enumerate(zip(nmos, pmos)):
        kinds = {token.kind for token in (lower, upper)} - {"empty"}
        if len(kinds) > 1:
            _fail(path, f"column {column} mixes a {lower.kind} and a {upper.kind}")
        if kinds == {"gate"} and lower.kind == upper.kind == "gate":
            if recipe.devices[lower.name].l != recipe.devices[upper.name].l:
                _fail(path, f"column {column}: the gates of {lower.name} and {upper.name} differ in length")
