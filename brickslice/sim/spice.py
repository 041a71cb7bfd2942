"""ngspice decks and single-threaded runs on the kit's models."""

import math
import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from .. import GROUND, POWER, ROOT, read_toml

LIMITS = ROOT / "signoff" / "brickslice.limits.toml"
RESULT = "bsres"
OSDI = ("psp103.osdi", "psp103_nqs.osdi")
RUN_SECONDS = 600


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load_corners(path=LIMITS):
    path = Path(path)
    data = read_toml(path, SpiceError, "corner list")
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as error:
            raise SpiceError(f"{path}: a corner lacks {error}") from None
    if not corners:
        raise SpiceError(f"{path}: no corners")
    return corners


def workers():
    """One worker a core that this process may use, each running one single-threaded ngspice."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def corner_named(name, path=LIMITS):
    corners = {corner.name: corner for corner in load_corners(path)}
    if name not in corners:
        raise SpiceError(f"no corner {name} in {path}")
    return corners[name]


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / "models" / "cornerMOSlv.lib").is_file():
        raise SpiceError(f"{path}: the kit's ngspice models are missing")
    return path


def header(corner, title):
    """Title line, model section, temperature and supply of one corner."""
    models = kit() / "models"
    return "\n".join([
        f"* {title}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "",
    ])


def prologue(corner, title, include=None):
    """The title line and the corner's header, or an include of a header written elsewhere (the one
    that signoff gives a command bench)."""
    if include is None:
        return [header(corner, title)]
    return [f"* {title}", f".include {include}", ""]


def ramp(slew, low=0.2, high=0.8):
    """Full length of a straight edge whose low-to-high threshold time is slew."""
    return slew / (high - low)


def dut(cell, vdd):
    """Node names of the cell's ports, and the lines that place it between ideal supplies."""
    nodes = {port: port.lower() for port in cell.ports}
    return nodes, ["xdut " + " ".join(nodes[port] for port in cell.ports) + f" {cell.name}",
                   f"vvdd {nodes[POWER]} 0 {vdd:g}", f"vvss {nodes[GROUND]} 0 0"]


def subckt_ports(text, name, source):
    """Port names of .subckt name, with a port list that runs on over '+' lines."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SpiceError(f"{source}: no .subckt {name}")
    return match.group(1).split()


def subckt_body(text, name, source):
    """Ports and element lines of .subckt cell, with '+' lines joined and comments dropped."""
    lines, ports, inside = [], None, False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports, inside = words[2:], True
        elif inside and keyword == ".ends":
            return ports, lines
        elif inside:
            lines.append(" ".join(words))
    if ports is None:
        raise SpiceError(f"{source}: no .subckt {name}")
    raise SpiceError(f"{source}: .subckt {name} has no .ends")


def element_nets(lines, source):
    """Every net named on an element line, in lower case, as ngspice reads them."""
    found = set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        kind = words[0][0].lower()
        if kind == "x":
            nodes = words[1:-1]
        elif kind == "m":
            nodes = words[1:5]
        elif kind in "rcl":
            nodes = words[1:3]
        else:
            raise SpiceError(f"{source}: unread element line {line.strip()!r}")
        found.update(node.lower() for node in nodes)
    return found


def spiceinit():
    osdi = kit() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def echo(key, expression):
    """A control line that prints one result as 'bsres key value'."""
    return f"echo {RESULT} {key} $&{expression}"


def run(deck, folder, label):
    """Results of one deck, run in its own folder. Any ngspice error raises SpiceError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck_path = folder / "deck.sp"
    deck_path.write_text(deck)
    command = ["ngspice", "-b", deck_path.name]
    (folder / "command").write_text(" ".join(command) + "\n")
    returncode, output = execute(command, folder, label)
    return parse(output, returncode, label, folder)


def execute(command, folder, label, seconds=RUN_SECONDS):
    """Exit code and merged output of one single-threaded ngspice run, which it writes to ngspice.out."""
    log = Path(folder) / "ngspice.out"
    try:
        with open(log, "w") as output:
            process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise SpiceError(f"{label}: ngspice is not installed") from None
    returncode, killed = wait(process, seconds)
    if killed:
        raise SpiceError(f"{label}: ngspice ran past {seconds} s (see {folder})")
    return returncode, log.read_text()


# ngspice CPU time per thread
usage = threading.local()


def child_seconds():
    return getattr(usage, "seconds", 0.0)


def wait(process, seconds):
    """Reap a child, killing it after seconds, and count its CPU time for this thread.

    Returns the exit code and whether the child was killed."""
    killed = []

    def kill():
        killed.append(True)
        process.kill()
    timer = threading.Timer(seconds, kill)
    timer.start()
    try:
        _, status, spent = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    usage.seconds = child_seconds() + spent.ru_utime + spent.ru_stime
    return process.returncode, bool(killed)


ERROR = re.compile(r"(^|\s)(error|fatal)\b", re.IGNORECASE)


def parse(output, returncode, label, folder=""):
    if returncode != 0:
        raise SpiceError(f"{label}: ngspice exited with {returncode} (see {folder})")

    # error lines
    for line in output.splitlines():
        if ERROR.search(line) and not line.startswith(RESULT):
            raise SpiceError(f"{label}: ngspice: {line.strip()} (see {folder})")

    # result lines
    results = {}
    for line in output.splitlines():
        if not line.startswith(RESULT):
            continue
        words = line.split()
        if len(words) != 3:
            raise SpiceError(f"{label}: unparsed result line {line!r} (see {folder})")
        try:
            value = float(words[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SpiceError(f"{label}: measurement {words[1]} failed ({words[2]!r}, see {folder})")
        if words[1] in results:
            raise SpiceError(f"{label}: result {words[1]} printed twice (see {folder})")
        results[words[1]] = value
    return results


def need(results, keys, label):
    missing = [key for key in keys if key not in results]
    if missing:
        raise SpiceError(f"{label}: no result for {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return [results[key] for key in keys]
