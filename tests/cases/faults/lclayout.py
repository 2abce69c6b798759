"""Deliberate test bug: lclayout run with only some of ITSEL's fixes.

Not product code.  The product's itsel.lclayout_run.run_lclayout always
applies every patch of itsel.lclayout_patches.  The tests that show a bug
with its patch off (tests/test_lclayout_patches.py) load this file with
conftest's load_case("faults/lclayout.py") and call
:func:`run_lclayout_with`, which does what run_lclayout does, with the
product's own pieces (prepare_job, run_job and the worker
itsel.lclayout_run._worker), except that its worker process applies only the
patches named here: it replaces itsel.lclayout_patches.patched in that
process before calling the worker.  :func:`only_patches` does the same in the
test's own process (the product's ``patched()`` applies them all).
"""
from __future__ import annotations

import contextlib
from pathlib import Path

import itsel.lclayout_run as lr
from itsel.errors import ItselError
from itsel.lclayout_patches import PATCHES

# Runs in the worker process: the product's worker, with `patched` applying
# only the names given on the command line (comma-separated; "" = none).
_WORKER = """\
import sys
import contextlib
import itsel.lclayout_patches as lp
import itsel.lclayout_run as lr
names = [n for n in sys.argv[2].split(",") if n]

@contextlib.contextmanager
def only():
    undos = [lp.PATCHES[n].apply() for n in names]
    try:
        yield list(names)
    finally:
        for u in reversed(undos):
            u()

lp.patched = only
sys.exit(lr._worker(sys.argv[1]))
"""


@contextlib.contextmanager
def only_patches(names):
    """Only the named patches of itsel.lclayout_patches.PATCHES applied for
    the duration of the block (the product's ``patched()`` applies all);
    yields their names."""
    names = list(names)
    unknown = [n for n in names if n not in PATCHES]
    if unknown:
        raise ItselError(f"unknown lclayout patch(es): {', '.join(unknown)}")
    undos = []
    try:
        for n in names:
            undos.append(PATCHES[n].apply())
        yield names
    finally:
        for u in reversed(undos):
            u()


def run_lclayout_with(cell, tech_path: Path, out_dir: Path, patches,
                      max_router_iterations: int = lr.DEFAULT_MAX_ROUTER_ITERATIONS, *,
                      placement_only: bool = lr.DEFAULT_PLACEMENT_ONLY, seed: int = lr.DEFAULT_SEED,
                      place_max_candidates: int = 1, cdl: Path | None = None) -> lr.LclayoutResult:
    """lclayout on ``cell`` with only the named ``patches`` applied (``[]``:
    lclayout 0.0.18 as released); otherwise as run_lclayout (the product's
    prepare_job and run_job, with this file's worker command)."""
    patches = list(patches)
    unknown = [p for p in patches if p not in PATCHES]
    if unknown:
        raise ItselError(f"unknown lclayout patch(es): {', '.join(unknown)}")
    job = lr.prepare_job(cell, tech_path, out_dir, max_router_iterations, placement_only=placement_only,
                         seed=seed, place_max_candidates=place_max_candidates, cdl=cdl)
    return lr.run_job(job, ["-c", _WORKER, str(job.job_file), ",".join(patches)])
