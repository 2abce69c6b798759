"""Bench figures shared by the tests of one session, across pytest-xdist
workers, and one bench at a time.

``shared(tmp_path_factory, name, make)`` runs ``make(run_dir)`` once per
test session: the first worker that asks runs it under a file lock and
pickles the figures into the session's shared temporary folder, the others
read them.  A failure is not stored (each worker that asks raises it again).
``ngspice_slot(tmp_path_factory)`` is held while a bench runs: the benches of
tests/test_benches*.py run one after the other, each over JOBS ngspice runs at
once, so that together they never start more than JOBS.
"""
from __future__ import annotations

import fcntl
import os
import pickle
from contextlib import contextmanager
from pathlib import Path

JOBS = 6  # ngspice runs at once of the one bench that runs


def _root(tmp_path_factory) -> Path:
    base = tmp_path_factory.getbasetemp()
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


@contextmanager
def ngspice_slot(tmp_path_factory):
    with open(_root(tmp_path_factory) / "benches_ngspice.lock", "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        yield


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
