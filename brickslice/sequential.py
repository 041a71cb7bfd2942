"""Latch characterisation: the enable-to-Q arc, and setup and hold against the closing enable edge."""

from dataclasses import dataclass

from . import constraints, spice
from .spice import ramp

CONSTRAINT_SLEWS = (0, 2, 4)    # grid slews of the 3 x 3 setup and hold tables
PUSHOUT = 1.10                  # a pass reaches the new value within 10% more than the relaxed delay
RAIL = 0.10                     # and, once within 10% of the rail, stays there
FIRST_STEPS = 12                # the first grid point has no neighbour to predict its bracket
WIDENINGS = 3
RETRIES = 3


class SequentialError(Exception):
    pass


# enable to Q

def enable_deck(cell, corner, grid, measure_edge):
    """Per grid point: close, change D, open (Q rises), close, change D back, open (Q falls)."""
    vdd, settle = corner.vdd, grid.settle
    nodes, placed = spice.dut(cell, vdd)
    enable, data, output = nodes[cell.enable], nodes[cell.data], nodes[cell.output]
    d_edge = ramp(grid.slews[0])
    lines = [spice.header(corner, f"{cell.name} {cell.enable} to {cell.output} at {corner.name}"),
             f".include {cell.netlist}", ".param slew=0.1n load=1f"] + placed
    times = [settle * k for k in range(8)]
    lines.append(f"v{enable} {enable} 0 pwl(0 {vdd:g} {times[1]:g}n {vdd:g} {{{times[1]:g}n+slew/0.6}} 0 "
                 f"{times[3]:g}n 0 {{{times[3]:g}n+slew/0.6}} {vdd:g} {times[4]:g}n {vdd:g} "
                 f"{{{times[4]:g}n+slew/0.6}} 0 {times[6]:g}n 0 {{{times[6]:g}n+slew/0.6}} {vdd:g})")
    lines.append(f"v{data} {data} 0 pwl(0 0 {times[2]:g}n 0 {times[2] + d_edge:g}n {vdd:g} "
                 f"{times[5]:g}n {vdd:g} {times[5] + d_edge:g}n 0)")
    lines.append(f"cload_{output} {output} 0 {{load}}")
    lines += [".option reltol=1e-4 trtol=0.15 method=gear", ".control"]
    keys = []
    for i, j in grid.points:
        slew_ns, load_pf = grid.slews[i], grid.loads[j]
        stop = times[7]
        step = max(ramp(slew_ns) / 10, stop / 1000)
        lines += [f"alterparam slew={slew_ns:.6g}n", f"alterparam load={load_pf * 1000:.6g}f", "reset",
                  f"tran {step / 10:.4g}n {stop:.6g}n 0 {step:.4g}n"]
        for index, (edge_out, start, end) in enumerate((("rise", times[3], times[4]),
                                                        ("fall", times[6], times[7]))):
            more, names = measure_edge(f"{edge_out}_{i}_{j}", index, f"v({enable})", f"v({output})", "rise",
                                       edge_out, start, end, f"v{enable}", vdd)
            lines += more
            keys += names
        # the closing edge moves no output; its charge gives the fall capacitance
        for index, (start, end) in enumerate(((times[1], times[2]), (times[4], times[5]))):
            lines += [f"meas tran qclose{index} integ i(v{enable}) from={start:.6g}n to={end:.6g}n",
                      spice.echo(f"qclose{index}_{i}_{j}", f"qclose{index}")]
            keys.append(f"qclose{index}_{i}_{j}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), keys


# setup and hold

@dataclass(frozen=True)
class Constraint:
    kind: str       # "setup" or "hold"
    edge: str       # the data edge, "rise" or "fall"

    @property
    def label(self):
        return f"{self.kind}_{self.edge}"


CONSTRAINTS = [Constraint(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")]


def constraint_deck(cell, corner, grid, constraint):
    """The enable closes at 'close'; the data edge crosses 50% at 'change'."""
    vdd = corner.vdd
    nodes, placed = spice.dut(cell, vdd)
    enable, data, output = nodes[cell.enable], nodes[cell.data], nodes[cell.output]
    before, after = (0, vdd) if constraint.edge == "rise" else (vdd, 0)
    lines = [spice.header(corner, f"{cell.name} {constraint.label} at {corner.name}"),
             f".include {cell.netlist}",
             ".param dslew=0.1n gslew=0.1n close=10n change=5n load=4f closed=0"] + placed + [
             f"v{enable} {enable} 0 pwl(0 {vdd:g} {{close-gslew/1.2}} {vdd:g} {{close+gslew/1.2}} {{closed}})",
             f"v{data} {data} 0 pwl(0 {before:g} {{change-dslew/1.2}} {before:g} "
             f"{{change+dslew/1.2}} {after:g})",
             f"cload_{output} {output} 0 {{load}}",
             ".option reltol=1e-4 trtol=0.15 method=gear",
             ".end", ""]
    return "\n".join(lines)


class ConstraintRun:
    """Bisection of one constraint over the 3 x 3 slew grid in one ngspice session.

    The window of each simulation follows the relaxed data-to-output delay of its point, because a
    window sized for the slowest corner would cost most of the run in quiet time."""

    WINDOW = 8          # relaxed delays before the closing edge and after it

    def __init__(self, session, cell, corner, grid, constraint, label):
        self.session, self.cell, self.corner, self.grid = session, cell, corner, grid
        self.constraint, self.label = constraint, label
        self.transients = 0

    def frame(self, dslew, gslew, scale, lead):
        """Closing time, data change time and stop time for data 'lead' ns ahead of the closing edge."""
        close = ramp(dslew) + ramp(gslew) + max(0.0, lead) + self.WINDOW * scale / 2
        change = close - lead
        stop = max(close, change) + ramp(dslew) + ramp(gslew) + self.WINDOW * scale
        return close, change, stop

    def simulate(self, dslew, gslew, scale, lead, measures, closing=True):
        """One transient and its measurements. Without closing, the enable stays open throughout."""
        close, change, stop = self.frame(dslew, gslew, scale, lead)
        step = self.step(dslew, gslew, stop)
        commands = [f"alterparam dslew={dslew:.6g}n", f"alterparam gslew={gslew:.6g}n",
                    f"alterparam close={close:.6g}n", f"alterparam change={change:.6g}n",
                    f"alterparam load={self.grid.loads[1] * 1000:.6g}f",
                    f"alterparam closed={0 if closing else self.corner.vdd:g}", "reset",
                    f"tran {step:.4g}n {stop:.6g}n 0 {step:.4g}n"]
        self.transients += 1
        return self.measure(commands, measures(close, change, stop))

    @staticmethod
    def step(dslew, gslew, stop):
        return max(min(ramp(dslew), ramp(gslew)) / 5, stop / 150)

    def measure(self, commands, listed):
        """Measurements on the last transient, after any commands that come first."""
        for key, line in listed:
            commands = commands + [f"meas tran {key} {line}", spice.echo(key, key)]
        results = self.session.run(commands)
        return spice.need(results, [key for key, _ in listed], self.label)

    def relaxed_delay(self, dslew, gslew, guess):
        """Data-to-output delay with the enable held open.

        An enable that closes a few delays after the data would overlap a slow closing ramp and
        stretch the delay that the pass criterion is measured against, so it never closes here.

        A window guessed from the neighbouring point can be too short for a slower edge, so a
        measurement that falls outside it is repeated in a window four times as long."""
        for attempt in range(RETRIES):
            try:
                return self.relaxed_in(dslew, gslew, guess * 4 ** attempt)
            except spice.SpiceError as error:
                if "out of interval" not in str(error) or attempt + 1 == RETRIES:
                    raise

    def relaxed_in(self, dslew, gslew, guess):
        output = f"v({self.cell.output.lower()})"
        half = self.corner.vdd / 2
        lead = ramp(dslew) + self.WINDOW * guess / 2

        def measures(close, change, stop):
            return [("tq", f"when {output}={half:g} {self.constraint.edge}=1 from={change - ramp(dslew):.6g}n")]
        (when,) = self.simulate(dslew, gslew, guess, lead, measures, closing=False)
        _, change, _ = self.frame(dslew, gslew, guess, lead)
        delay = when * 1e9 - change
        if delay <= 0:
            raise SequentialError(f"{self.label}: no positive data-to-output delay")
        return delay

    def passes(self, offset, dslew, gslew, relaxed):
        """Setup: the new value arrives in time and, once within RAIL of its rail, stays. Hold: the old value stays."""
        vdd, output = self.corner.vdd, f"v({self.cell.output.lower()})"
        rise = self.constraint.edge == "rise"
        if self.constraint.kind == "setup":
            band = (1 - RAIL) * vdd if rise else RAIL * vdd
            _, change, stop = self.frame(dslew, gslew, relaxed, offset)

            def measures(close, change, stop):
                return [("vdead", f"find {output} at={change + PUSHOUT * relaxed:.6g}n"),
                        ("vpeak", f"{'max' if rise else 'min'} {output} from={change:.6g}n to={stop * 0.999:.6g}n")]
            at_deadline, peak = self.simulate(dslew, gslew, relaxed, offset, measures)
            arrived = at_deadline >= vdd / 2 if rise else at_deadline <= vdd / 2
            entered = peak >= band if rise else peak <= band
            if not (arrived and entered):
                return False

            # An extreme taken from the band crossing itself reads a hair outside the band, so the
            # stay window opens one time step after the output enters it.
            (inside,) = self.measure([], [("tband", f"when {output}={band:g} {self.constraint.edge}=1 "
                                                    f"from={change:.6g}n")])
            opens, end = inside * 1e9 + self.step(dslew, gslew, stop), stop * 0.999
            if opens >= end:
                return False
            (extreme,) = self.measure([], [("vext", f"{'min' if rise else 'max'} {output} from={opens:.9g}n "
                                                    f"to={end:.6g}n")])
            return extreme >= band if rise else extreme <= band

        def measures(close, change, stop):
            return [("vext", f"{'max' if rise else 'min'} {output} from={min(close, change) - ramp(gslew):.6g}n "
                             f"to={stop * 0.999:.6g}n")]
        (extreme,) = self.simulate(dslew, gslew, relaxed, -offset, measures)
        return extreme <= RAIL * vdd if rise else extreme >= (1 - RAIL) * vdd

    def table(self):
        values, previous = {}, None
        guess = self.grid.settle / 20
        last_ramps = None
        for i in CONSTRAINT_SLEWS:
            for j in CONSTRAINT_SLEWS:
                dslew, gslew = self.grid.slews[i], self.grid.slews[j]
                ramps = (ramp(dslew), ramp(gslew))
                shift = 0.0 if last_ramps is None else max(abs(a - b) for a, b in zip(ramps, last_ramps))
                last_ramps = ramps
                relaxed = self.relaxed_delay(dslew, gslew, guess)
                guess = relaxed

                def check(offset):
                    return self.passes(offset, dslew, gslew, relaxed)

                reach = self.WINDOW / 2 * relaxed
                try:
                    if previous is None:
                        value = constraints.bisect(check, -reach, reach, FIRST_STEPS)
                    else:
                        value = self.from_neighbour(check, previous, relaxed, shift)
                except constraints.BisectionError as error:
                    raise SequentialError(f"{self.label} at slews {dslew:g} and {gslew:g} ns: {error}") from None
                values[(i, j)] = value
                previous = value
        return values

    def from_neighbour(self, check, predicted, relaxed, shift):
        """The neighbour's value, with room for the change in edge ramps between the two points."""
        width = max(0.3 * abs(predicted), 0.3 * relaxed, shift / 2)
        for _ in range(WIDENINGS):
            try:
                return constraints.bisect(check, *constraints.bracket(predicted, width))
            except constraints.BisectionError:
                width *= 3
        raise constraints.BisectionError(f"no bracket around {predicted:.4g} ns straddles the boundary")
