"""Planted fault patches"""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "latch.toml"
PATCHES = sorted(path.relative_to(ROOT).as_posix() for path in (ROOT / "tests" / "faults").glob("*.patch"))

# The words that the first lines of a planted bug must hold
MARK = "deliberate test bug"
HEAD_LINES = 3

# A patch that hangs fails the test instead of stopping the run
PATCH_TIMEOUT = 60


def configured_patches():
    """The patch of each [[fault]] in the latch's sign-off configuration."""
    with CONFIG.open("rb") as handle:
        faults = tomllib.load(handle).get("fault", [])
    return sorted(fault["patch"] for fault in faults if "patch" in fault)


def test_each_patch_is_a_fault():
    print(f"faults: {len(PATCHES)} patches under tests/faults, each a [[fault]] of {CONFIG.name}")
    assert PATCHES, "no patch under tests/faults"
    assert configured_patches() == PATCHES


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_says_it_is_a_test_bug(patch):
    print(f"{patch}: the first {HEAD_LINES} lines say '{MARK}'")
    head = (ROOT / patch).read_text().splitlines()[:HEAD_LINES]
    assert MARK in " ".join(head).lower()


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_applies_to_the_tree(patch):
    print(f"{patch}: patch -p1 --dry-run applies every hunk without fuzz")
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")

    # Refuse fuzz and reversed hunks
    # A hunk applied with fuzz may land on the wrong lines, and one that looks
    # reversed means the tree already holds the bug.
    command = ["patch", "-p1", "--dry-run", "--batch", "--forward", "--fuzz=0", "-i", patch]
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=PATCH_TIMEOUT)
    print(result.stdout, end="")
    assert result.returncode == 0, f"patch exited {result.returncode}\n{result.stdout}\n{result.stderr}"
    assert "checking file" in result.stdout
