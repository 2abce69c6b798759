"""Shared fixtures.  A missing or unknown kit FAILS with 'nokit' (never skips)."""
from __future__ import annotations

from pathlib import Path

import pytest

from itsel.errors import NoKit
from itsel.kit import Kit

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
FIXTURES = REPO / "tests" / "fixtures"


def load_case(relpath: str):
    """Import a helper module the project keeps in tests/cases/ (e.g.
    'views/fake_cell.py'), under a name of its own."""
    import importlib.util

    path = CASES / relpath
    name = "case_" + relpath.replace("/", "_").removesuffix(".py")
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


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


BUILD = REPO / "build"


def _built(name: str) -> Path:
    """The main job's build of a cell (`make` runs before the tests); fail if absent."""
    import json

    d = BUILD / name
    s = d / "summary.json"
    if not s.is_file():
        pytest.fail(f"{name} is not built: run `make` (itsel build {name}) before the tests", pytrace=False)
    data = json.loads(s.read_text())
    if data.get("status") != "pass":
        pytest.fail(f"{name} build did not pass: failed gate {data.get('failed_gate')}", pytrace=False)
    return d


@pytest.fixture(scope="session")
def dice_build(kit) -> Path:
    """build/dice_lat_x1 from the main job (read only: copy before damaging)."""
    return _built("dice_lat_x1")


@pytest.fixture(scope="session")
def flop_build(kit, request) -> Path:
    """build/dice_dffr_x1 from the main job (read only: copy before damaging);
    a test of the early phase that asks for it fails (it is built meanwhile)."""
    _not_early(request, "build/dice_dffr_x1")
    return _built("dice_dffr_x1")


@pytest.fixture(scope="session")
def ms_build(kit, request) -> Path:
    """build/ms_dffr_x1, the reference flip-flop, from the main job (read only:
    copy before damaging); `make test` builds it beside dice_dffr_x1, so a test
    of the early phase that asks for it fails."""
    _not_early(request, "build/ms_dffr_x1")
    return _built("ms_dffr_x1")


@pytest.fixture(scope="session")
def tapcap_build(kit) -> Path:
    return _built("tapcap_x1")


@pytest.fixture(scope="session")
def extracted(dice_build) -> Path:
    """The main job's extracted dice_lat_x1 (Magic, C only: grounded and coupling
    capacitors, no resistors): read only."""
    return dice_build / "pex" / "dice_lat_x1.pex.spice"


def kit_dlhq():
    """The kit's sg13g2_dlhq_1 as a CellSpec (kitcells/sg13g2_dlhq_1.json)."""
    from itsel.cells import get_kit_cell

    return get_kit_cell("sg13g2_dlhq_1")


# Two phases (`make test` runs them in turn; pytest alone runs both): "early" runs while the
# flip-flops, the longest builds, are still being built; "late" holds the tests that read them, the
# block (built from it) or the whole build folder.  A test is late when it asks for one of
# LATE_FIXTURES, carries the mark "late", or sits in one of LATE_MODULES; an early test that
# asks for a late fixture anyway fails (never a silent read of a build in progress).
LATE_FIXTURES = ("flop_build", "ms_build", "block_build")
LATE_MODULES = ("test_build_outputs.py", "test_gaps.py")  # read every cell's build and the block
PHASES = ("all", "early", "late")


def pytest_addoption(parser):
    parser.addoption("--phase", choices=PHASES, default="all",
                     help="early: the tests that need neither dice_dffr_x1's build nor the block; "
                          "late: the others; all (default): both")
    parser.addoption("--remake-refs", default="", metavar="NAME[,NAME]",
                     help="remake the committed references so named ('all': every one the tests run "
                          "reach) instead of reading them (tests/reference.py)")


def pytest_configure(config):
    config.addinivalue_line("markers", "late: the test reads a build made after the early phase "
                                       "(dice_dffr_x1, the block, the whole build folder)")


def is_late(item) -> bool:
    return (item.path.name in LATE_MODULES or item.get_closest_marker("late") is not None
            or any(f in getattr(item, "fixturenames", ()) for f in LATE_FIXTURES))


def _not_early(request, what: str) -> None:
    if request.config.getoption("--phase") == "early":
        pytest.fail(f"{request.node.nodeid} reads {what} in the early phase, while it is being built: "
                    f"mark it late (tests/conftest.py)", pytrace=False)


# the longest tests first (pytest --durations of the full run), so that the workers (pytest -n,
# --dist worksteal) start them early instead of ending on them; the order within a file is kept
LONG_FIRST = ("test_char_fast.py", "test_upset_fast.py", "test_char_build.py", "test_char.py",
              "test_char_search.py", "test_block_flow.py", "test_upset_figures.py", "test_cli_inputs.py")


def pytest_collection_modifyitems(session, config, items):
    phase = config.getoption("--phase")
    if phase != "all":
        keep = [it for it in items if is_late(it) == (phase == "late")]
        drop = [it for it in items if is_late(it) != (phase == "late")]
        if drop:
            config.hook.pytest_deselected(items=drop)
        items[:] = keep

    def rank(item):
        name = item.path.name
        return LONG_FIRST.index(name) if name in LONG_FIRST else len(LONG_FIRST)

    items.sort(key=rank)
