"""Shared fixtures.  A missing or unknown kit FAILS with 'nokit' (never skips)."""
from __future__ import annotations

from pathlib import Path

import pytest

from itsel.errors import NoKit
from itsel.kit import Kit

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
FIXTURES = REPO / "tests" / "fixtures"


@pytest.fixture(scope="session")
def kit() -> Kit:
    try:
        return Kit.find()
    except NoKit as e:
        pytest.fail(f"nokit: {e}", pytrace=False)


@pytest.fixture(scope="session")
def tech():
    from itsel.tech import load_tech

    return load_tech(REPO / "tech" / "sg13g2_slice.py")
