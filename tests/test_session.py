import subprocess

import pytest

from brickslice.sim import spice
from brickslice.sim.session import Session


def test_session_times_out(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "spiceinit", lambda: "")
    real = subprocess.Popen
    monkeypatch.setattr(subprocess, "Popen", lambda command, **options: real(["sleep", "30"], **options))
    with pytest.raises(spice.SpiceError, match="ran past 1 s"):
        Session("* deck\n.end\n", tmp_path, "hung run", seconds=1)
