"""Block timing report: worst setup and hold slack of each corner from the output of block/timing.tcl."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

RUN_KEYS = ("command", "date", "commit")
SETTINGS = ("block", "sdc", "rules")
ROUNDING = 2e-4

CORNER_START = re.compile(r"^corner (\S+)$")
CORNER_END = re.compile(r"^end of corner (\S+)$")
SETTING = re.compile(r"^(block|sdc|rules) (\S+)$")
CLOCK = re.compile(r"^clock (\S+) period (\S+)$")
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
POINT = re.compile(r"^(Startpoint|Endpoint): (\S+)( \(.*\))?$")
PATH_GROUP = re.compile(r"^Path Group: (\S+)$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
EDGE = re.compile(r"^\s+(?:\S+\s+)*clock (\S+) \((rise|fall) edge\)$")
SUMMARY = re.compile(r"^\s+(\S+)\s+data (arrival|required) time$")
SLACK = re.compile(r"^\s+(\S+)\s+slack \((MET|VIOLATED)\)$")
SKIPPED = re.compile(r"^\[INFO ")


class TimingReportError(Exception):
    pass


@dataclass
class TimingPath:
    start: str
    end: str
    group: str
    kind: str               # max (setup) or min (hold)
    clock: str              # capture clock
    slack: float


@dataclass
class Corner:
    name: str
    settings: dict
    periods: dict
    paths: list
    warnings: list


@dataclass
class Row:
    corner: str
    clock: str
    period: float
    setup: TimingPath
    reached: float
    hold: TimingPath


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise TimingReportError(f"{where}: {text!r} is not a number") from None


def read_path(lines, start, where):
    """The path report that starts at lines[start], and the index after its slack line."""
    group = kind = clock = None
    points, summary = {}, {}
    arrived = False
    for index in range(start, len(lines)):
        line = lines[index]
        at = f"{where}, line {index + 1}"
        if index > start and line.startswith(("Startpoint:", "corner ", "end of corner ")):
            break
        if line.startswith(("Startpoint:", "Endpoint:")):
            match = POINT.match(line)
            if not match or match.group(1) in points:
                raise TimingReportError(f"{at}: unparsed path point {line!r}")
            points[match.group(1)] = match.group(2)
        elif line.startswith("Path Group:"):
            match = PATH_GROUP.match(line)
            if not match:
                raise TimingReportError(f"{at}: unparsed path group {line!r}")
            group = match.group(1)
        elif line.startswith("Path Type:"):
            match = PATH_TYPE.match(line)
            if not match:
                raise TimingReportError(f"{at}: unparsed path type {line!r}")
            kind = match.group(1)
        elif "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise TimingReportError(f"{at}: unparsed slack line {line!r}")
            slack = number(match.group(1), at)
            if None in (group, kind, clock) or len(summary) != 2 or len(points) != 2:
                raise TimingReportError(f"{at}: the path report lacks its start or end point, group, type, "
                                        "capture clock, arrival or required time")
            if (match.group(2) == "MET") != (slack >= 0):
                raise TimingReportError(f"{at}: a slack of {slack:g} is not {match.group(2)}")
            arrival = -summary["arrival"]
            expected = summary["required"] - arrival if kind == "max" else arrival - summary["required"]
            if abs(expected - slack) > ROUNDING:
                raise TimingReportError(f"{at}: a slack of {slack:g} does not match the arrival and required "
                                        f"times ({expected:g})")
            return TimingPath(points["Startpoint"], points["Endpoint"], group, kind, clock, slack), index + 1
        elif "data arrival time" in line or "data required time" in line:
            match = SUMMARY.match(line)
            if not match:
                raise TimingReportError(f"{at}: unparsed time line {line!r}")
            if match.group(2) == "arrival":
                arrived = True
            # The last pair before the slack line is the summary, with the arrival time negated.
            summary[match.group(2)] = number(match.group(1), at)
        elif arrived and clock is None and "clock" in line and "edge)" in line:
            match = EDGE.match(line)
            if not match:
                raise TimingReportError(f"{at}: unparsed clock edge {line!r}")
            clock = match.group(1)
    raise TimingReportError(f"{where}, line {start + 1}: a path report without a slack line")


def items(lines, start):
    """The indented names listed after lines[start - 1], and the index after them."""
    found = []
    index = start
    while index < len(lines) and lines[index].startswith(" ") and lines[index].strip():
        found.append(lines[index].strip())
        index += 1
    return found, index


def read_corner(name, lines, start, end, where):
    settings, periods, paths, warnings = {}, {}, [], []
    annotation = {}
    index = start
    while index < end:
        line = lines[index]
        at = f"{where}, line {index + 1}"
        if not line.strip() or SKIPPED.match(line):
            index += 1
        elif line.startswith("Startpoint:"):
            path, index = read_path(lines[:end], index, where)
            paths.append(path)
        elif line == "No paths found.":
            index += 1
        elif line.startswith(("Warning", "[WARNING")):
            listed, index = items(lines[:end], index + 1)
            text = re.sub(r"^(Warning: |\[WARNING [^\]]*\] )", "", line).rstrip(".")
            warnings.append(f"{text} ({', '.join(listed)})" if listed else text)
        elif line.startswith(("Error", "[ERROR")):
            raise TimingReportError(f"{at}: {line}")
        elif match := SETTING.match(line):
            if match.group(1) in settings:
                raise TimingReportError(f"{at}: a second {match.group(1)} line")
            settings[match.group(1)] = match.group(2)
            index += 1
        elif match := CLOCK.match(line):
            if match.group(1) in periods:
                raise TimingReportError(f"{at}: clock {match.group(1)} listed twice")
            period = number(match.group(2), at)
            if period <= 0:
                raise TimingReportError(f"{at}: clock {match.group(1)} has a period of {period:g}")
            periods[match.group(1)] = period
            index += 1
        elif match := ANNOTATION.match(line):
            listed, index = items(lines[:end], index + 1)
            count = int(match.group(1))
            if match.group(2) in annotation or count != len(listed):
                raise TimingReportError(f"{at}: garbled annotation report {line!r}")
            annotation[match.group(2)] = listed
        else:
            raise TimingReportError(f"{at}: unparsed line {line!r}")

    missing = [key for key in SETTINGS if key not in settings]
    if missing:
        raise TimingReportError(f"{where}: corner {name} names no {', '.join(missing)}")
    if sorted(annotation) != ["partially unannotated", "unannotated"]:
        raise TimingReportError(f"{where}: corner {name} has no report of unannotated drivers")
    unannotated = annotation["unannotated"] + annotation["partially unannotated"]
    if unannotated:
        raise TimingReportError(f"{where}: corner {name} has nets without parasitics, driven by "
                                f"{', '.join(unannotated)}")
    if not periods:
        raise TimingReportError(f"{where}: corner {name} lists no clock")
    return Corner(name, settings, periods, paths, warnings)


def read_log(text, corners, where="timing log"):
    """The run header and one Corner for each name in corners, in that order."""
    lines = text.splitlines()
    run, found = {}, {}
    index = 0
    while index < len(lines):
        line = lines[index]
        at = f"{where}, line {index + 1}"
        key = line.split(":", 1)[0]
        if key in RUN_KEYS and ": " in line:
            if key in run:
                raise TimingReportError(f"{at}: a second {key} line")
            run[key] = line.split(": ", 1)[1].strip()
            index += 1
        elif line.startswith(("Error", "[ERROR")):
            raise TimingReportError(f"{at}: {line}")
        elif match := CORNER_START.match(line):
            name = match.group(1)
            if name in found:
                raise TimingReportError(f"{at}: corner {name} appears twice")
            end = next((k for k in range(index + 1, len(lines)) if CORNER_END.match(lines[k])), None)
            if end is None or lines[end] != f"end of corner {name}":
                raise TimingReportError(f"{at}: the report of corner {name} is not closed")
            found[name] = read_corner(name, lines, index + 1, end, where)
            index = end + 1
        else:
            index += 1

    missing = [key for key in RUN_KEYS if not run.get(key)]
    if missing:
        raise TimingReportError(f"{where}: no {', '.join(missing)} of the run")
    absent = [name for name in corners if name not in found]
    if absent:
        raise TimingReportError(f"{where}: no report of corner {', '.join(absent)}")
    extra = [name for name in found if name not in corners]
    if extra:
        raise TimingReportError(f"{where}: corner {', '.join(extra)} was not asked for")
    for key in SETTINGS:
        values = {found[name].settings[key] for name in corners}
        if len(values) != 1:
            raise TimingReportError(f"{where}: the corners differ in {key} ({', '.join(sorted(values))})")
    return run, [found[name] for name in corners]


def worst(corner, clock, kind, where):
    paths = [path for path in corner.paths if path.clock == clock and path.kind == kind]
    if not paths:
        check = "setup" if kind == "max" else "hold"
        raise TimingReportError(f"{where}: corner {corner.name} has no {check} path captured by clock {clock}")
    return min(paths, key=lambda path: path.slack)


def rows(corners, where="timing log"):
    """One Row a corner and clock, its setup and hold slack the least of the paths that clock captures."""
    found = []
    for corner in corners:
        strangers = sorted({path.clock for path in corner.paths} - set(corner.periods))
        if strangers:
            raise TimingReportError(f"{where}: corner {corner.name} reports paths of unlisted clock "
                                    f"{', '.join(strangers)}")
        for clock, period in corner.periods.items():
            setup = worst(corner, clock, "max", where)
            found.append(Row(corner.name, clock, period, setup, period - setup.slack,
                             worst(corner, clock, "min", where)))
    return found


def markdown(run, corners):
    settings = corners[0].settings
    block, sdc, rules = settings["block"], settings["sdc"], Path(settings["rules"]).name
    lines = [
        f"Generated by `python -m brickslice.block_timing` from the output of `{run['command']}`. Do not edit.",
        "",
        "# Block timing",
        "",
        f"The routed `{block}` block is extracted with OpenRCX and the kit platform's `{rules}`. OpenSTA then "
        f"times it at each corner with our own Liberty of that corner, the extracted SPEF and `{sdc}`. "
        "Every net carries parasitics at every corner. "
        "The period reached is the SDC period less the worst setup slack of the clock.",
        "",
        "| corner | clock | SDC period (ns) | worst setup slack (ns) | period reached (ns) | worst setup path "
        "| worst hold slack (ns) | worst hold path |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows(corners):
        lines.append(f"| `{row.corner}` | `{row.clock}` | {row.period:.4f} | {row.setup.slack:.4f} "
                     f"| {row.reached:.4f} | `{row.setup.start}` to `{row.setup.end}` "
                     f"| {row.hold.slack:.4f} | `{row.hold.start}` to `{row.hold.end}` |")
    lines += ["", "## Warnings", ""]
    warned = [(corner.name, text) for corner in corners for text in corner.warnings]
    if warned:
        lines += ["OpenSTA warned as follows.", ""] + [f"- `{name}`: {text}." for name, text in warned]
    else:
        lines += ["OpenSTA gave no warning."]
    lines += ["", "## Run", "", "| command | date | commit |", "|---|---|---|",
              f"| `{run['command']}` | {run['date']} | `{run['commit']}` |", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brickslice.block_timing")
    parser.add_argument("log", type=Path)
    parser.add_argument("report", type=Path)
    parser.add_argument("--corners", nargs="+", required=True)
    arguments = parser.parse_args(argv)
    try:
        try:
            text = arguments.log.read_text()
        except FileNotFoundError:
            raise TimingReportError(f"{arguments.log}: no timing log") from None
        run, corners = read_log(text, arguments.corners, str(arguments.log))
        document = markdown(run, corners)
    except TimingReportError as error:
        print(f"block timing: {error}", file=sys.stderr)
        return 1
    arguments.report.write_text(document)
    for row in rows(corners):
        print(f"block timing: {row.corner} {row.clock}: period {row.period:.4f} ns, "
              f"setup slack {row.setup.slack:.4f} ns, period reached {row.reached:.4f} ns, "
              f"hold slack {row.hold.slack:.4f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
