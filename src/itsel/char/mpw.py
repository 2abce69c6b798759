"""Minimum pulse widths (kinds from :func:`itsel.char.stimuli.pulse_specs`):
the gate's high pulse (a flop's clock also low), clear's low pulse.

Bench: one copy of the cell per write (the pulse changes Q: writes 1 and 0
where both exist), each walked from the DC start to its state before the
pulse (the model's shortest path); then the pulse, the same for every copy.
The pulsed pin is driven by a gate-driven driver (a pre-stage before the
calibrated inverter, so the pulse has a real gate's tails); the other pins by
the plan's fastest drivers.

Criterion (written down): a pulse of width W (50 % to 50 % at the pin)
PASSES when, in every copy, the pulse is complete -- the pin reaches within
MPW_LEVEL x VDD of the active rail (the kit's figures are those of complete
pulses: at long slews they are the width of two full edges back to back,
1.65 x the slew) -- and Q (and Q_N, and the nodes of every storage latch
that holds in the state around the pulse; a netlist wrapped without every
storage node of the cell data, or a waveform without one of them, raises:
that check is never dropped),
which still show the old value before the pulse, end within
MPW_LEVEL x VDD of the new value MPW_SETTLE (x tscale) after it, and Q's 50 %
crossing to the new value comes at most (1 + MPW_PUSHOUT) x its delay after a
wide pulse (a reference trial, flat top 2 x the search window), measured from
the same pulse edge (the one before Q's crossing in the reference: the
leading edge for a flop's clock-high or clear pulse and a latch's enable, the
trailing one for a flop's clock-low pulse).  MPW_PUSHOUT is 20 %, as a
flop's hold (itsel.char.stimuli.HOLD_PUSHOUT): measured on the kit's cells
(typ, schematic, 0.0186 ns), without it the widths came 4-12 % under the
kit's (dlhq_1 enable 0.0749 vs 0.0798, dfrbp_1 clock high 0.1070 vs 0.1118,
low 0.1247 vs 0.1311, clear 0.0987 vs 0.1118 ns); with 20 % they are within
-6 to +7 % (0.0770, 0.1070, 0.1395, 0.1054 ns); with 10 % the clock-low
width is 11 % over (0.1460).  A bisection on the flat top of the source's
pulse (``steps`` trials) gives the mid-point of the widths of the last
failing and passing trials (:func:`bisect_mpw`, the dense reference);
:func:`root_search_mpw` (the plan's default) searches the same criterion on
the worst copy's margin and stops once those widths are at most 1 ps apart.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

from ..errors import ItselError
from .bench import STATE_LEAD, Bench, control, run_fixed, tmax_trial
from .constraints import (MAX_TRIALS, RESOLUTION, Probe, guess_list, find_boundary, informative, predict, pre_step,
                          seeded, settle)
from .drivers import Driver, driver_lines, pwl, ramp_points
from .measure import crossing
from .roles import State
from .stimuli import PulseSpec

MPW_SETTLE = 1.0e-9  # s (x tscale) after the pulse before the outputs are read
MPW_LOAD = 0.0048  # pF on the outputs
MPW_LEVEL = 0.10  # outputs (and storage nodes) within 10 % of VDD of the new value's rail
MPW_PUSHOUT = 0.20  # Q's delay from its pulse edge at most 20 % over a wide pulse's (module doc)


@dataclass
class MpwPoint:
    spec: PulseSpec
    slew: float  # ns
    value: float = math.nan  # ns
    bracket: tuple[float, float] = (math.nan, math.nan)  # measured (fail, pass) widths, ns
    binding: str = ""  # which write bound the figure
    steps: int = 0
    driver: Driver | None = None
    shape_limited: bool = False  # bound by the pulse's completeness, not by the cell
    top: float = math.nan  # ns: flat top of the source's pulse at the boundary (root search: the mid-point)


def window(b: Bench, slew: float) -> float:
    return b.tscale * (0.4e-9 + 1.0 * slew * 1e-9)


def _source(events, v0: int, vdd: float, t_ramp: float, pulse: tuple[float, float, int] | None,
            invert: bool) -> str:
    """PWL of the first stage's source: the pin's logic waveform (events (t, v)
    centred ramps of t_ramp), then a pulse (start of the first ramp, flat top,
    active level) made of complete ramps; inverted for an odd stage count."""
    pts = ramp_points(events, v0, t_ramp)
    if pulse is not None:
        ts, top, act = pulse
        cur = pts[-1][1]
        pts += [(ts, cur), (ts + t_ramp, act), (ts + t_ramp + top, act), (ts + 2 * t_ramp + top, cur)]
    return pwl(pts, vdd, invert)


def pulse_deck(b: Bench, spec: PulseSpec, gd: Driver, other: dict[str, Driver], top: float
               ) -> tuple[str, float, float]:
    """(deck, pulse source start, end time) for a flat top of ``top`` s."""
    roles = b.roles
    slew = max([gd.slew] + [d.slew for d in other.values()])
    t0 = 0.15e-9 * b.tscale + 0.6 * max([gd.t_in] + [d.t_in for d in other.values()])
    step = pre_step(b, dict(other, pulse=gd))
    in_state = all(b.can_start_in(s) for s in spec.writes)  # each copy starts in its state: no walks
    walks = []
    for s in spec.writes:
        path = []
        cur = roles.start()
        if cur.q is None:
            path = [(roles.gate, 0), (roles.gate, 1)]
            for r, v in path:
                cur = roles.step(cur, r, v)
        walks.append([] if in_state else path + roles.path(cur, s))
    n = max(len(p) for p in walks)
    t_pulse = (STATE_LEAD * b.tscale if in_state else t0 + n * step + 0.3e-9 * b.tscale + 0.5 * gd.t_in)
    t_end = t_pulse + 2 * gd.t_src + top + settle(gd) + MPW_SETTLE * b.tscale
    deck = b.header(f"min pulse width {roles.pin(spec.pin)} {'high' if spec.high else 'low'}, "
                    f"slew {gd.slew} ns, flat top {top * 1e9:.4f} ns")
    vecs = []
    for k, path in enumerate(walks):
        sfx = f"_{k}"
        start = spec.writes[k].inputs if in_state else roles.start().inputs
        if in_state:
            deck += b.state_ic(spec.writes[k], sfx)
        for r in roles.inputs:
            ev = [(t0 + j * step, v) for j, (rr, v) in enumerate(path) if rr == r]
            if r == spec.pin:
                src = _source(ev, start[r], b.vdd, gd.t_src, (t_pulse, top, 1 - spec.rest), invert=not gd.pre)
                deck += driver_lines(f"{r}{sfx}", b.net(r, sfx), gd, [], start[r], b.vdd, probe=False, pwl=src)
            else:
                deck += driver_lines(f"{r}{sfx}", b.net(r, sfx), other[r], ev, start[r], b.vdd, probe=False)
        deck += b.dut(f"m{k}", sfx) + b.loads(sfx, MPW_LOAD)
        vecs += [f"v({b.net(spec.pin, sfx)})"] + [f"v({b.net(o, sfx)})" for o in roles.outputs]
        vecs += [f"v({b.node_net(nd, sfx)})" for nd, _ in b.storage]
    return deck + control(t_end, vecs, tmax_trial(slew)), t_pulse, t_end


@dataclass
class MpwCopy:
    write: State
    ok: bool
    width: float | None  # ns at the pin (None: the pulse does not cross 50 %)
    complete: bool = True  # the pin reached the active rail (within MPW_LEVEL)
    t_lead: float | None = None  # s: the pulse's 50 % crossings at the pin
    t_trail: float | None = None
    t_q: float | None = None  # s: Q's 50 % crossing to the new value (None: none)
    peak: float | None = None  # V: the pin's level farthest towards the active rail during the pulse
    written: bool = True  # the outputs and held storage nodes end at the new value (``ok`` = this and complete)

    def delay_from(self, leading: bool) -> float:
        """s from the leading or trailing pulse edge to Q's crossing (inf: no crossing)."""
        edge = self.t_lead if leading else self.t_trail
        if self.t_q is None or edge is None:
            return math.inf
        return self.t_q - edge


