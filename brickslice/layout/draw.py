"""python -m brickslice.layout: GDS and LEF of every recipe."""

import argparse
import sys
import time
from pathlib import Path

from .. import ROOT
from ..tech import rules as rule_table
from ..tech import template as templates
from . import gds
from . import recipe as recipes
from .cells import build
from .context import DrawError
from .geometry import NM


def cell_names():
    return sorted(path.parent.name for path in recipes.CELLS.glob("*/layout.toml"))


def outputs(names, out):
    paths = [out / "lef" / "bs_site.lef", out / "template.tcl"]
    for name in names:
        paths += [out / "gds" / f"{name}.gds", out / "lef" / f"{name}.lef"]
    return paths


def replace(path, write):
    """Write through a temporary file, so a failed write leaves no half-written view."""
    temporary = path.with_name(path.name + ".part")
    try:
        write(temporary)
        temporary.replace(path)
    finally:
        temporary.unlink(missing_ok=True)


def main(argv=None):
    from ..views import lef, tcl

    parser = argparse.ArgumentParser(prog="python -m brickslice.layout")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every recipe)")
    parser.add_argument("--out", type=Path, default=ROOT / "build")
    arguments = parser.parse_args(argv)
    names = arguments.cells or cell_names()

    # Old views of every requested cell go first, so a run that stops part-way leaves nothing
    # stale for extraction or signoff to judge.
    for path in outputs(names, arguments.out):
        path.unlink(missing_ok=True)

    # cells, site and template
    start = time.monotonic()
    try:
        rules = rule_table.load()
        template = templates.check(templates.load(), rules)
        for name in names:
            recipe = recipes.load(recipes.path_of(name), rules)
            layout = build(recipe, template, rules)
            replace(arguments.out / "gds" / f"{name}.gds", lambda path: gds.write(layout, path))
            replace(arguments.out / "lef" / f"{name}.lef",
                    lambda path: lef.write(layout, template, path, recipe.kind))
            print(f"drew {name}: {layout.width / NM:.2f} x {layout.height / NM:.2f} um")
        replace(arguments.out / "lef" / "bs_site.lef", lambda path: lef.write_site(template, path))
        replace(arguments.out / "template.tcl", lambda path: tcl.write_template(template, path))
    except (DrawError, recipes.RecipeError, rule_table.RuleError, templates.TemplateError) as error:
        print(f"draw: {error}", file=sys.stderr)
        return 1
    print(f"draw: {time.monotonic() - start:.1f} s")
    return 0

