"""Trials that start in their state (itsel.char.bench.Bench.state_ic).

A constraint trial or a pulse-width deck whose bench exposes every storage
node starts from an operating point with the held storage nodes set
(``.ic``, no ``uic``) and the inputs at the state's levels, instead of walking the
cell there from the DC start.  On the main job's extraction of dice_lat_x1
(build/dice_lat_x1/pex, read only) at typ:

* the root searches give the same figures both ways: every constraint kind
  of the latch at the fastest slews, and the enable's pulse width, within
  the two searches' own brackets plus 1 ps (the walk is forced by patching
  Bench.can_start_in to answer no in the test: the product has no switch);
* a deck started in the state costs fewer time points than the walk;
* a deck whose operating point does not hold its state is refused before
  any figure is read: a trial whose state names the other Q, and the planted
  bug of tests/cases/faults/char_state.py (every held node set to the other
  value) on a pulse-width deck.
"""
from __future__ import annotations

from dataclasses import replace

import pytest

from conftest import load_case
from itsel.cells import get_cell
from itsel.char import make_bench
from itsel.char.constraints import ConsPoint, root_search, trial
from itsel.char.drivers import calibrate_all, calibrate_gate_driven
from itsel.char.mpw import pulse_trial, root_search_mpw
from itsel.char.plan import CONSTRAINT_LOAD
from itsel.char.roles import State
from itsel.char.stimuli import constraint_specs, pulse_specs
from itsel.errors import ItselError

CORNER = "typ_1p20V_25C"
FAST = 0.0186
SLACK = 0.001  # ns, beyond the two brackets


@pytest.fixture(scope="module")
def bench(kit, extracted, tmp_path_factory):
    run = tmp_path_factory.mktemp("char_state")
    b = make_bench(kit, extracted, get_cell("dice_lat_x1"), CORNER, run)
    assert b.storage, "the extraction must expose every storage node"
    drv = {r: d for (r, s), d in calibrate_all(b, (FAST,), run / "cal", jobs=1).items()}
    return b, drv, run


def _walked(monkeypatch):
    monkeypatch.setattr("itsel.char.bench.Bench.can_start_in", lambda self, state: False)


def _same(a, b) -> bool:
    width = (a.bracket[1] - a.bracket[0]) + (b.bracket[1] - b.bracket[0])
    return abs(a.value - b.value) <= width + SLACK


def _points(b) -> int:
    return b.ledger.total().points


@pytest.mark.parametrize("k", range(4))
def test_constraint_from_the_state_agrees_with_the_walk(bench, k, monkeypatch):
    b, drv, run = bench
    spec = constraint_specs(b.roles)[k]
    p0 = _points(b)
    state = root_search(b, ConsPoint(spec, FAST, FAST), drv, CONSTRAINT_LOAD, run / f"c{k}" / "state")
    p1 = _points(b)
    _walked(monkeypatch)
    walk = root_search(b, ConsPoint(spec, FAST, FAST), drv, CONSTRAINT_LOAD, run / f"c{k}" / "walk")
    p2 = _points(b)
    row = (f"{spec.timing_type} {spec.table}: from the state {state.value:.5f} ns ({state.steps} trials, "
           f"{p1 - p0} points), walked {walk.value:.5f} ns ({walk.steps} trials, {p2 - p1} points)")
    assert _same(state, walk), row
    assert (p1 - p0) / state.steps < (p2 - p1) / walk.steps, row
    print(row)


def test_pulse_width_from_the_state_agrees_with_the_walk(bench, monkeypatch):
    b, drv, run = bench
    spec = pulse_specs(b.roles)[0]
    gd = calibrate_gate_driven(b, spec.pin, FAST, run / "mpw" / "cal_pre")
    state = root_search_mpw(b, spec, gd, drv, run / "mpw" / "state")
    _walked(monkeypatch)
    walk = root_search_mpw(b, spec, gd, drv, run / "mpw" / "walk")
    assert _same(state, walk), (state.value, state.bracket, walk.value, walk.bracket)


def test_a_trial_whose_state_is_not_the_operating_point_is_refused(bench):
    """The setup trial's state with the other Q: the latch is transparent
    there, so the operating point gives Q = D and the check refuses it."""
    b, drv, run = bench
    spec = constraint_specs(b.roles)[0]
    wrong = replace(spec, init=State(spec.init.ins, 1 - spec.init.q))
    with pytest.raises(ItselError, match="does not start in its state"):
        trial(b, ConsPoint(wrong, FAST, FAST), drv, 0.5e-9, CONSTRAINT_LOAD, float("nan"), run / "wrong_q")


def test_planted_complement_ic_is_refused(bench, monkeypatch):
    b, drv, run = bench
    fault = load_case("faults/char_state.py")  # a deliberate test bug
    spec = pulse_specs(b.roles)[0]
    assert any(b.holding(n, s.inputs) for s in spec.writes for n, _ in b.storage), "no held node to set"
    gd = calibrate_gate_driven(b, spec.pin, FAST, run / "fault" / "cal_pre")
    monkeypatch.setattr("itsel.char.bench.Bench.state_ic", fault.complement_ic)
    with pytest.raises(ItselError, match="does not start in its state"):
        pulse_trial(b, spec, gd, drv, 0.3e-9, run / "fault" / "trial")
