"""Timing constraints by bisection: setup/hold of data against the gate
(latch: the closing, falling enable edge; flop: the capturing, rising clock
edge) and recovery/removal of clear against the clock (kinds from
:func:`itsel.char.stimuli.constraint_specs`).

A trial: the cell is walked from the DC start to the spec's initial state
(the model's shortest path, one input change every ``pre_step`` of the
fastest driver, each at that driver's ramp: the walk only sets the state),
then the related (gate) pin and the constrained pin switch ``offset`` apart
at their own slews; the trial ends TRIAL_TAIL (x tscale) after the later of
the two ramps has reached its rail.  Offsets are measured at the pins, 50 %
to 50 %: setup/recovery = t50(related) - t50(constrained), hold/removal =
t50(constrained) - t50(related).  Every trial runs at the deck's own time
steps (tmax_trial) in every plan.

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
Each trial gives a margin (>= 0: pass).  Two searches on the same trials:
:func:`bisect`, the dense reference (a fixed count of pass/fail trials), and
:func:`root_search` (the plan's default), which interpolates on the margin
where it is continuous and stops at a count of trials once its measured fail
and pass offsets are at most 1 ps apart.  Measured on the DICE latch cell (extracted,
typ): the pushout margin is continuous over some 10-300 ps before the
boundary; the glitch margin of a latch's hold mostly jumps from under 1 %
of VDD to a flip within 2 ps, so there the search is a bisection and its
savings come from the start a neighbouring point gives.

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
from .bench import STATE_LEAD, Bench, control, run_fixed, tmax_trial
from .drivers import Driver, ramp_lines
from .measure import crossing, edge
from .seeds import SEED_H
from .stimuli import ConsSpec

GLITCH = 0.10  # hold / removal: Q moves by at most 10 % of VDD
TRIAL_TAIL = 0.8e-9  # s (x tscale): a trial ends this long after its later test ramp reaches its rail


@dataclass
class ConsPoint:
    spec: ConsSpec
    pin_slew: float  # ns
    rel_slew: float  # ns
    value: float = math.nan  # ns
    bracket: tuple[float, float] = (math.nan, math.nan)  # measured (fail, pass) offsets, ns
    steps: int = 0  # trials, the reference included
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
    """``lead``: how long the constrained event comes before the related one (s).
    The walk to the initial state ramps every pin at the fastest driver's
    ramp (the walk only sets the state: its edges are not measured), one
    input change every pre_step of that driver; the two test events ramp at
    their own slews."""
    spec = pt.spec
    slew = max(pt.pin_slew, pt.rel_slew, max(d.slew for d in drv.values()))
    if b.can_start_in(spec.init):  # the operating point is the initial state: no walk
        evs, start = [], spec.init.inputs
        t_first = first_event(b, [drv[spec.pin], drv[spec.related]])
    else:
        fast = min(drv.values(), key=lambda d: d.t_in)
        t0 = 0.15e-9 * b.tscale + 0.6 * fast.t_in
        evs, t_pre = walk(b, spec.init, t0, pre_step(b, {"walk": fast}))
        evs = [(t, r, v, fast.t_in) for t, r, v in evs]  # centred on t (ramp_points)
        start = b.roles.start().inputs
        t_first = t_pre + 0.3e-9 * b.tscale + 0.6 * max(drv[spec.pin].t_in, drv[spec.related].t_in)
    n_walk = len(evs)
    tc, tr = (t_first, t_first + lead) if lead >= 0 else (t_first - lead, t_first)
    evs += [(tc, spec.pin, spec.new, drv[spec.pin].t_in), (tr, spec.related, spec.rel_value, drv[spec.related].t_in)]
    # the end: TRIAL_TAIL (x tscale) after the later test ramp has reached its rail
    t_end = max(tc + drv[spec.pin].delay(spec.new == 1) + 0.5 * drv[spec.pin].t_in,
                tr + drv[spec.related].delay(spec.rel_value == 1) + 0.5 * drv[spec.related].t_in) \
        + TRIAL_TAIL * b.tscale
    deck = b.header(f"{spec.timing_type} {spec.table} lead {lead * 1e9:.4f} ns")
    if b.can_start_in(spec.init):
        deck += b.state_ic(spec.init)
    for r in b.roles.inputs:
        ev = sorted(((t, v, ramp) if k < n_walk else (t, v)) for k, (t, rr, v, ramp) in enumerate(evs)
                    if rr == r)
        deck += ramp_lines(r, b.net(r), drv[r], ev, start[r], b.vdd)
    deck += b.dut("dut") + b.loads("", load)
    vecs = [f"v({b.net(spec.pin)})", f"v({b.net(spec.related)})", f"v({b.net('q')})"]
    if b.can_start_in(spec.init):
        vecs += [v for v in b.state_vectors(spec.init) if v not in vecs]
    return deck + control(t_end, vecs, tmax_trial(slew)), t_first


def first_event(b: Bench, drivers) -> float:
    """Time of the first test event of a deck that starts in its state: every
    test ramp (a linear ramp on the pin, centred where the calibrated driver's
    50 % point is) starts STATE_LEAD (x tscale) or later."""
    return b.tscale * STATE_LEAD + max(0.0, *(d.slew * 1e-9 / 1.2 - min(d.d_rise, d.d_fall) for d in drivers))


def trial(b: Bench, pt: ConsPoint, drv: dict[str, Driver], lead: float, load: float, ref: float,
          run_dir: Path) -> tuple[float, float, float]:
    """(margin, measured offset ns, measured delay ns) of one trial; the trial
    passes when margin >= 0."""
    spec = pt.spec
    deck, t_first = trial_deck(b, pt, drv, lead, load)
    # the deck's own steps in every plan (bench.run_fixed): a trial reads Q's 50 % crossing to a
    # picosecond near the boundary, and steps that follow the events moved a setup figure of the
    # DICE latch (typ, 0.0186 / 2.5074 ns) by 12 ps where the dense bisection's bracket is 7 ps
    w = run_fixed(b, deck, run_dir)
    if b.can_start_in(spec.init):
        bad = b.state_problems(w, spec.init, 0.5 * STATE_LEAD * b.tscale)
        if bad:
            raise ItselError(f"{spec.timing_type} {spec.table} ({run_dir}): the deck does not start in its "
                             f"state {spec.init.when(b.roles)}: {'; '.join(bad)}")
    t_from = t_first - 0.6 * max(drv[spec.pin].t_in, drv[spec.related].t_in) - 0.05e-9  # the earlier test ramp
    vdd = b.vdd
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


def reference(b: Bench, pt: ConsPoint, drv: dict[str, Driver], load: float, lead: float, offset: float,
              run_dir: Path) -> float:
    """The reference delay (ns) of a pushout criterion: one trial with the
    constrained pin ``offset`` (s) away from the edge, which must move Q; kept
    in ``pt.ref_delay``."""
    spec = pt.spec
    m, _, ref = trial(b, pt, drv, lead, load, math.nan, run_dir / "ref")
    if m < 0 or not math.isfinite(ref):
        raise ItselError(f"{spec.timing_type} {spec.table}: the reference trial (offset "
                         f"{offset * 1e9:.3f} ns) does not move Q ({run_dir})")
    pt.ref_delay = ref
    return ref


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
        ref = reference(b, pt, drv, load, lead_of(2 * R), 2 * R, run_dir)
        n += 1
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


# ---------------------------------------------------------------------------
# root search (the plan's default; bisect above is the dense reference)
# ---------------------------------------------------------------------------
RESOLUTION = 0.001  # ns: a root search stops when its measured fail and pass trials are at most this apart
MAX_TRIALS = 30  # trials of one root search, reference included, before it raises
WIDEN = 4  # doublings of the bracket around a guess before the dense window is searched
H_MIN = 0.004  # ns: the smallest half-bracket tried around a guess
DISCONTINUOUS = -0.5  # a margin below this is not a continuous measure (Q flipped, or did not capture)
SATURATED = 0.8  # ... nor one above this fraction of its far value (the pushout, GLITCH, MPW_PUSHOUT)


@dataclass
class Probe:
    """One trial of a root search."""
    x: float  # ns: the searched coordinate (larger passes)
    ok: bool
    m: float | None  # margin (>= 0 when ok) where it is informative: continuous (Q did not flip, did
    #                  capture) and short of its saturation (far from the boundary it stops moving); else None
    meas: float  # ns: the measured coordinate (offset or width at the pin)
    data: object = None  # the caller's trial result


def informative(m: float, sat: float) -> float | None:
    """The margin where a search can interpolate on it, else None (:class:`Probe`)."""
    return m if DISCONTINUOUS <= m < SATURATED * sat else None


def find_boundary(probe, lo: float, hi: float, move: float, res: float, budget: int,
                  start: tuple[float, float] | None = None, floor: float | None = None,
                  done=None, label: str = "") -> tuple[Probe, Probe, int]:
    """The pass/fail boundary of ``probe(x_ns, k) -> Probe`` (larger x passes):
    returns (last failing, last passing, trials) once ``done(fail, pass)``
    (default: measured coordinates at most ``res`` ns apart).

    Bracket: from ``start`` = (x0, h) -- x0, then x0 -+ h, 2h, 4h... towards
    the side not yet seen (WIDEN steps) -- else (no start, or h at least an
    eighth of the window), or when that found no bracket, from the window [lo, hi] (lo assumed failing, hi passing;
    bisection; an end is tried when the search comes within an eighth of the
    window of it, and the window moves by ``move`` when the end disagrees,
    twice at most; ``floor``: no move below it).  Inside a bracket: regula
    falsi with the Illinois weights on the continuous margins, a secant from
    the two nearest passing trials when the failing end has no continuous
    margin (Q flipped, did not capture), a bisection when neither applies or
    the bracket did not halve in two trials; a trial comes at least 0.9 x
    ``res`` inside the bracket, so an accurate estimate closes it.  Raises
    ItselError after ``budget`` trials without ``done``."""
    hist: list[Probe] = []
    fail: Probe | None = None
    pas: Probe | None = None
    done = done or (lambda a, c: c.meas - a.meas <= res)

    def trial_at(x: float) -> Probe:
        nonlocal fail, pas
        if len(hist) >= budget:
            got = f"bracket ({fail.meas:.4f}, {pas.meas:.4f}) ns" if fail and pas else "no bracket"
            raise ItselError(f"{label}: {got} after {budget} trials (count bound; resolution {res * 1e3:g} ps "
                             f"not reached)")
        p = probe(x, len(hist))
        hist.append(p)
        if p.ok and (pas is None or p.x < pas.x):
            pas = p
        elif not p.ok and (fail is None or p.x > fail.x):
            fail = p
        return p

    # 1. a bracket around the guess (one whose uncertainty is an eighth of the window or more: the window)
    if start is not None and 8 * start[1] < hi - lo:
        x0, h = start
        trial_at(x0)
        for _ in range(WIDEN):
            if fail is not None and pas is not None:
                break
            if fail is None and floor is not None and pas.x <= floor:
                raise ItselError(f"{label}: the shortest tried ({floor:.4f} ns) already passes: no boundary")
            trial_at(max(floor, pas.x - h) if fail is None and floor is not None else
                     pas.x - h if fail is None else fail.x + h)
            h *= 2
    # 2. ... or in the window
    if fail is None or pas is None:
        L, H = lo, hi
        if pas is not None:
            H = min(H, pas.x)
            L = min(L, H - 0.05 * move)
        if fail is not None:
            L = max(L, fail.x)
            H = max(H, L + 0.05 * move)
        span = H - L
        moves = 0
        while fail is None or pas is None:
            a_x = fail.x if fail is not None else L
            c_x = pas.x if pas is not None else H
            if fail is None and c_x - L <= span / 8:
                if trial_at(L).ok:
                    if floor is not None and L <= floor:
                        raise ItselError(f"{label}: the shortest tried ({L:.4f} ns) already passes: no boundary")
                    moves += 1
                    if moves > 2:
                        raise ItselError(f"{label}: no pass/fail boundary in {len(hist)} trials")
                    L = L - move if floor is None else max(floor, L - move)
                    span = H - L
            elif pas is None and H - a_x <= span / 8:
                if not trial_at(H).ok:
                    moves += 1
                    if moves > 2:
                        raise ItselError(f"{label}: no pass/fail boundary in {len(hist)} trials")
                    H += move
                    span = H - L
            else:
                trial_at(0.5 * (a_x + c_x))
    # 3. the root inside the bracket
    w_a = w_c = 1.0
    last = ""  # the end the last trial replaced
    widths = [pas.x - fail.x]
    while not done(fail, pas):
        A, C = fail.x, pas.x
        W = C - A
        dm = pas.meas - fail.meas
        k = min(4.0, max(0.25, dm / W)) if W > 0 and dm > 0 else 1.0  # measured per searched ns
        d = 0.9 * res / k
        x = None
        if len(widths) < 3 or W <= 0.5 * widths[-3]:
            if fail.m is not None and pas.m is not None:
                x = C - w_c * pas.m * W / (w_c * pas.m - w_a * fail.m)
            elif pas.m is not None or fail.m is not None:  # a secant on the informative side
                e = pas if pas.m is not None else fail
                e2 = min((p for p in hist if p.ok == e.ok and p.m is not None and p is not e),
                         key=lambda p: abs(p.x - e.x), default=None)
                if e2 is not None and (e2.m - e.m) * (e2.x - e.x) > 0:
                    x = e.x - e.m * (e2.x - e.x) / (e2.m - e.m)
        if x is None or not A < x < C or W <= 2 * d:
            x = 0.5 * (A + C)
        else:
            x = min(max(x, A + d), C - d)
        before = (fail, pas)
        trial_at(x)
        if pas is not before[1]:
            w_c = 1.0
            if last == "c":
                w_a *= 0.5
            last = "c"
        elif fail is not before[0]:
            w_a = 1.0
            if last == "a":
                w_c *= 0.5
            last = "a"
        widths.append(pas.x - fail.x)
    return fail, pas, len(hist)


def predict(pt_slews: tuple[float, ...], known: dict[tuple[float, ...], float]) -> tuple[float, float] | None:
    """(x0, h) ns: where a search at the slews ``pt_slews`` starts, from the
    values of finished points of the same kind (slews -> value):
      * planar: the point one step back along each slew, and their corner:
        v(a', b) + v(a, b') - v(a', b'), h = 10 % of the larger step;
      * linear: two points on a line through it (one slew the same),
        h = 25 % of the step from the nearest;
      * nearest: its value, h = 25 % of the slew difference (sum).
    h is at least H_MIN.  None: nothing known."""
    known = {k: v for k, v in known.items() if math.isfinite(v)}
    if not known:
        return None
    if pt_slews in known:
        return known[pt_slews], H_MIN

    def dist(k):
        return sum(abs(a - b) for a, b in zip(k, pt_slews))

    if len(pt_slews) == 2:
        (p, r) = pt_slews
        best = None
        for (p2, r2), v in known.items():
            if p2 != p and r2 != r and (p2, r) in known and (p, r2) in known:
                if best is None or dist((p2, r2)) < dist(best):
                    best = (p2, r2)
        if best is not None:
            p2, r2 = best
            s1, s2 = known[(p, r2)] - known[best], known[(p2, r)] - known[best]
            return known[(p2, r)] + s1, max(H_MIN, 0.1 * max(abs(s1), abs(s2)))
    for axis in range(len(pt_slews)):
        line = sorted((k for k in known if all(k[i] == pt_slews[i] for i in range(len(k)) if i != axis)),
                      key=dist)
        if len(line) >= 2:
            k1, k2 = line[:2]
            s = (known[k1] - known[k2]) / (k1[axis] - k2[axis])
            x0 = known[k1] + s * (pt_slews[axis] - k1[axis])
            return x0, max(H_MIN, 0.25 * abs(x0 - known[k1]))
    k1 = min(known, key=dist)
    return known[k1], max(H_MIN, 0.25 * dist(k1))


def seeded(seed: float, resolution_ns: float) -> tuple[float, float]:
    """(x0, h) ns of a search started from a seed (:mod:`itsel.char.seeds`)."""
    if not math.isfinite(seed):
        raise ItselError(f"a seed of {seed!r} ns")
    return float(seed), SEED_H * resolution_ns


def guess_list(guess) -> list:
    if guess is None:
        return []
    return list(guess) if isinstance(guess, (list, tuple)) else [guess]


def root_search(b: Bench, pt: ConsPoint, drv: dict[str, Driver], load: float, run_dir: Path,
                guess: "ConsPoint | list[ConsPoint] | None" = None, resolution_ns: float = RESOLUTION,
                max_trials: int = MAX_TRIALS, seed: float | None = None) -> ConsPoint:
    """The smallest passing offset (at the pins) on the criteria of
    :func:`bisect` (the same trials, margins and reference), searched on the
    continuous margin (:func:`find_boundary`) down to measured fail and pass
    offsets at most ``resolution_ns`` apart; the figure is their mid-point.

    ``guess``: finished points of the same spec (the neighbour in the table,
    or all of the table found so far, as characterize passes them: with the
    previous row's two points the start is planar, :func:`predict`).
    ``seed``: an earlier run's figure at this point (:mod:`itsel.char.seeds`):
    the start instead of the guess, with a half-bracket of SEED_H x the
    resolution.  Without a bracket
    around the guess after WIDEN doublings, or without a guess, the search
    starts from bisect's window.  ``max_trials`` counts every trial,
    the reference included; reaching it raises ItselError."""
    spec = pt.spec
    R = window(b, max(pt.pin_slew, pt.rel_slew))
    skew = drv[spec.pin].delay(spec.new == 1) - drv[spec.related].delay(spec.rel_value == 1)

    def lead_of(x):  # offset at the pins (s, larger passes) -> lead of the constrained event
        return (x if spec.before else -x) + skew

    ref = math.nan
    n = 0
    if spec.criterion == "pushout":  # one reference per point, as bisect
        ref = reference(b, pt, drv, load, lead_of(2 * R), 2 * R, run_dir)
        n += 1

    sat = spec.pushout if spec.criterion == "pushout" else GLITCH

    def probe(x_ns: float, k: int) -> Probe:
        m, meas, _ = trial(b, pt, drv, lead_of(x_ns * 1e-9), load, ref, run_dir / f"t{n + k:02d}")
        return Probe(x_ns, m >= 0, informative(m, sat), meas)

    known: dict[tuple[float, float], float] = {}
    for g in guess_list(guess):
        if g.spec != spec:
            raise ItselError(f"root_search: a guess of {g.spec.timing_type} {g.spec.table} for "
                             f"{spec.timing_type} {spec.table}")
        known[(g.pin_slew, g.rel_slew)] = g.value
    start = predict((pt.pin_slew, pt.rel_slew), known) if seed is None else seeded(seed, resolution_ns)
    lo, hi = (-0.25 * R, R) if spec.before else (-R, 0.25 * R)
    label = f"{spec.timing_type} {spec.table} ({pt.pin_slew} / {pt.rel_slew} ns, {run_dir})"
    a, c, k = find_boundary(probe, lo * 1e9, hi * 1e9, 2 * R * 1e9, resolution_ns, max_trials - n, start,
                            label=label)
    pt.value = 0.5 * (a.meas + c.meas)
    pt.bracket = (a.meas, c.meas)
    pt.steps = n + k
    return pt
