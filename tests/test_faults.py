"""Planted fault patches"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_patches_exist():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_is_marked_and_applies(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-d", str(ROOT), "-i", str(patch)],
                            capture_output=True, text=True)
    print(f"{patch.name}: {result.stdout.strip()}")
    assert result.returncode == 0
    assert "offset" not in result.stdout and "fuzz" not in result.stdout
