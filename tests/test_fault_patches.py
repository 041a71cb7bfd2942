import subprocess

import pytest

from brickslice import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_fault_patches_exist():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_fault_patch_applies(patch):
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_fault_patch_says_it_is_deliberate(patch):
    assert "deliberate test bug" in "\n".join(patch.read_text().splitlines()[:3]).lower()
