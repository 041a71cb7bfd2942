"""brickslice-synth: full-custom SG13G2 cells and bit slices."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def read_toml(path, error, what):
    """A TOML file as a dict; a missing or garbled file raises error naming the file."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: {what} not found") from None
    except tomllib.TOMLDecodeError as reason:
        raise error(f"{path}: not valid TOML ({reason})") from None
