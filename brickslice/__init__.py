"""brickslice-synth: full-custom SG13G2 cells and bit slices."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
