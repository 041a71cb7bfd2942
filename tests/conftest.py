import subprocess
import sys

import pytest

from brickslice import ROOT


def extracted(cell):
    """The cell's extracted netlist, drawn and extracted here when the build has none yet."""
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        for command in ([sys.executable, "-m", "brickslice.layout", cell],
                        ["signoff", "extract", "signoff/brickslice.toml", cell]):
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            assert done.returncode == 0, f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}"
    assert netlist.is_file(), f"{netlist} was not written"
    return netlist


@pytest.fixture(scope="session")
def extracted_inverter():
    return extracted("bs_inv_x1")


@pytest.fixture(scope="session")
def extracted_latch():
    return extracted("bs_latch_x1")


@pytest.fixture(scope="session")
def extracted_flop():
    return extracted("bs_dff_x1")
