"""Deliberate test bug: a wrong fast closing-edge search.

Not product code.  tests/test_upset_fast.py loads this file with conftest's
load_case("faults/upset_fast.py") and puts wrong_side_edges in the place of
itsel.sim.window.bisect_edges (pytest's monkeypatch, for one test) to show
that the dense/fast agreement check catches a window bisection that keeps
the wrong half of its bracket.
"""
from __future__ import annotations


def wrong_side_edges(run, brackets, charge_fc, edge_ps, tag):
    """itsel.sim.window.bisect_edges with the sides swapped: a midpoint that
    flips replaces the end that holds, one that holds replaces the end that
    flips (the bracket no longer straddles the span's edge)."""
    i = 0
    while any(abs(e[2] - e[3]) > edge_ps for e in brackets):
        i += 1
        ask = [e for e in brackets if abs(e[2] - e[3]) > edge_ps]
        mids = [(e[0], e[1], (e[2] + e[3]) // 2) for e in ask]
        got = set(run.flipped(mids, charge_fc, f"{tag}_s{i:02d}"))
        for e, m in zip(ask, mids):
            e[3 if m in got else 2] = m[2]  # the bug: the other end