def storage_check(b: Bench, spec: PulseSpec, slew: float) -> None:
    """Every storage node of the cell data must be a wrapper port of the
    bench (make_bench exposes them only when the netlist has them all by
    name): without them the storage-node check of the pulse cannot run."""
    have = {n for n, _ in b.storage}
    missing = [n for n in b.cell.storage_polarity() if n not in have]
    if missing:
        raise ItselError(f"min pulse width ({spec.pin}, {slew} ns) of {b.cell.name}: storage node(s) "
                         f"{', '.join(missing)} of the cell data are not exposed in the bench's netlist "
                         f"{b.include} (the netlist must name every storage node of the cell data): the "
                         f"storage-node check cannot run")


def pulse_trial(b: Bench, spec: PulseSpec, gd: Driver, other: dict[str, Driver], top: float,
                run_dir: Path) -> list[MpwCopy]:
    storage_check(b, spec, gd.slew)
    deck, t_pulse, t_end = pulse_deck(b, spec, gd, other, top)
    w = run_fixed(b, deck, run_dir)  # the deck's own steps in every plan, as a constraint trial
    vdd = b.vdd
    roles = b.roles
    out = []
    for k, s in enumerate(spec.writes):
        sfx = f"_{k}"
        vp = w[f"v({b.net(spec.pin, sfx)})"]
        mm = (w.t >= t_pulse - 0.1e-9) & (w.t <= t_end)
        complete = (vp[mm].max() >= (1 - MPW_LEVEL) * vdd) if spec.high else (vp[mm].min() <= MPW_LEVEL * vdd)
        t_from = t_pulse - 0.1e-9 * b.tscale
        a = crossing(w.t, vp, 0.5 * vdd, spec.high, t_from)
        z = crossing(w.t, vp, 0.5 * vdd, not spec.high, a) if a is not None else None
        width = (z - a) * 1e9 if a is not None and z is not None else None
        new = 1 - s.q
        want = {f"v({b.net(o, sfx)})": roles.out_value(o, new) for o in roles.outputs}
        want |= {f"v({b.node_net(nd, sfx)})": (new if pol else 1 - new) for nd, pol in b.storage
                 if b.holding(nd, s.inputs)}
        t_pre = t_pulse - 0.05e-9
        absent = [vec for vec in want if vec.lower() not in w.v]
        if absent:
            raise ItselError(f"min pulse width ({spec.pin}, {gd.slew} ns): no {', '.join(absent)} in the "
                             f"waveform of {run_dir} (state {s.when(roles)}): the check cannot run")
        if all(b.can_start_in(x) for x in spec.writes):  # the copy started in its state (pulse_deck)
            bad = b.state_problems(w, s, 0.5 * t_pulse, sfx)
            if bad:
                raise ItselError(f"pulse-width bench ({run_dir}): copy {k} does not start in its state "
                                 f"{s.when(roles)}: {'; '.join(bad)}")
        for vec, v_new in want.items():
            if (w.at(vec, t_pre) > 0.5 * vdd) == bool(v_new):
                raise ItselError(f"pulse-width bench ({run_dir}): {vec} already at the new value before "
                                 f"the pulse (state {s.when(roles)})")
        written = all((w[vec][-1] >= (1 - MPW_LEVEL) * vdd) if v else (w[vec][-1] <= MPW_LEVEL * vdd)
                      for vec, v in want.items())
        ok = complete and written
        q_new = roles.out_value("q", new)
        t_q = crossing(w.t, w[f"v({b.net('q', sfx)})"], 0.5 * vdd, q_new == 1, t_from)
        peak = float(vp[mm].max() if spec.high else vp[mm].min())
        out.append(MpwCopy(s, bool(ok), width, bool(complete), a, z, t_q, peak, bool(written)))
    return out


