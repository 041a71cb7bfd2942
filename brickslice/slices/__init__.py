from .build import build, descriptions, main, members
from .description import FILLS, NET, SLICES, TAP, Array, Placed, Slice, SliceError, bit_sites, load, load_slice, \
    row_sites, shown, stems
from .placement import check_ties, fill_cells, place, tie_reach
