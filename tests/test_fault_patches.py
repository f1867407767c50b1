# ==============================================================================
# test_fault_patches.py    Planted bugs still apply to the design
# ==============================================================================

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_bugs():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_planted_bug_says_so_and_applies(patch):
    assert shutil.which("patch"), "patch is needed on PATH"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    run = subprocess.run(["patch", "--dry-run", "-p1", "-s", "-i", str(patch)], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert run.returncode == 0, run.stdout


def test_a_patch_that_does_not_apply_is_found(tmp_path):
    broken = tmp_path / "broken.patch"
    broken.write_text("deliberate test bug: context that is not in the design\n\n"
                      "--- a/spice/pump.sp\n+++ b/spice/pump.sp\n@@ -1,1 +1,1 @@\n-no such line\n+other line\n")
    run = subprocess.run(["patch", "--dry-run", "-p1", "-s", "-i", str(broken)], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert run.returncode != 0
