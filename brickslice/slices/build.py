"""python -m brickslice.slices: build the slice arrays."""

import argparse
import sys
import time
from pathlib import Path

from .. import ROOT, read_toml
from ..layout import recipe as recipes
from ..layout.cells import build as draw_cell
from ..layout.context import DrawError
from ..layout.geometry import NM, nm
from ..tech import rules as rule_table
from ..tech import template as templates
from . import arrays
from . import record as manifest
from .description import FILLS, SLICES, TAP, SliceError, load, shown
from .placement import check_ties, place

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
    known = [record.get(shown(path)) for path in paths]
    arrays = {(item["name"], item["module"]) for item in known if item} | set(names)
    gone = {path for name, module in arrays for path in manifest.files(out, name, module)}
    for path in sorted(gone):
        path.unlink(missing_ok=True)

    # A description that shares a file with these loses its record, because its views are no longer whole.
    for key, item in record.items():
        if item and gone & set(manifest.files(out, item["name"], item["module"])):
            record[key] = {}
    record.update({shown(path): {} for path in paths})
    manifest.save(out / "slices", record)


def build(paths, out, template, rules, layouts=None):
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

    # one array a view path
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

    # signoff.toml of current arrays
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

