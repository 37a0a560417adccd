import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def built():
    """Path of a file that make writes; a missing one fails the test rather than skipping it."""
    def path(relative):
        found = ROOT / relative
        if not found.is_file():
            pytest.fail(f"{found} is missing; run make before the tests", pytrace=False)
        return found
    return path
