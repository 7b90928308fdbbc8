from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_planted_fault_says_it_is_a_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug"), f"{patch.name} must say first that it is a test bug"
