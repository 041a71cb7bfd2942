"""Block GDS: the routed DEF, with each cell's own GDS in place of its LEF abstract."""

import argparse
import sys

import klayout.db as db


def merge(def_path, out_path, tech_lef, map_file, lefs, layouts):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [tech_lef] + lefs
    config.map_file = map_file
    config.read_lef_with_def = False
    config.paths_relative_to_cwd = True
    # Mode 2 takes every macro from the given layouts and never from LEF geometry.
    config.macro_resolution_mode = 2
    config.macro_layout_files = layouts
    config.produce_lef_pins = False
    config.produce_obstructions = False
    config.produce_cell_outlines = False
    layout = db.Layout()
    layout.read(def_path, options)

    missing = [cell.name for cell in layout.each_cell()
               if cell.is_ghost_cell() or (cell.is_empty() and cell.name.startswith("bs_"))]
    if missing:
        raise SystemExit(f"merge_gds: no layout for {', '.join(sorted(set(missing)))}")
    layout.write(out_path)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("def_path")
    parser.add_argument("out_path")
    parser.add_argument("--tech-lef", required=True)
    parser.add_argument("--map", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    arguments = parser.parse_args(argv)
    layout = merge(arguments.def_path, arguments.out_path, arguments.tech_lef, arguments.map,
                   arguments.lef, arguments.gds)
    print(f"merge_gds: wrote {arguments.out_path} ({layout.top_cell().name})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
