"""Deliberate test bug: a constraint search that stops at its first passing trial.

Not product code.  tests/test_char_search.py loads this file with conftest's
load_case("faults/char_search.py") to show that its agreement check (root
search against the dense bisection, within the bisection's resolution plus
1 ps) fails on a wrong search.  ``first_pass_search`` runs the product's
trials (itsel.char.constraints.trial, the same reference and window as
root_search) through itsel.char.constraints.find_boundary, but stops as soon
as it has one failing and one passing trial and returns the offset of the
passing one as the figure, without narrowing the bracket.
"""
from __future__ import annotations

import math
from pathlib import Path

from itsel.char.constraints import ConsPoint, Probe, find_boundary, informative, trial, window


def first_pass_search(b, pt: ConsPoint, drv: dict, load: float, run_dir: Path) -> ConsPoint:
    spec = pt.spec
    R = window(b, max(pt.pin_slew, pt.rel_slew))
    skew = drv[spec.pin].delay(spec.new == 1) - drv[spec.related].delay(spec.rel_value == 1)

    def lead_of(x):
        return (x if spec.before else -x) + skew

    ref = math.nan
    if spec.criterion == "pushout":
        _, _, ref = trial(b, pt, drv, lead_of(2 * R), load, math.nan, run_dir / "ref")
        pt.ref_delay = ref

    def probe(x_ns: float, k: int) -> Probe:
        m, meas, _ = trial(b, pt, drv, lead_of(x_ns * 1e-9), load, ref, run_dir / f"t{k:02d}")
        return Probe(x_ns, m >= 0, informative(m, 0.1), meas)

    lo, hi = (-0.25 * R, R) if spec.before else (-R, 0.25 * R)
    # the bug: done at the first bracket, the figure is the passing trial's offset
    a, c, k = find_boundary(probe, lo * 1e9, hi * 1e9, 2 * R * 1e9, 0.001, 30, done=lambda a, c: True)
    pt.value = c.meas
    pt.bracket = (a.meas, c.meas)
    pt.steps = k + (spec.criterion == "pushout")
    return pt
