"""Timing constraints by bisection: setup/hold of data against the gate
(latch: the closing, falling enable edge; flop: the capturing, rising clock
edge) and recovery/removal of clear against the clock (kinds from
:func:`itsel.char.stimuli.constraint_specs`).

A trial: the cell is walked from the DC start to the spec's initial state
(the model's shortest path, one input change every ``pre_step``), then the
related (gate) pin and the constrained pin switch ``offset`` apart.  Offsets
are measured at the pins, 50 % to 50 %: setup/recovery = t50(related) -
t50(constrained), hold/removal = t50(constrained) - t50(related).

Criteria (written down; kinds and initial states in stimuli.constraint_specs):
  * "pushout" (setup, recovery, a flop's hold): Q ends within GLITCH x VDD of
    the value it should take and its 50 % crossing comes at most
    (1 + spec.pushout) x the reference delay after the constrained pin
    (latch: Q follows D while transparent) or the related pin (flop); the
    reference is the same bench's delay with the constrained pin 2 windows
    away (10 % for setup and recovery, 20 % for a flop's hold: see
    stimuli.HOLD_PUSHOUT);
  * "glitch" (a latch's hold, removal): Q stays within GLITCH x VDD of its held
    value from the first test event to the end.
Each trial gives a margin (>= 0: pass); the search is a bisection with a
fixed count of trials (:func:`bisect`).

Stimulus: every input of a trial is a linear ramp on the pin (20-80 % = the
index slew), placed where the calibrated driver's 50 % point would be
(:func:`itsel.char.drivers.ramp_lines`, which says why: the kit's constraint
figures are those of a linear clock ramp; delays, transitions and power keep
the calibrated inverter).  The drivers' delays still set the events' times, so
the offsets searched are offsets at the pins.  rise_constraint: the
constrained pin rises; index_1 = constrained pin slew, index_2 = related pin
slew.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import ItselError
from .bench import Bench, control, run, tmax_trial
from .drivers import Driver, ramp_lines
from .measure import crossing, edge
from .stimuli import ConsSpec

GLITCH = 0.10  # hold / removal: Q moves by at most 10 % of VDD


@dataclass
class ConsPoint:
    spec: ConsSpec
    pin_slew: float  # ns
    rel_slew: float  # ns
    value: float = math.nan  # ns
    bracket: tuple[float, float] = (math.nan, math.nan)  # measured (fail, pass) offsets, ns
    steps: int = 0
    ref_delay: float = math.nan  # ns (pushout criteria)


def pre_step(b: Bench, drv: dict[str, Driver]) -> float:
    """Time between the input changes of a walk: the slowest driver settles."""
    return b.tscale * 0.4e-9 + max(settle(d) for d in drv.values())


def settle(d: Driver) -> float:
    """From a driver's event time to its pin's settling, s."""
    return max(d.d_rise, d.d_fall) + 1.5 * d.slew * 1e-9


def walk(b: Bench, spec_init, t0: float, step: float) -> tuple[list[tuple[float, str, int]], float]:
    """Events (t, role, value) from the DC start to ``spec_init``; returns them
    and the time after the last one."""
    path = b.roles.walk_from_start(spec_init)
    evs = [(t0 + k * step, r, v) for k, (r, v) in enumerate(path)]
    return evs, t0 + len(path) * step


def window(b: Bench, slew: float) -> float:
    """Search window scale, s: setup in [-R/4, R], hold in [-R, R/4] (the
    DICE latch's setup at a 2.5 ns enable slew is 2.1 ns)."""
    return b.tscale * (0.5e-9 + 1.0 * slew * 1e-9)


def trial_deck(b: Bench, pt: ConsPoint, drv: dict[str, Driver], lead: float, load: float
               ) -> tuple[str, float]:
    """``lead``: how long the constrained event comes before the related one (s)."""
    spec = pt.spec
    slew = max(pt.pin_slew, pt.rel_slew, max(d.slew for d in drv.values()))
    t0 = 0.15e-9 * b.tscale + 0.6 * max(d.t_in for d in drv.values())
    evs, t_pre = walk(b, spec.init, t0, pre_step(b, drv))
    t_first = t_pre + 0.3e-9 * b.tscale + 0.6 * max(drv[spec.pin].t_in, drv[spec.related].t_in)
    tc, tr = (t_first, t_first + lead) if lead >= 0 else (t_first - lead, t_first)
    evs += [(tc, spec.pin, spec.new), (tr, spec.related, spec.rel_value)]
    t_end = max(tc + settle(drv[spec.pin]), tr + settle(drv[spec.related])) + b.tscale * 1.0e-9 + slew * 1e-9
    start = b.roles.start().inputs
    deck = b.header(f"{spec.timing_type} {spec.table} lead {lead * 1e9:.4f} ns")
    for r in b.roles.inputs:
        ev = sorted((t, v) for t, rr, v in evs if rr == r)
        deck += ramp_lines(r, b.net(r), drv[r], ev, start[r], b.vdd)
    deck += b.dut("dut") + b.loads("", load)
    vecs = [f"v({b.net(spec.pin)})", f"v({b.net(spec.related)})", f"v({b.net('q')})"]
    return deck + control(t_end, vecs, tmax_trial(slew)), t_first


def trial(b: Bench, pt: ConsPoint, drv: dict[str, Driver], lead: float, load: float, ref: float,
          run_dir: Path) -> tuple[float, float, float]:
    """(margin, measured offset ns, measured delay ns) of one trial; the trial
    passes when margin >= 0."""
    spec = pt.spec
    deck, t_first = trial_deck(b, pt, drv, lead, load)
    w = run(b, deck, run_dir)
    vdd = b.vdd
    t_from = t_first - 0.6 * max(drv[spec.pin].t_in, drv[spec.related].t_in) - 0.05e-9
    tc, _ = edge(w.t, w[f"v({b.net(spec.pin)})"], vdd, spec.new == 1, t_from)
    trl, _ = edge(w.t, w[f"v({b.net(spec.related)})"], vdd, spec.rel_value == 1, t_from)
    meas = (trl - tc) * 1e9 if spec.before else (tc - trl) * 1e9
    margin, delay = _judge(b, spec, w, tc, trl, ref)
    (Path(run_dir) / "trial.json").write_text(json.dumps({"lead_ns": lead * 1e9, "offset_ns": meas,
                                                          "margin": margin, "delay_ns": delay, "ref_ns": ref}))
    return margin, meas, delay


NO_MARGIN = -1.0  # a failing trial whose Q does not end where it should


def _judge(b: Bench, spec: ConsSpec, w, tc: float, trl: float, ref: float) -> tuple[float, float]:
    """(margin, delay ns).  pushout: (1 + spec.pushout) - delay / ref, or NO_MARGIN
    when Q does not end at the value it should take; glitch: GLITCH - (largest
    excursion of Q from its held value) / VDD."""
    vdd = b.vdd
    vq = w[f"v({b.net('q')})"]
    if spec.criterion == "pushout":
        q_new = spec.q_pass
        settled = vq[-1] > (1 - GLITCH) * vdd if q_new else vq[-1] < GLITCH * vdd
        t_ref = tc if spec.delay_from == "pin" else trl
        tq = crossing(w.t, vq, 0.5 * vdd, bool(q_new), min(tc, trl) - 0.05e-9)
        if not settled or tq is None:
            return NO_MARGIN, math.inf
        delay = (tq - t_ref) * 1e9
        if not math.isfinite(ref):
            return 1.0, delay
        return (1 + spec.pushout) - delay / ref, delay
    held = vdd * spec.q_pass
    m = w.t >= min(tc, trl) - 0.05e-9
    dev = float(np.max(np.abs(vq[m] - held)))
    return GLITCH - dev / vdd, math.nan


def bisect(b: Bench, pt: ConsPoint, drv: dict[str, Driver], load: float, steps: int, run_dir: Path
           ) -> ConsPoint:
    """The smallest passing offset (at the pins) by bisection: ``steps``
    trials in the window; if one side was never seen the window moves (twice
    at most, every trial counted).  The figure is the mid-point of the
    offsets measured at the pins in the last failing and passing trials.
    (The margins are nearly binary -- Q holds or flips, captures or not --
    so a secant step gains nothing over halving.)"""
    spec = pt.spec
    R = window(b, max(pt.pin_slew, pt.rel_slew))
    n = 0
    ref = math.nan
    # the search runs on the offset at the pins; the events' lead adds the drivers' delays (skew)
    skew = drv[spec.pin].delay(spec.new == 1) - drv[spec.related].delay(spec.rel_value == 1)

    def lead_of(x):  # offset at the pins (s, larger passes) -> lead of the constrained event
        return (x if spec.before else -x) + skew

    if spec.criterion == "pushout":  # the reference delay: the constrained pin far from the edge
        m, _, ref = trial(b, pt, drv, lead_of(2 * R), load, math.nan, run_dir / "ref")
        n += 1
        if m < 0 or not math.isfinite(ref):
            raise ItselError(f"{spec.timing_type} {spec.table}: the reference trial (offset "
                             f"{2 * R * 1e9:.3f} ns) does not move Q ({run_dir})")
        pt.ref_delay = ref
    lo, hi = (-0.25 * R, R) if spec.before else (-R, 0.25 * R)
    for _ in range(3):
        o_lo = o_hi = None
        a, c = lo, hi
        for _ in range(steps):
            mid = 0.5 * (a + c)
            m, meas, _ = trial(b, pt, drv, lead_of(mid), load, ref, run_dir / f"t{n:02d}")
            n += 1
            if m >= 0:
                c, o_hi = mid, meas
            else:
                a, o_lo = mid, meas
        if o_lo is not None and o_hi is not None:
            pt.value = 0.5 * (o_lo + o_hi)
            pt.bracket = (o_lo, o_hi)
            pt.steps = n
            return pt
        if o_lo is None:  # everything passed: look lower
            lo, hi = lo - 2 * R, lo + 0.05 * R
        else:  # nothing passed: look higher
            lo, hi = hi - 0.05 * R, hi + 2 * R
    raise ItselError(f"{spec.timing_type} {spec.table} ({pt.pin_slew} / {pt.rel_slew} ns): no pass/fail "
                     f"boundary in {n} trials ({run_dir})")
