"""The planted faults are patches that the sign-off applies to a copy of the project; a patch that
no longer applies leaves its fault unplanted and the sign-off's fault check in error, so each
one is applied here to a copy of the files it touches."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_tree(patch, tmp_path):
    text = patch.read_text()
    assert "deliberate test bug" in text.splitlines()[0].lower()
    touched = re.findall(r"^\+\+\+ b/(\S+)", text, re.M)
    assert touched, f"{patch.name} touches no file"
    for name in touched:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    tool = shutil.which("patch")
    assert tool, "the patch program is not on this machine"
    result = subprocess.run([tool, "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
