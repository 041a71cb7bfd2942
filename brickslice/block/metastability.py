"""MTBF of the routed block's synchroniser paths, from its own timing and the metastability table."""

from dataclasses import dataclass

from ..study import mtbf, table
from .timing_log import TimingReportError, synchroniser_paths

NS = 1e-9


@dataclass
class PathFigure:
    path: object            # SyncPath
    period: float           # ns
    settling: float         # ns
    log10_years: float


@dataclass
class CornerFigure:
    corner: str
    edges: dict             # cell -> {"rise": Edge, "fall": Edge}
    paths: list
    log10_years: float      # every bit together


def read_table(path):
    try:
        return table.read(path)
    except table.TableError as error:
        raise TimingReportError(str(error)) from None


def path_figure(corner, path, found_table, table_path, where):
    name = f"{where}: corner {corner.name} bit {path.bit} ({path.launch} to {path.capture})"
    if path.clock not in corner.periods:
        raise TimingReportError(f"{name}: unlisted clock {path.clock}")
    if path.slack < 0:
        raise TimingReportError(f"{name}: a setup slack of {path.slack:g} ns leaves the synchroniser no time to "
                                "settle")
    try:
        edges = table.edges_at(found_table, path.cell, corner.name, table_path)
    except table.TableError as error:
        raise TimingReportError(str(error)) from None

    # The slack already has the launching clock-to-Q taken off, while T0 counts from the clock edge.
    period = corner.periods[path.clock]
    settling = path.slack + path.clock_to_q
    clock_rate = 1 / (period * NS)
    try:
        years = mtbf.log10_years(settling * NS, edges, mtbf.DATA_SHARE * clock_rate, clock_rate)
    except mtbf.MtbfError as error:
        raise TimingReportError(f"{name}: {error}") from None
    return PathFigure(path, period, settling, years), edges


def figures(corners, found_table, table_path, bits, where="timing log"):
    """One CornerFigure a corner, with the log10 MTBF in years of each synchroniser path and of all of them."""
    found = []
    for corner in corners:
        paths, edges = [], {}
        for path in synchroniser_paths(corner, bits, where):
            figure, edges[path.cell] = path_figure(corner, path, found_table, table_path, where)
            paths.append(figure)
        try:
            block = mtbf.combined([figure.log10_years for figure in paths])
        except mtbf.MtbfError as error:
            raise TimingReportError(f"{where}: corner {corner.name}: {error}") from None
        found.append(CornerFigure(corner.name, edges, paths, block))
    return found


def section(found, table_path, bits):
    """The report's Metastability section."""
    share = mtbf.DATA_SHARE
    lines = [
        "## Metastability",
        "",
        f"Each of the {bits} bits is a two-stage synchroniser. The slice 0 flip-flop is the one that can go "
        "metastable, and its Q has until the setup time of the slice 1 flip-flop of the same bit to settle. "
        "We count the settling time t_s of a path from the launching clock edge, as T0 is counted, so t_s is the "
        "setup slack of the path at the SDC period plus the launching flip-flop's clock-to-Q on that path, both as "
        "OpenSTA reports them. The slack alone would count the clock-to-Q twice, because OpenSTA has already "
        "taken it off.",
        "",
        "A path's MTBF is e^(t_s/tau) / (T0 f_data f_clk), with the window T0 e^(-t_s/tau) taken as the mean of "
        f"the D rise and D fall windows, because data edges alternate. Tau and T0 come from `{table_path}` "
        f"for the launching cell at the corner. The clock f_clk is one over the SDC period and the data rate "
        f"f_data is {share:g} f_clk. The block fails when any bit fails, so its MTBF adds the failure rates of "
        f"every bit. {mtbf.HELD_CLOCK}",
        "",
        "| corner | cell | tau rise (ns) | T0 rise (ns) | tau fall (ns) | T0 fall (ns) | f_clk (MHz) "
        "| f_data (MHz) | block MTBF (log10 years) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]

    # corners and the block
    for corner in found:
        periods = {figure.period for figure in corner.paths}
        rates = " or ".join(f"{1e3 / period:.6g}" for period in sorted(periods, reverse=True))
        data_rates = " or ".join(f"{share * 1e3 / period:.6g}" for period in sorted(periods, reverse=True))
        for cell, edges in sorted(corner.edges.items()):
            rise, fall = edges["rise"], edges["fall"]
            lines.append(f"| `{corner.corner}` | `{cell}` | {rise.tau / NS:.4g} | {rise.t0 / NS:.4g} "
                         f"| {fall.tau / NS:.4g} | {fall.t0 / NS:.4g} | {rates} | {data_rates} "
                         f"| {corner.log10_years:.2f} |")

    # each path
    lines += ["", "| corner | bit | launch | capture | Q edge | slack (ns) | clock-to-Q (ns) | t_s (ns) "
              "| MTBF (log10 years) |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in found:
        for figure in corner.paths:
            path = figure.path
            lines.append(f"| `{corner.corner}` | {path.bit} | `{path.launch}` | `{path.capture}` | {path.edge} "
                         f"| {path.slack:.4f} | {path.clock_to_q:.4f} | {figure.settling:.4f} "
                         f"| {figure.log10_years:.2f} |")
    return lines
