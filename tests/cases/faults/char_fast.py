"""Deliberate test bugs: damaged copies of a fast characterization result.

Not product code.  tests/test_char_fast.py loads this file with conftest's
load_case("faults/char_fast.py") and applies each function of FAULTS to a
deep copy of the fast method's Liberty cell and run log; its comparison with
the dense reference (disagreements) must report each damaged copy.  The
originals are never changed.
"""
from __future__ import annotations

import copy


def _first_table(cell, want):
    for p in cell.pins:
        for t in p.timings:
            for kind, tab in t.tables.items():
                if want(t.timing_type, kind):
                    return t, kind, tab
    raise AssertionError("no such table in the cell")


def double_one_delay(cell, log, dense_log):
    """One delay point of the first delay table doubled (a factor of 2)."""
    cell, log = copy.deepcopy(cell), copy.deepcopy(log)
    _, _, tab = _first_table(cell, lambda tt, k: k in ("cell_rise", "cell_fall"))
    tab.values[0][0] *= 2.0
    return cell, log


def swap_rise_fall(cell, log, dense_log):
    """The rise and fall transition tables of the first arc that has both, exchanged."""
    cell, log = copy.deepcopy(cell), copy.deepcopy(log)
    for p in cell.pins:
        for t in p.timings:
            if "rise_transition" in t.tables and "fall_transition" in t.tables:
                t.tables["rise_transition"], t.tables["fall_transition"] = (t.tables["fall_transition"],
                                                                            t.tables["rise_transition"])
                return cell, log
    raise AssertionError("no arc with both transition tables")


def constraint_past_tolerance(cell, log, dense_log):
    """The first constraint point moved 1.5 ps past its tolerance (the dense
    bracket's width plus 1 ps) from the dense figure."""
    cell, log = copy.deepcopy(cell), copy.deepcopy(log)
    c = log.cons[0]
    d = next(x for x in dense_log.cons if (x.spec.timing_type, x.spec.table, x.pin_slew, x.rel_slew)
             == (c.spec.timing_type, c.spec.table, c.pin_slew, c.rel_slew))
    c.value = d.value + abs(d.bracket[1] - d.bracket[0]) + 0.0025
    return cell, log


def range_ends_swapped(cell, log, dense_log):
    """The first input pin's rise capacitance range written (max, min): min for max."""
    cell, log = copy.deepcopy(cell), copy.deepcopy(log)
    for p in cell.pins:
        if p.rise_capacitance_range is not None:
            lo, hi = p.rise_capacitance_range
            p.rise_capacitance_range = (hi, lo)
            return cell, log
    raise AssertionError("no pin with a rise capacitance range")


FAULTS = (double_one_delay, swap_rise_fall, constraint_past_tolerance, range_ends_swapped)
