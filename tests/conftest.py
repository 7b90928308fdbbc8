import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def fresh_build(tmp_path_factory):
    """Every cell drawn once by Magic into a folder of the test run's own."""
    from epb.build import build
    out = tmp_path_factory.mktemp("build")
    build(out=out)
    return out
