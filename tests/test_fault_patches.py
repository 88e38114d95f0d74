"""Each planted test bug under tests/faults must still apply to the sources it patches.

The sign-off applies these patches to a copy; a patch whose context has drifted from the sources is an
error there, so this test finds it before the sign-off runs. It only dry-runs `patch` on a copy of the
tree; it does not judge what the sign-off makes of the patched copy.
"""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    assert PATCHES, "no planted test bugs under tests/faults"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies(patch, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is missing")
    for part in ("spice", "layout", "xschem", "benches"):
        if (ROOT / part).is_dir():
            shutil.copytree(ROOT / part, tmp_path / part)
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
