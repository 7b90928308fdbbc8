import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_planted_fault_applies_to_the_tree(patch):
    # signoff plants each fault in a copy; a patch that no longer applies is a fault lost
    text = patch.read_text()
    assert text.startswith("Deliberate test bug"), f"{patch.name} must say first that it is a test bug"
    done = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_every_fault_entry_names_a_patch_that_exists():
    for config in ("epb_cells.toml", "epb_bridge.toml"):
        entries = tomllib.loads((ROOT / "signoff" / config).read_text()).get("fault", [])
        for entry in entries:
            assert (ROOT / entry["patch"]).is_file(), f"{config}: {entry['patch']}"


def test_a_patch_that_does_not_apply_is_refused(tmp_path):
    shutil.copytree(ROOT / "epb", tmp_path / "epb")
    stale = tmp_path / "stale.patch"
    stale.write_text("Deliberate test bug: a hunk that matches nothing\n\n--- a/epb/rx.py\n+++ b/epb/rx.py\n"
                     "@@ -1,1 +1,1 @@\n-no such line in the file\n+a changed line\n")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(stale)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
