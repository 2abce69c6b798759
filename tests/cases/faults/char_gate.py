"""Deliberate test bugs: damaged copies of a characterized Liberty for the
build's characterization gate (itsel.libcheck.characterization_gate).

Not product code.  tests/test_char_gate.py applies each function to a deep
copy of the Liberty the main job built for dice_lat_x1 at typ; each returns
the copy it changed.  A case name ending in "_inside" is the same change
just inside the gate's limit (it must pass), "_past" just past it (it must
fail).
"""
from __future__ import annotations

import copy


def _q_arcs(lib, cell_name, q):
    return [t for t in lib.cell(cell_name).pin(q).timings if t.timing_type in ("rising_edge", "falling_edge",
                                                                                 "combinational")]


def delay_nan(lib, cell, d, g, q, **_):
    lib = copy.deepcopy(lib)
    _q_arcs(lib, cell, q)[0].tables["cell_rise"].values[0][0] = float("nan")
    return lib


def transition(value):
    def fn(lib, cell, d, g, q, **_):
        lib = copy.deepcopy(lib)
        _q_arcs(lib, cell, q)[0].tables["rise_transition"].values[-1][0] = value
        return lib
    return fn


def capacitance(value):
    def fn(lib, cell, d, g, q, **_):
        lib = copy.deepcopy(lib)
        p = lib.cell(cell).pin(d)
        p.capacitance = value
        return lib
    return fn


def rise_cap_above_its_range(lib, cell, d, g, q, **_):
    lib = copy.deepcopy(lib)
    p = lib.cell(cell).pin(g)
    p.rise_capacitance = p.rise_capacitance_range[1] * 1.01
    return lib


def leakage(value):
    def fn(lib, cell, d, g, q, **_):
        lib = copy.deepcopy(lib)
        lib.cell(cell).leakage[0].value = value
        return lib
    return fn


def slew_index_short(lib, cell, d, g, q, **_):
    """Every table of the Q arcs without its largest slew (the index stops short of the kit's 2.5074 ns)."""
    lib = copy.deepcopy(lib)
    for t in _q_arcs(lib, cell, q):
        for tb in t.tables.values():
            tb.index_1, tb.values = tb.index_1[:-1], tb.values[:-1]
    return lib


def transposed(lib, cell, d, g, q, **_):
    """The enable arc's cell_rise written with its rows and columns exchanged (square table)."""
    lib = copy.deepcopy(lib)
    tb = next(t for t in _q_arcs(lib, cell, q) if t.related_pin == g).tables["cell_rise"]
    tb.values = [list(r) for r in zip(*tb.values)]
    return lib


def check_value(factor):
    """The enable arc's cell_rise at the gate's check point set to ``factor`` x the re-simulated value."""
    def fn(lib, cell, d, g, q, point=None, resim=None):
        lib = copy.deepcopy(lib)
        i, j = point
        tb = next(t for t in _q_arcs(lib, cell, q) if t.related_pin == g).tables["cell_rise"]
        tb.values[i][j] = factor * resim
        return lib
    return fn
