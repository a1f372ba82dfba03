"""Planted faults of the sign-off list apply to today's sources"""

import subprocess
import tomllib

import pytest

from conftest import ROOT

FAULTS = tomllib.loads((ROOT / "signoff/ifguard.toml").read_text()).get("fault", [])


def dry_run(patch):
    """Apply patch to the checkout without writing; return patch's exit code and its words."""
    result = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(ROOT), "-i", str(patch)], capture_output=True,
                            text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def test_fault_list_is_read():
    assert len(FAULTS) >= 6 and all("patch" in fault for fault in FAULTS)


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_fault_patch_applies_where_it_was_written(fault):
    # A hunk that lands elsewhere than its header says may land on a line that its comments no longer describe
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("Deliberate test bug"), f"{patch} does not say first that it is a test bug"
    status, words = dry_run(patch)
    print(f"fault {fault['name']}: {words.strip()}", flush=True)
    assert status == 0, words
    assert "offset" not in words and "fuzz" not in words, words


def test_patch_that_no_longer_applies_fails(tmp_path):
    patch = tmp_path / "stale.patch"
    patch.write_text("Deliberate test bug, for this test only\n\n--- a/ifguard/cells.py\n+++ b/ifguard/cells.py\n"
                     "@@ -1,2 +1,2 @@\n-\"\"\"nokit cell generators\"\"\"\n+\"\"\"changed\"\"\"\n \n")
    status, words = dry_run(patch)
    assert status != 0, words
