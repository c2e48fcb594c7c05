import glob
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def test_there_are_planted_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=os.path.basename)
def test_fault_patch_still_applies(patch):
    # A patch whose context has moved would plant nothing.
    done = subprocess.run(["git", "apply", "--check", patch], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_a_patch_with_stale_context_is_refused(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text(open(PATCHES[0]).read().replace(" xmain ", " xmain_gone ", 1))
    done = subprocess.run(["git", "apply", "--check", str(stale)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
