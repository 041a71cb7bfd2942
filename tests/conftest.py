import subprocess
import sys

import pytest

from brickslice import ROOT


@pytest.fixture(scope="session")
def extracted_inverter():
    """The inverter's extracted netlist, drawn and extracted here when the build has none yet."""
    netlist = ROOT / "build" / "extracted" / "bs_inv_x1.spice"
    if not netlist.is_file():
        for command in ([sys.executable, "-m", "brickslice.draw", "bs_inv_x1"],
                        ["signoff", "extract", "signoff/brickslice.toml", "bs_inv_x1"]):
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            assert done.returncode == 0, f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}"
    assert netlist.is_file(), f"{netlist} was not written"
    return netlist
