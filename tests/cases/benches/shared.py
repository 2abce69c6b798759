"""Bench figures shared by the tests of one session, across pytest-xdist
workers, and one bench at a time.

``shared(tmp_path_factory, name, make)`` runs ``make(run_dir)`` once per
test session: the first worker that asks runs it under a file lock and
pickles the figures into the session's shared temporary folder, the others
read them.  A failure is not stored (each worker that asks raises it again).
``ngspice_slot(tmp_path_factory)`` is held while a bench runs: at most SLOTS
benches of tests/test_benches*.py run at once, each over JOBS ngspice runs at
once, so that together they never start more than SLOTS x JOBS.
"""
from __future__ import annotations

import fcntl
import os
import pickle
from contextlib import contextmanager
from pathlib import Path

JOBS = 4  # ngspice runs at once of each bench that runs
SLOTS = 2  # benches that run at once (the flop's two corners side by side)


def _root(tmp_path_factory) -> Path:
    base = tmp_path_factory.getbasetemp()
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


@contextmanager
def ngspice_slot(tmp_path_factory):
    """One of SLOTS slots: the first free one, else wait for one."""
    root = _root(tmp_path_factory)
    fhs = [open(root / f"benches_ngspice_{k}.lock", "w") for k in range(SLOTS)]
    try:
        held = None
        for fh in fhs:
            try:
                fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
                held = fh
                break
            except BlockingIOError:
                continue
        if held is None:
            held = fhs[os.getpid() % SLOTS]
            fcntl.flock(held, fcntl.LOCK_EX)
        yield
    finally:
        for fh in fhs:
            fh.close()


def shared(tmp_path_factory, name: str, make):
    from itsel.libcheck import _load_bench_module

    _load_bench_module()  # the figures' class, for the pickle
    root = _root(tmp_path_factory)
    data = root / f"{name}.pkl"
    with open(root / f"{name}.lock", "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        if data.is_file():
            return pickle.loads(data.read_bytes())
        with ngspice_slot(tmp_path_factory):
            bf = make(root / name)
        data.write_bytes(pickle.dumps(bf))
        return bf
