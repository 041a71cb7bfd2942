"""Kit standard cells for ngspice, written from the kit's CDL."""

import argparse
import os
import re
import sys
from pathlib import Path

from .. import ROOT, read_text

CDL = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mod.lib"
BUILD = ROOT / "build" / "kit"

# CDL devices we map, and the instance parameters we carry over
KIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMETERS = ("w", "l", "ng", "m")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpf])?", re.IGNORECASE)


class KitNetlistError(Exception):
    pass


def kit_file(relative, what):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitNetlistError(f"PDK_ROOT is not set, so the kit's {what} cannot be found")
    return Path(root) / relative


def joined(text):
    return re.sub(r"\n[ \t]*\+", " ", text).splitlines()


# kit model parameters

def model_parameters(text, source):
    """Instance parameters that each subcircuit of KIT_MODELS takes, from the kit's model library."""
    accepted = {}
    for line in joined(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in KIT_MODELS:
            accepted[words[1]] = {word.split("=")[0].lower() for word in words[2:] if "=" in word}
    missing = [model for model in KIT_MODELS if model not in accepted]
    if missing:
        raise KitNetlistError(f"{source}: no .subckt {', '.join(missing)}")
    return accepted


# CDL reading

def read_cells(text, source):
    """Ports and device lines of every .SUBCKT in a CDL file, by cell name."""
    cells, name = {}, None
    for number, line in enumerate(joined(text), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise KitNetlistError(f"{source}: .SUBCKT {words[1:2]} inside {name} (line {number})")
            if len(words) < 2:
                raise KitNetlistError(f"{source}: .SUBCKT without a name (line {number})")
            name = words[1]
            if name in cells:
                raise KitNetlistError(f"{source}: {name} is defined twice")
            cells[name] = (words[2:], [])
        elif keyword == ".ends":
            if name is None:
                raise KitNetlistError(f"{source}: .ENDS outside a subcircuit (line {number})")
            name = None
        elif name is not None:
            cells[name][1].append(words)
        else:
            raise KitNetlistError(f"{source}: unread line {line.strip()!r} outside a subcircuit")
    if name is not None:
        raise KitNetlistError(f"{source}: .SUBCKT {name} has no .ENDS")
    return cells


def device_line(cell, words, accepted):
    """One CDL MOSFET as an X instance of its kit model."""
    device = words[0]
    if device[0].lower() != "m":
        raise KitNetlistError(f"{cell}: device {device} is not a MOSFET, and only "
                              f"{' and '.join(KIT_MODELS)} are mapped")
    if len(words) < 6 or "=" in "".join(words[1:6]):
        raise KitNetlistError(f"{cell}: device {device} needs four nets and a model")
    model = words[5]
    if model not in accepted:
        raise KitNetlistError(f"{cell}: device {device} has model {model}, not one of {', '.join(KIT_MODELS)}")

    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in PARAMETERS or key not in accepted[model]:
            raise KitNetlistError(f"{cell}: device {device} has parameter {word!r}, which is not mapped to {model}")
        if not NUMBER.fullmatch(value):
            raise KitNetlistError(f"{cell}: device {device} has {key}={value!r}, which is not a number")
        if key in values:
            raise KitNetlistError(f"{cell}: device {device} gives {key} twice")
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise KitNetlistError(f"{cell}: device {device} has no {key}")

    settings = " ".join(f"{key}={values[key]}" for key in PARAMETERS if key in values)
    return f"X{device} {' '.join(words[1:5])} {model} {settings}"


def subcircuit(cells, cell, accepted, source):
    if cell not in cells:
        raise KitNetlistError(f"{source}: no cell {cell}")
    ports, devices = cells[cell]
    lines = [f".subckt {cell} {' '.join(ports)}"]
    lines += [device_line(cell, words, accepted) for words in devices]
    return lines + [f".ends {cell}"]


def write(names, folder=BUILD, cdl=None, models=None):
    """Writes folder/CELL.spice for every named kit cell, and returns the paths.

    Every cell is converted before any file is written, so a failing list leaves no partial set."""
    cdl = Path(cdl) if cdl else kit_file(CDL, "CDL")
    models = Path(models) if models else kit_file(MODELS, "MOSFET models")
    accepted = model_parameters(read_text(models, KitNetlistError, "kit model library"), models)
    cells = read_cells(read_text(cdl, KitNetlistError, "kit CDL"), cdl)

    texts = {}
    for name in names:
        lines = [f"* {name} for ngspice, written by brickslice.study.kit_netlist from {cdl}"]
        texts[name] = "\n".join(lines + subcircuit(cells, name, accepted, cdl)) + "\n"

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brickslice.study kit-netlist")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--out", type=Path, default=BUILD)
    parser.add_argument("--cdl", type=Path, help=f"the CDL to read (default $PDK_ROOT/{CDL})")
    arguments = parser.parse_args(argv)
    try:
        for path in write(arguments.cells, arguments.out, arguments.cdl):
            print(f"wrote {path}")
    except KitNetlistError as error:
        print(f"kit-netlist: {error}", file=sys.stderr)
        return 2
    return 0