def reference(b: Bench, spec: PulseSpec, gd: Driver, other: dict[str, Driver], top: float,
              run_dir: Path) -> list[tuple[bool, float]]:
    """Per write: (Q's crossing follows the leading edge, its delay from that
    edge in s) after a wide pulse (flat top ``top``), which must write."""
    out = []
    for r in pulse_trial(b, spec, gd, other, top, run_dir):
        if not r.ok or r.t_q is None or r.t_lead is None or r.t_trail is None:
            raise ItselError(f"min pulse width ({spec.pin}, {gd.slew} ns): the reference pulse (flat top "
                             f"{top * 1e9:.3f} ns) does not write {1 - r.write.q} ({run_dir})")
        lead = r.t_q < r.t_trail
        out.append((lead, r.delay_from(lead)))
    return out


def pushed_out(res: list[MpwCopy], ref: list[tuple[bool, float]]) -> list[MpwCopy]:
    """The trial's copies, each failing too when Q's delay from its reference
    edge is over (1 + MPW_PUSHOUT) x the reference's."""
    return [replace(r, ok=r.ok and r.delay_from(lead) <= (1 + MPW_PUSHOUT) * d)
            for r, (lead, d) in zip(res, ref)]


def figure(pt: MpwPoint, last_pass: list[MpwCopy], last_fail: list[MpwCopy], run_dir: Path) -> MpwPoint:
    """The figure from the last passing and failing trials: per copy that
    fails, the mid-point of its widths (the passing width when the failing
    pulse has none); the largest binds (value, bracket, binding,
    shape_limited)."""
    best = None
    for rp, rf in zip(last_pass, last_fail):
        if rf.ok:
            continue
        if rp.width is None:
            raise ItselError(f"pulse-width bench ({run_dir}): a passing pulse without a 50 % width")
        v = rp.width if rf.width is None else 0.5 * (rp.width + rf.width)
        why = f"write {1 - rp.write.q}" + ("" if rf.complete else " (incomplete pulse)")
        if best is None or v > best[0]:
            best = (v, (rf.width if rf.width is not None else math.nan, rp.width), why)
    assert best is not None
    pt.value, pt.bracket, pt.binding = best
    pt.shape_limited = "incomplete" in best[2]
    return pt


