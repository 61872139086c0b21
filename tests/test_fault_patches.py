"""Every planted fault must still apply to the tree it is aimed at."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_patch_applies(patch):
    tool = shutil.which("patch")
    assert tool, "the patch command is not on PATH"
    run = subprocess.run([tool, "--dry-run", "--force", "-p1", "-d", str(ROOT), "-i", str(patch)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
