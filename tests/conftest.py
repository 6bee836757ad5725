# Shared test paths
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def fixtures():
    return ROOT / "tests" / "fixtures"