def bisect_mpw(b: Bench, spec: PulseSpec, gd: Driver, other: dict[str, Driver], steps: int,
               run_dir: Path) -> MpwPoint:
    pt = MpwPoint(spec, gd.slew, driver=gd)
    R = window(b, gd.slew)
    ref = reference(b, spec, gd, other, 2 * R, run_dir / "ref")
    n = 1
    lo, hi = 0.0, R
    for _ in range(3):
        last_pass = last_fail = None
        a, c = lo, hi
        for _ in range(steps):
            mid = 0.5 * (a + c)
            res = pushed_out(pulse_trial(b, spec, gd, other, mid, run_dir / f"t{n:02d}"), ref)
            n += 1
            if all(r.ok for r in res):
                c, last_pass = mid, res
            else:
                a, last_fail = mid, res
        if last_pass is not None and last_fail is not None:
            figure(pt, last_pass, last_fail, run_dir)
            pt.steps = n
            return pt
        if last_pass is not None:
            raise ItselError(f"min pulse width ({spec.pin}, {gd.slew} ns): the shortest flat top tried "
                             f"({c * 1e9:.4f} ns) already passes: no boundary")
        lo, hi = hi, hi + 2 * R
    raise ItselError(f"min pulse width ({spec.pin}, {gd.slew} ns): no pulse up to a flat top of "
                     f"{hi * 1e9:.3f} ns writes the cell ({n} trials)")


