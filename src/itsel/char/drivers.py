"""Input drivers: a kit-model inverter per (pin, slew), calibrated on the cell.

Calibration runs at the deck's own steps in every plan (bench.run_fixed): its
decks are two input edges with nothing quiet to skip.

Inputs are driven through a real gate: an inverter whose PMOS and NMOS widths
are calibrated (a sweep of three sizes, then at most CAL_ROUNDS Newton steps on
log slew vs log W) so that the 20-80 % rise and fall times at the pin are
within 2 % (or 0.5 ps) of the table's slew, with the cell itself as load (its
other inputs held at the level that lets the pin act: data 1, enable 1,
clock 0, clear 1).  The inverter's own input is an ideal ramp of
slew / 0.6 (0-100 %) centred on the event time, so the 50 % point of that
ramp is the event time.  The inverter (and its pre-stage) has one gate
finger, or FINGERS[-1] where one finger cannot reach the slew (its own drain
capacitance).  A driver
may have a pre-stage (an inverter of
(wp + wn) / fanout, fed by a ramp twice as steep): then the pin waveform has
a real gate's tails near the rails (used for pulses).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

from ..errors import ItselError
from .bench import Bench, control, pmap, run_fixed, tmax_for
from .measure import edge

CAL_ROUNDS = 6
CAL_TOL = (0.02, 0.0005)  # calibrated slews within 2 % or 0.5 ps of the target (ns)
CX_PER_NS = 150e-15  # F of extra capacitance on the driver node per ns of slew
W_RANGE = (0.15, 60.0)  # um
PRE_FANOUTS = (2.0, 1.0, 0.5)  # pre-stage of 1/2 the calibrated inverter's width; stronger
#                                when that cannot reach the slew (fast slews at the slow corner)
PRE_MIN_W = 0.15  # um, the kit's minimum width
FINGERS = (1, 4)  # gate fingers of the calibrated inverter: one, then, where one finger cannot reach the
#                   slew, four (a quarter of the drain area per width: a heavy pin at the fastest slew of
#                   the slow corner, the 62-transistor flip-flop's clear, reached 0.0214 ns for 0.0186 at best with one
#                   finger, its rise slower again at larger widths, the input ramp's own time no matter)
CAL_LOAD = 0.001  # pF on the outputs while calibrating
T_CAL = 0.3e-9  # s: start of a calibration deck before the first ramp
SEED_SLOPE = -0.7  # d log(slew) / d log(W) of a seeded calibration's first Newton step, a guess (with
#                   no sweep there is no measured one); from the second step on, the two rounds give it
SENSITIZE = {"data": 1, "enable": 1, "clock": 0, "clear": 1}  # other inputs while a pin is calibrated


@dataclass
class Driver:
    """A calibrated kit-model inverter driving one pin at one target slew."""
    pin: str  # role of the pin it drives
    slew: float  # target 20-80 %, ns
    wp: float  # um
    wn: float  # um
    cx: float  # extra capacitance on the pin node, F
    t_in: float  # 0-100 % ramp of the ideal source at the driver's input, s
    rise: float = 0.0  # achieved 20-80 % at the pin, ns
    fall: float = 0.0
    pre_fo: float = 0.0  # fanout of a pre-stage inverter (0: none)
    ng: int = 1  # gate fingers of the inverter (FINGERS)
    d_rise: float = 0.0  # s: 50 % at the pin minus the event time, rising pin (cell as load)
    d_fall: float = 0.0  # s: same, falling pin

    def delay(self, rising: bool) -> float:
        return self.d_rise if rising else self.d_fall

    @property
    def pre(self) -> bool:
        return self.pre_fo > 0

    @property
    def t_src(self) -> float:
        """0-100 % ramp of the ideal source: t_in, or t_in / 2 before a pre-stage."""
        return self.t_in / 2 if self.pre else self.t_in


def ramp_points(events: Sequence[tuple[float, int]], v0: int, t_ramp: float,
                centre=lambda t, v: t) -> list[tuple[float, int]]:
    """(time, logic level) corners of a waveform that starts at ``v0`` and, at
    each event (time, new value) that changes it, ramps over ``t_ramp`` centred
    on ``centre(time, value)``; the one ramp shape of every ideal source.  An
    event (time, new value, ramp) ramps over its own 0-100 % time, centred on
    its time itself."""
    pts = [(0.0, v0)]
    cur = v0
    for ev in events:
        t, val = ev[0], ev[1]
        ramp = ev[2] if len(ev) > 2 else t_ramp
        if val == cur:
            continue
        mid = t if len(ev) > 2 else centre(t, val)
        t0 = max(mid - ramp / 2, pts[-1][0] + 1e-13)
        pts += [(t0, cur), (t0 + ramp, val)]
        cur = val
    return pts


def pwl(pts: Sequence[tuple[float, int]], vdd: float, invert: bool = False) -> str:
    """SPICE PWL text of logic-level corners (inverted: the complement)."""
    level = (lambda x: vdd * (1 - x)) if invert else (lambda x: vdd * x)
    return "PWL(" + " ".join(f"{t:.6e} {level(v):.6g}" for t, v in pts) + ")"


def pwl_driver_input(events: Sequence[tuple[float, int]], v0: int, vdd: float, t_in: float) -> str:
    """Ideal source at an inverter's input: the complement of the wanted pin
    waveform; each event (time, new pin value) ramps over t_in centred on it."""
    return pwl(ramp_points(events, v0, t_in), vdd, invert=True)


def driver_lines(tag: str, pin_net: str, drv: Driver, events, v0: int, vdd: float,
                 probe: bool = True, pwl: str | None = None, load: str | None = None) -> str:
    """Ideal ramp -> [pre-stage] -> kit inverter (wp/wn) -> [0 V probe] -> pin;
    Cx on the driver side.  ``pwl`` (the first stage's source text) replaces
    the one made from ``events``; ``load`` names a node that replaces the pin
    (a plain capacitor instead of the cell)."""
    out = f"{pin_net}_drv" if probe else pin_net
    if pwl is not None:
        src = pwl
    elif drv.pre:  # two inversions: the source follows the pin
        src = pwl_driver_input([(t, 1 - v) for t, v in events], 1 - v0, vdd, drv.t_src)
    else:
        src = pwl_driver_input(events, v0, vdd, drv.t_in)
    s = ""
    if drv.pre:
        wt = (drv.wp + drv.wn) / drv.pre_fo
        wpp, wnp = max(PRE_MIN_W * drv.ng, 0.6 * wt), max(PRE_MIN_W * drv.ng, 0.4 * wt)
        s += (f"V{tag}_src {tag}_src 0 {src}\n"
              f"XP{tag}_pre {tag}_in {tag}_src vdd_drv vdd_drv sg13_lv_pmos w={wpp:.4g}u l=0.13u ng={drv.ng} m=1\n"
              f"XN{tag}_pre {tag}_in {tag}_src 0 0 sg13_lv_nmos w={wnp:.4g}u l=0.13u ng={drv.ng} m=1\n")
    else:
        s += f"V{tag}_in {tag}_in 0 {src}\n"
    s += (f"XP{tag} {out} {tag}_in vdd_drv vdd_drv sg13_lv_pmos w={drv.wp:.4g}u l=0.13u ng={drv.ng} m=1\n"
          f"XN{tag} {out} {tag}_in 0 0 sg13_lv_nmos w={drv.wn:.4g}u l=0.13u ng={drv.ng} m=1\n"
          f"C{tag}_x {out} 0 {drv.cx:.6g}\n")
    if probe:
        s += f"V{tag}_probe {out} {pin_net} 0\n"
    return s


def ramp_lines(tag: str, pin_net: str, drv: Driver, events, v0: int, vdd: float) -> str:
    """A linear ramp straight on the pin, 20-80 % = the driver's target slew
    (0-100 % = slew / 0.6), its 50 % point where the calibrated driver's is
    (event time + the driver's delay for that edge): the constraint trials'
    stimulus (itsel.char.constraints).  Measured on the kit's D flip-flop with
    clear (typ, schematic), the kit's setup, hold, recovery and removal at clock slews
    of 0.516-2.507 ns are those of a linear clock ramp: within 1-6 ps of it, where
    the calibrated inverter's waveform (same 20-80 % time, a real gate's tails)
    gives figures 5-14 ps off (its steeper middle crosses the cell's clock
    threshold sooner); the data pin's shape does not move the figures, which
    are measured 50 % to 50 % at the pins.  An event (time, value, ramp) has
    its own 0-100 % ramp, centred on its time (a trial's walk to its initial
    state)."""
    pts = ramp_points(events, v0, drv.slew * 1e-9 / 0.6, lambda t, v: t + drv.delay(v == 1))
    return f"V{tag}_ramp {pin_net} 0 {pwl(pts, vdd)}\n"


def cx_for(slew_ns: float) -> float:
    return CX_PER_NS * slew_ns


def cal_period(b: Bench, slew: float) -> float:
    return b.tscale * (0.8e-9 + 4 * slew * 1e-9)


def _cal_deck(b: Bench, role: str, slew: float, sizes: Sequence[tuple[float, float]],
              pre_fo: float = 0.0, ng: int = 1) -> tuple[str, tuple[float, float]]:
    """Copies of (driver -> cell pin), the other inputs held by ideal sources."""
    T = cal_period(b, slew)
    t_in = slew * 1e-9 / 0.6
    if pre_fo:
        T += t_in
    t1 = T_CAL + 0.6 * t_in
    deck = b.header(f"driver calibration {b.roles.pin(role)} {slew} ns")
    vecs = []
    for k, (wp, wn) in enumerate(sizes):
        sfx = f"_{k}"
        drv = Driver(role, slew, wp, wn, cx_for(slew), t_in, pre_fo=pre_fo, ng=ng)
        deck += driver_lines(f"c{k}", b.net(role, sfx), drv, [(t1, 1), (t1 + T, 0)], 0, b.vdd,
                             probe=False)
        for r in b.roles.inputs:
            if r != role:
                deck += f"V{k}_{r} {b.net(r, sfx)} 0 {b.vdd * SENSITIZE[r]}\n"
        deck += b.dut(f"c{k}", sfx) + b.loads(sfx, CAL_LOAD)
        vecs.append(f"v({b.net(role, sfx)})")
    return deck + control(t1 + 2 * T, vecs, tmax_for(slew)), (t1, t1 + T)


def _cal_measure(b: Bench, w, times: tuple[float, float]) -> list[tuple[float, float, float, float]]:
    """Per copy: (rise ns, fall ns, rise delay s, fall delay s)."""
    t_rise, t_fall = times
    out = []
    for vec in w.v:
        tr, sr = edge(w.t, w.v[vec], b.vdd, True, 0.0)
        tf, sf = edge(w.t, w.v[vec], b.vdd, False, t_fall - 0.2e-9)
        out.append((sr * 1e9, sf * 1e9, tr - t_rise, tf - t_fall))
    return out


def _loglog_solve(ws: Sequence[float], ss: Sequence[float], target: float) -> tuple[float, float]:
    """From a sweep of (width, slew): the width for ``target`` (log-log
    interpolation, extrapolation from the end segments) and the local slope."""
    lw, ls = np.log(np.asarray(ws)), np.log(np.asarray(ss))
    order = np.argsort(lw)
    lw, ls = lw[order], ls[order]
    lt = math.log(target)
    k = 0
    for k in range(len(lw) - 1):
        if (ls[k] - lt) * (ls[k + 1] - lt) <= 0:
            break
    else:
        k = 0 if lt > ls[0] else len(lw) - 2
    beta = (ls[k + 1] - ls[k]) / (lw[k + 1] - lw[k])
    beta = min(max(beta, -1.5), -0.1)
    return float(math.exp(lw[k] + (lt - ls[k]) / beta)), beta


class SlewMissed(ItselError):
    """A calibration that ran and did not reach the slew within CAL_TOL."""


def calibrate(b: Bench, role: str, slew: float, run_dir: Path, pre_fo: float = 0.0, ng: int = 1,
              seed: dict | None = None) -> Driver:
    """The driver inverter's (wp, wn) for a 20-80 % rise/fall of ``slew`` at
    the pin: one sweep of three sizes, then at most CAL_ROUNDS Newton steps on
    log(slew) vs log(W), each step at most x2; the best round is kept and must
    be within CAL_TOL.  ``ng``: the inverter's gate fingers.  ``seed``
    (:mod:`itsel.char.seeds`, its widths): the Newton steps start there, with
    the slope SEED_SLOPE, instead of after the sweep."""
    target = slew
    if seed is None:
        scales = (0.5, 2.0, 8.0)
        base = (1.0 if slew < 0.5 else 0.5) * ng  # each finger as wide as one alone would be
        sizes = [(base * s, 0.6 * base * s) for s in scales]
        deck, times = _cal_deck(b, role, slew, sizes, pre_fo, ng)
        sweep = _cal_measure(b, run_fixed(b, deck, run_dir / "r0"), times)
        wp, bp = _loglog_solve([x[0] for x in sizes], [m[0] for m in sweep], target)
        wn, bn = _loglog_solve([x[1] for x in sizes], [m[1] for m in sweep], target)
    else:
        wp, wn, bp, bn = float(seed["wp"]), float(seed["wn"]), SEED_SLOPE, SEED_SLOPE
    best = None
    last = None
    tol = max(CAL_TOL[0] * target, CAL_TOL[1])
    for r in range(1, CAL_ROUNDS + 1):
        wp = min(max(wp, W_RANGE[0] * ng), W_RANGE[1])
        wn = min(max(wn, W_RANGE[0] * ng), W_RANGE[1])
        deck, times = _cal_deck(b, role, slew, [(wp, wn)], pre_fo, ng)
        sr, sf, dr, df = _cal_measure(b, run_fixed(b, deck, run_dir / f"r{r}"), times)[0]
        e = max(abs(sr - target), abs(sf - target))
        if best is None or e < best[0]:
            best = (e, Driver(role, slew, float(wp), float(wn), cx_for(slew), slew * 1e-9 / 0.6,
                              float(sr), float(sf), pre_fo=pre_fo, ng=ng, d_rise=float(dr), d_fall=float(df)))
        if e <= 0.25 * tol:
            break
        if last is not None:
            lwp, lsr, lwn, lsf = last
            if abs(math.log(wp / lwp)) > 1e-3 and abs(math.log(sr / lsr)) > 1e-4:
                bp = min(max(math.log(sr / lsr) / math.log(wp / lwp), -1.5), -0.1)
            if abs(math.log(wn / lwn)) > 1e-3 and abs(math.log(sf / lsf)) > 1e-4:
                bn = min(max(math.log(sf / lsf) / math.log(wn / lwn), -1.5), -0.1)
        last = (wp, sr, wn, sf)
        fp = min(max(math.exp((math.log(target) - math.log(sr)) / bp), 0.5), 2.0)
        fn = min(max(math.exp((math.log(target) - math.log(sf)) / bn), 0.5), 2.0)
        wp, wn = wp * fp, wn * fn
    assert best is not None
    if best[0] > tol:
        raise SlewMissed(f"driver calibration for {b.roles.pin(role)} at {slew} ns missed: rise "
                         f"{best[1].rise:.4f}, fall {best[1].fall:.4f} ns after {CAL_ROUNDS} rounds "
                         f"(tolerance {CAL_TOL[0]:.0%} or {CAL_TOL[1] * 1e3:g} ps)")
    return best[1]


def from_seed(b: Bench, role: str, slew: float, run_dir: Path, seed: dict | None, gate_driven: bool = False
              ) -> Driver | None:
    """calibrate() from a seed (its widths, fingers and pre-stage), or None
    when there is no seed, it is of another kind (finger count, pre-stage) or
    its calibration does not land within the tolerance (SlewMissed; the caller
    then calibrates without it).  Any other error of the run (a simulation
    or a measurement that failed) is raised."""
    if seed is None:
        return None
    ng = int(seed["ng"])
    if ng not in FINGERS or gate_driven != (float(seed["pre_fo"]) > 0):
        return None
    try:
        return calibrate(b, role, slew, run_dir / "seeded", pre_fo=float(seed["pre_fo"]), ng=ng, seed=seed)
    except SlewMissed:
        return None


def calibrate_gate_driven(b: Bench, role: str, slew: float, run_dir: Path, seed: dict | None = None) -> Driver:
    """A driver with a pre-stage: fanout PRE_FANOUTS[0] first, a stronger
    pre-stage when the slew cannot be reached, then the same with each larger
    count of FINGERS (count-bounded); from ``seed`` first where one is given
    (:func:`from_seed`)."""
    got = from_seed(b, role, slew, run_dir, seed, gate_driven=True)
    if got is not None:
        return got
    err = None
    for ng in FINGERS:
        for fo in PRE_FANOUTS:
            try:
                return calibrate(b, role, slew, run_dir / (f"fo{fo:g}" if ng == 1 else f"fo{fo:g}_ng{ng}"),
                                 pre_fo=fo, ng=ng)
            except ItselError as e:
                err = e
    raise ItselError(f"gate-driven {err}; also with {FINGERS[-1]} gate fingers")


def calibrate_fingered(b: Bench, role: str, slew: float, run_dir: Path, seed: dict | None = None) -> Driver:
    """calibrate() with one gate finger, then with each larger count of
    FINGERS while the slew is missed (count-bounded); from ``seed`` first
    where one is given (:func:`from_seed`)."""
    got = from_seed(b, role, slew, run_dir, seed)
    if got is not None:
        return got
    err = None
    for k, ng in enumerate(FINGERS):
        try:
            return calibrate(b, role, slew, run_dir if k == 0 else run_dir / f"ng{ng}", ng=ng)
        except ItselError as e:
            err = e
    raise ItselError(f"{err}; also with {FINGERS[-1]} gate fingers")


def calibrate_all(b: Bench, slews: Sequence[float], run_dir: Path, jobs: int, seeds=None
                  ) -> dict[tuple[str, float], Driver]:
    """One driver per (input role, slew); keys (role, slew).  ``seeds``: an
    :class:`itsel.char.seeds.Seeds` (None: none)."""
    items = [(r, s) for s in slews for r in b.roles.inputs]
    drivers = pmap(jobs, lambda it: calibrate_fingered(b, it[0], it[1], run_dir / "cal" / f"{it[0]}_{it[1]:g}",
                                                       None if seeds is None else seeds.driver(it[0], it[1])),
                   items)
    return {(d.pin, d.slew): d for d in drivers}
