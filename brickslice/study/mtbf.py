"""MTBF of a flip-flop, of a two-stage synchroniser and of a block of them, as log10 of years."""

import math
from dataclasses import dataclass

YEAR = 365.25 * 24 * 3600       # s
TARGET_YEARS = 1000             # the two-stage synchroniser's aim in the report

# Stated rates of the report. The data changes at most once every fourth clock, as in the power
# figures of the sizing sweep.
CLOCKS = {1.2: 500e6, 0.6: 20e6}    # Hz, by supply
DATA_SHARE = 0.25                   # data edges a clock cycle

# condition of every reported MTBF
HELD_CLOCK = ("These figures apply the master's tau, measured with CLK held high, over the whole t_s, so they "
              "hold only while CLK stays high until t_s. With a 50% clock the slave resolves the rest of the "
              "period with a larger tau, and at 1.20 V the MTBF then falls far short of these figures (one and "
              "two stages at tt_1p20V_27C and ss_1p20V_m40C at 500 MHz, and sync2x8 at tt_1p20V_27C).")

DOUBLINGS = 200         # search for a period long enough to reach the aim
HALVINGS = 80           # bisection of that period


class MtbfError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    """Tau and T0 of one D edge, in seconds."""
    tau: float
    t0: float


def positive(value, what):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise MtbfError(f"{what} is {value!r}, not a positive finite number")
    return float(value)


def log_window(settling, edges):
    """Natural log of the window T0 e^(-t_s / tau), the mean of the D edges' windows.

    Data edges alternate, so half the changes meet each edge's window. The sum is taken in logs,
    because e^(t_s / tau) overflows a double above t_s / tau = 709."""
    if not (isinstance(settling, (int, float)) and math.isfinite(settling) and settling >= 0):
        raise MtbfError(f"a settling time of {settling!r} s")
    if not edges:
        raise MtbfError("no D edge to evaluate")
    terms = []
    for name, edge in edges.items():
        tau, t0 = positive(edge.tau, f"tau of the D {name}"), positive(edge.t0, f"T0 of the D {name}")
        term = math.log(t0) - settling / tau
        if not math.isfinite(term):
            raise MtbfError(f"D {name}: t_s / tau = {settling:g} / {tau:g} overflows even as a logarithm")
        terms.append(term)
    largest = max(terms)
    return largest + math.log(sum(math.exp(term - largest) for term in terms) / len(terms))


def log10_years(settling, edges, data_rate, clock_rate, stages=1):
    """log10 of MTBF in years of a synchroniser of stages flip-flops, each given settling s to resolve.

    One stage is the lecture's MTBF = e^(t_s / tau) / (T0 f_data f_clk). Each further stage sees the
    failures of the one before as its data rate (section 2.7.1 of the thesis, whose equations 2.11 and
    2.12 print the exponent without its minus sign), so two stages give
    e^(2 t_s / tau) / (T0^2 f_data f_clk^2)."""
    data_rate = positive(data_rate, "the data rate")
    clock_rate = positive(clock_rate, "the clock rate")
    if not (isinstance(stages, int) and stages >= 1):
        raise MtbfError(f"{stages!r} stages")
    natural = -math.log(data_rate) - stages * (math.log(clock_rate) + log_window(settling, edges))
    value = (natural - math.log(YEAR)) / math.log(10)
    if not math.isfinite(value):
        raise MtbfError(f"the MTBF at t_s = {settling:g} s does not fit a double even as a logarithm")
    return value


def combined(logs):
    """log10 of the MTBF of paths that each fail on their own, from each path's log10 MTBF."""
    if not logs:
        raise MtbfError("no path to combine")
    for value in logs:
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MtbfError(f"a path's log10 MTBF is {value!r}")
    least = min(logs)
    return least - math.log10(sum(10 ** (least - value) for value in logs))


def stated_clock(vdd):
    try:
        return CLOCKS[round(vdd, 3)]
    except KeyError:
        raise MtbfError(f"no clock rate is stated for {vdd:g} V") from None


@dataclass(frozen=True)
class Highest:
    clock: float        # Hz
    settling: float     # s, a period less the setup time


def highest_clock(edges, setup, clock_to_q, stages=2, years=TARGET_YEARS, share=DATA_SHARE):
    """The highest clock at which the synchroniser still reaches years, with the data at share of it.

    Each stage settles for a period less the next stage's setup time. MTBF rises with the period,
    so the period is found by bisection between the shortest one at which a flip-flop works at all
    (setup plus clock-to-Q) and one that reaches the aim."""
    setup = float(setup)
    if not math.isfinite(setup):
        raise MtbfError(f"a setup time of {setup!r} s")
    clock_to_q = positive(clock_to_q, "the clock-to-Q delay")
    positive(share, "the data share")
    aim = math.log10(positive(years, "the aim in years"))

    def margin(period):
        return log10_years(period - setup, edges, share / period, 1 / period, stages) - aim

    shortest = max(setup, 0.0) + clock_to_q
    if margin(shortest) >= 0:
        raise MtbfError(f"the aim of {years:g} years is reached at a period of {shortest:g} s, where the "
                        "flip-flop's setup and clock-to-Q already limit the clock")
    low, high = shortest, 2 * shortest
    for _ in range(DOUBLINGS):
        if margin(high) >= 0:
            break
        low, high = high, 2 * high
    else:
        raise MtbfError(f"no period up to {high:g} s reaches {years:g} years")
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        if margin(middle) >= 0:
            high = middle
        else:
            low = middle
    return Highest(1 / high, high - setup)
