"""brickslice-synth: full-custom SG13G2 cells and bit slices."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def read_toml(path, error, what):
    """A TOML file as a dict; a file that is missing, unreadable or garbled raises error naming the file."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise error(f"{path}: {what} not found") from None
    except IsADirectoryError:
        raise error(f"{path}: {what} is a folder, not a file") from None
    except OSError as reason:
        raise error(f"{path}: {what} cannot be read ({reason.strerror})") from None
    except UnicodeDecodeError as reason:
        raise error(f"{path}: not UTF-8 text (byte {reason.start})") from None
    except tomllib.TOMLDecodeError as reason:
        raise error(f"{path}: not valid TOML ({reason})") from None
