"""Placement of a slice array, and the reach of its ties."""

import math

from .. import GROUND
from ..layout.geometry import NM, nm
from .description import FILLS, TAP, Placed, SliceError, stems

# bits, taps and fill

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


# tie reach

def tie_reach(array, placed, layouts, template, rules):
    """The farthest that any device diffusion lies from a tie of its own row, against LU.a and LU.b.

    Returns (distance in um, limit in um, rule, instance) of the worst diffusion. The farthest point of a
    diffusion lies at one of its ends or midway between two ties, on its edge away from the rail."""
    site = nm(template.site_width)
    worst = None
    for index, row in enumerate(array.rows):
        # Only the ptap1 is read, because the ntap1 of bs_tap spans the same columns.
        ties = sorted((item.site * site + shape.x0, item.site * site + shape.x1)
                      for item in placed if item.row == index and item.cell == TAP
                      for shape in layouts[TAP].on("Activ") if shape.net == GROUND)
        if not ties:
            raise SliceError(f"{row.path}: row {index} has no tap")
        middles = [(left[1] + right[0]) / 2 for left, right in zip(ties, ties[1:])]

        # farthest diffusion from a tie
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
