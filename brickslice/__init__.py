"""brickslice-synth: full-custom SG13G2 cells and bit slices."""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POWER, GROUND = "VDD", "VSS"


def read_text(path, error, what):
    """A UTF-8 file's text. A missing, unreadable or garbled file raises error with its path."""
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
    """A TOML file as a dict. A missing, unreadable or garbled file raises error with its path."""
    text = read_text(path, error, what)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as reason:
        raise error(f"{path}: not valid TOML ({reason})") from None


def dispatch(stage, commands, argv=None):
    """Run the stage command that the first argument names, or print the usage and return 2."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in commands:
        given = f"no command {argv[0]!r}" if argv else "no command"
        print(f"usage: python -m brickslice.{stage} {{{','.join(commands)}}} ...\n"
              f"python -m brickslice.{stage}: {given}", file=sys.stderr)
        return 2
    return commands[argv[0]](argv[1:])
