"""brickslice-synth: full-custom SG13G2 cells and bit slices."""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POWER, GROUND = "VDD", "VSS"


def read_text(path, error, what):
    """A text file's content; a file that is missing, unreadable or not UTF-8 raises error naming the file."""
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise error(f"{path}: {what} not found") from None
    except IsADirectoryError:
        raise error(f"{path}: {what} is a folder, not a file") from None
    except OSError as reason:
        raise error(f"{path}: {what} cannot be read ({reason.strerror})") from None
    except UnicodeDecodeError as reason:
        raise error(f"{path}: {what} is not UTF-8 text (byte {reason.start})") from None


def read_toml(path, error, what):
    """A TOML file as a dict; a file that is missing, unreadable or garbled raises error naming the file."""
    text = read_text(path, error, what)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as reason:
        raise error(f"{path}: not valid TOML ({reason})") from None


def dispatch(stage, commands, argv=None):
    """Run the command of a stage that the first argument names."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in commands:
        given = f"no command {argv[0]!r}" if argv else "no command"
        print(f"usage: python -m brickslice.{stage} {{{','.join(commands)}}} ...\n"
              f"python -m brickslice.{stage}: {given}", file=sys.stderr)
        return 2
    return commands[argv[0]](argv[1:])
