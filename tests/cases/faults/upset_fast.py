"""Deliberate test bug: a wrong fast closing-edge search.

Not product code.  tests/test_upset_fast.py loads this file with conftest's
load_case("faults/upset_fast.py") and puts wrong_side_edges in the place of
itsel.sim.window.bisect_edges (pytest's monkeypatch, for one test) to show
that the dense/fast agreement check catches a window bisection that keeps
the wrong half of its bracket.
"""
from __future__ import annotations

from itsel.sim import window


class _Swapped:
    """A strike runner whose answers are the other way round: the points that
    hold are reported as flipped and those that flip as held (the runner's
    own record of outcomes stays true)."""

    def __init__(self, run):
        self.run = run

    def flipped(self, pts, charge_fc, name):
        got = set(self.run.flipped(pts, charge_fc, name))
        return [p for p in pts if p not in got]


def wrong_side_edges(run, brackets, charge_fc, edge_ps, tag, _bisect=window.bisect_edges):
    """itsel.sim.window.bisect_edges fed swapped answers: a midpoint that flips
    replaces the end that holds, one that holds replaces the end that flips
    (the bracket no longer straddles the span's edge)."""
    _bisect(_Swapped(run), brackets, charge_fc, edge_ps, tag)