def copy_margin(b: Bench, spec: PulseSpec, r: MpwCopy, lead: bool, d: float) -> float | None:
    """A copy's margin, each part over its far value: min(completeness
    (the pin's peak past (1 - MPW_LEVEL) x VDD) / MPW_LEVEL, pushout
    ((1 + MPW_PUSHOUT) - delay / reference) / MPW_PUSHOUT); None when the copy
    is not written or Q does not cross (no continuous measure)."""
    if not r.written or r.t_q is None or r.peak is None or r.t_lead is None:
        return None
    vdd = b.vdd
    comp = ((r.peak - (1 - MPW_LEVEL) * vdd) if spec.high else (MPW_LEVEL * vdd - r.peak)) / vdd
    push = (1 + MPW_PUSHOUT) - r.delay_from(lead) / d
    return min(comp / MPW_LEVEL, push / MPW_PUSHOUT)


def root_search_mpw(b: Bench, spec: PulseSpec, gd: Driver, other: dict[str, Driver], run_dir: Path,
                    guess: "MpwPoint | list[MpwPoint] | None" = None, resolution_ns: float = RESOLUTION,
                    max_trials: int = MAX_TRIALS, seed: float | None = None) -> MpwPoint:
    """The minimum pulse width on the criteria of :func:`bisect_mpw` (the same
    reference, trials and figure), searched on the flat top with
    :func:`itsel.char.constraints.find_boundary` on the worst copy's margin
    (:func:`copy_margin`) until, for every copy that fails in the last
    failing trial, its widths in the last failing and passing trials are at
    most ``resolution_ns`` apart (the flat tops, when the failing pulse has no
    50 % width).  ``guess``: finished points of the same spec at other slews
    (their ``top``: characterize passes every one found so far).
    ``seed``: an earlier run's flat top at this point (:mod:`itsel.char.seeds`),
    the start instead of the guess, as in
    :func:`itsel.char.constraints.root_search`.
    ``max_trials`` counts every trial, the reference included; reaching it
    raises ItselError."""
    pt = MpwPoint(spec, gd.slew, driver=gd)
    R = window(b, gd.slew)
    ref = reference(b, spec, gd, other, 2 * R, run_dir / "ref")
    n = 1

    def probe(x_ns: float, k: int) -> Probe:
        res = pushed_out(pulse_trial(b, spec, gd, other, x_ns * 1e-9, run_dir / f"t{n + k:02d}"), ref)
        ok = all(r.ok for r in res)
        ms = [copy_margin(b, spec, r, lead, d) for r, (lead, d) in zip(res, ref)]
        m = None if any(v is None for v in ms) else min(ms)
        if m is not None and (m >= 0) != ok:  # a part of the criterion the margin does not see
            m = None
        widths = [r.width for r in res]
        meas = sum(widths) / len(widths) if all(v is not None for v in widths) else math.nan
        return Probe(x_ns, ok, informative(m, 1.0) if m is not None else None, meas, res)

    def done(a: Probe, c: Probe) -> bool:
        for rf, rp in zip(a.data, c.data):
            if rf.ok:
                continue
            if rp.width is None:
                return False
            if (rp.width - rf.width if rf.width is not None else c.x - a.x) > resolution_ns:
                return False
        return True

    known: dict[tuple[float], float] = {}
    for g in guess_list(guess):
        if g.spec != spec:
            raise ItselError(f"root_search_mpw: a guess of {g.spec.pin} {g.spec.table} for {spec.pin} {spec.table}")
        if math.isfinite(g.top):
            known[(g.slew,)] = g.top
    start = predict((gd.slew,), known) if seed is None else seeded(seed, resolution_ns)
    label = f"min pulse width ({spec.pin}, {gd.slew} ns, {run_dir})"
    a, c, k = find_boundary(probe, 0.0, R * 1e9, 2 * R * 1e9, resolution_ns, max_trials - n, start, floor=0.0,
                            done=done, label=label)
    figure(pt, c.data, a.data, run_dir)
    pt.steps = n + k
    pt.top = 0.5 * (a.x + c.x)
    return pt
