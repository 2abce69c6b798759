"""Characterization of a latch cell into a Liberty cell (ngspice, kit models).

``characterize(kit, netlist, cell, corner, run_dir, jobs=4)`` simulates the
extracted netlist (it refuses one without parasitics) and returns a
:class:`itsel.views.liberty.Cell`; ``make_library(cells, corner)`` wraps cells
into a :class:`~itsel.views.liberty.Library`.

Definitions (the kit Liberty's: libs.ref/sg13g2_stdcell/lib/*.lib)
  * delay: 50 % of the input pin to 50 % of Q; transition: 20-80 % time of Q
    as is (slew_derate_from_library 1); slew indices are 20-80 % times too.
  * inputs are driven through a real gate: a kit-model inverter whose PMOS and
    NMOS widths are calibrated (a sweep of five sizes, then at most CAL_ROUNDS
    Newton steps on log slew vs log W) so that the 20-80 % rise and fall times
    at the pin are within 2 % (or 0.5 ps) of the table's slew, with the cell
    itself as load.  The inverter's own input is an ideal ramp of that slew.
    The G driver of the pulse-width trials has a pre-stage (an inverter of half
    the calibrated one's total width, fed by a ramp twice as steep; as wide or
    twice as wide when that cannot reach the slew), calibrated the same way: a
    gate-driven pulse has a real gate's tails near the rails, which the pulse
    width depends on (a ramp-driven single inverter gave a 20 % larger figure
    than the independent bench's gate chain on the schematic).
  * pin capacitance: the charge through the pin (0 V probe between driver and
    pin) over a whole edge divided by VDD, at the middle slew and load; rise
    and fall are the averages over the edges of the arc bench (with whole-edge
    charge they come out equal).
  * setup (setup_falling, D against the falling edge of G): smallest
    t50(G) - t50(D) at which Q reaches the new D value and its D->Q delay is no
    more than 10 % over the transparent D->Q delay (G long high);
    hold (hold_falling): smallest t50(D) - t50(G) at which Q keeps the held
    value within 10 % of VDD to the end.  Both by bisection with a fixed step
    count; the figure is the mid-point of the last passing and failing offsets
    as measured at the pins.  rise_constraint: D rising; fall_constraint: D
    falling; index_1 = D slew, index_2 = G slew.
  * min_pulse_width (on pin G, related_pin G, rise_constraint = high pulse,
    1-D over G's slew, the kit's form): the narrowest G high pulse, t50 of its
    rise to t50 of its fall at the pin, after which all four storage nodes
    X0..X3 and Q are within 10 % of VDD of the new D value (D switched while G
    was low, well before the pulse) 1 ns (x tscale) after the pulse, for a
    write of 1 and of 0 (two copies in one deck).  Bisection with MPW_STEPS
    trials on the pulse width; the figure is the mid-point of the widths
    measured at the pin at the last failing and passing trials.
  * internal power (pJ): energy drawn from the cell's VDD over the event window,
    minus the quiescent (leakage) share, minus C_load * VDD^2 on a rising Q
    (the load's energy, counted by STA as switching power).  Input-pin
    (passive) power: same, Q not switching.
  * leakage (pW): VDD x quiescent current of the cell supply in each state;
    cell_leakage_power is the mean of the six states.

Run plan (3 slews x 3 loads, 3x3 constraint grid, 9 bisection steps): 9 driver
calibrations (<= 7 decks each; 3 of them the pulse-width G drivers), 9 arc benches (each gives G->Q and D->Q rise
and fall, transitions, internal and input-pin energies and pin charges), 1
leakage bench, 3 transparent D->Q references, 36 bisections of 9 trials and 3
pulse-width bisections of 7 trials (two cell copies per deck): about 390 ngspice
runs, spread over ``jobs`` workers (threads, one run folder each).
"""
from __future__ import annotations

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

import numpy as np

from .cells import CellSpec
from .errors import ItselError
from .kit import Kit
from .sim.ngspice import corner as corner_info, model_lines, run_deck
from .views import liberty as lib

from .sim.netlist import prepare_netlist, require_parasitics, wrapper_name, wrapper_ports
from .sim.upset import DICE_NODES, DICE_POLARITY

SLEWS = (0.0186, 0.0966, 0.3294)  # ns, 20-80 %, a subset of the kit's index
LOADS = (0.001, 0.0234, 0.108)  # pF, a subset of the kit's index
CONSTRAINT_LOAD = 0.0048  # pF on Q while measuring setup/hold
BISECT_STEPS = 9
CAL_ROUNDS = 6
TSTEP = 2e-12  # s, maximum time step of the transients that measure edges and energy
TSTEP_CONS = 4e-12  # s, maximum time step of the setup/hold trials (pass/fail)
PUSHOUT = 0.10  # setup criterion: D->Q delay at most 10 % over the transparent delay
GLITCH = 0.10  # hold criterion: Q moves by at most 10 % of VDD


# ---------------------------------------------------------------------------
# plan and results
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class CharPlan:
    slews: tuple[float, ...] = SLEWS
    loads: tuple[float, ...] = LOADS
    c_slews: tuple[float, ...] | None = None  # constraint slews (default: slews)
    bisect_steps: int = BISECT_STEPS
    constraint_load: float = CONSTRAINT_LOAD

    @property
    def cons_slews(self) -> tuple[float, ...]:
        return self.c_slews or self.slews


@dataclass
class Driver:
    """A calibrated kit-model inverter driving one pin at one target slew."""
    pin: str
    slew: float  # target 20-80 %, ns
    wp: float  # um
    wn: float  # um
    cx: float  # extra capacitance on the pin node, F
    t_in: float  # 0-100 % ramp of the ideal source at the driver's input, s
    rise: float = 0.0  # achieved 20-80 % at the pin, ns
    fall: float = 0.0
    pre_fo: float = 0.0  # fanout of a pre-stage inverter between the ideal source and this one (0: none)

    @property
    def pre(self) -> bool:
        return self.pre_fo > 0

    @property
    def t_src(self) -> float:
        """0-100 % ramp of the ideal source: t_in, or t_in / 2 before a pre-stage."""
        return self.t_in / 2 if self.pre else self.t_in


@dataclass
class Pins:
    data: str
    enable: str
    out: str
    vdd: str
    vss: str


def latch_pins(cell: CellSpec) -> Pins:
    ins = [p for p in cell.pins if p.direction == "input"]
    clk = [p.name for p in ins if p.use == "clock"]
    dat = [p.name for p in ins if p.use == "signal"]
    out = [p.name for p in cell.pins if p.direction == "output"]
    pwr = [p.name for p in cell.pins if p.use == "power"]
    gnd = [p.name for p in cell.pins if p.use == "ground"]
    if cell.kind != "latch" or len(clk) != 1 or len(dat) != 1 or len(out) != 1 or not pwr or not gnd:
        raise ItselError(f"characterize: {cell.name} is not a latch with one data, one enable "
                         f"and one output pin")
    return Pins(dat[0], clk[0], out[0], pwr[0], gnd[0])


# ---------------------------------------------------------------------------
# waveforms
# ---------------------------------------------------------------------------
@dataclass
class Wave:
    t: np.ndarray
    v: dict[str, np.ndarray]

    def __getitem__(self, k: str) -> np.ndarray:
        return self.v[k]


def read_wave(path: Path) -> Wave:
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2:
        raise ItselError(f"{path}: no waveform data")
    t = data[:, 0]
    # ngspice may repeat a time point at breakpoints: keep the last
    keep = np.r_[np.diff(t) > 0, True]
    return Wave(t[keep], {n.lower(): data[keep, k] for k, n in enumerate(names) if k > 0})


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, t_from: float = 0.0,
             t_to: float = math.inf) -> float | None:
    """First crossing of ``level`` in the given direction at or after t_from."""
    m = (t >= t_from) & (t <= t_to)
    idx = np.nonzero(m)[0]
    if len(idx) < 2:
        return None
    tt, vv = t[idx], v[idx]
    a, b = vv[:-1], vv[1:]
    hit = np.nonzero((a < level) & (b >= level))[0] if rising else np.nonzero((a > level) & (b <= level))[0]
    if len(hit) == 0:
        return None
    k = hit[0]
    return float(tt[k] + (level - a[k]) * (tt[k + 1] - tt[k]) / (b[k] - a[k]))


def edge(t, v, vdd: float, rising: bool, t_from: float, t_to: float = math.inf) -> tuple[float, float]:
    """(t50, 20-80 time) of the first edge after t_from; raises if absent."""
    t50 = crossing(t, v, 0.5 * vdd, rising, t_from, t_to)
    if t50 is None:
        raise ItselError(f"no {'rising' if rising else 'falling'} edge after {t_from * 1e9:.3f} ns")
    lo, hi = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    # search the thresholds around the 50 % point of this edge
    t_a = _last_crossing_before(t, v, lo, rising, t50)
    t_b = crossing(t, v, hi, rising, t50, t_to)
    if t_a is None or t_b is None:
        raise ItselError(f"edge at {t50 * 1e9:.3f} ns does not span 20-80 %")
    return t50, t_b - t_a


def _last_crossing_before(t, v, level, rising, t_end):
    m = t <= t_end
    idx = np.nonzero(m)[0]
    tt = np.r_[t[idx], t_end]
    vv = np.r_[v[idx], np.interp(t_end, t, v)]
    a, b = vv[:-1], vv[1:]
    hit = np.nonzero((a < level) & (b >= level))[0] if rising else np.nonzero((a > level) & (b <= level))[0]
    if len(hit) == 0:
        return None
    k = hit[-1]
    return float(tt[k] + (level - a[k]) * (tt[k + 1] - tt[k]) / (b[k] - a[k]))


def integral(t, y, t0: float, t1: float) -> float:
    m = (t > t0) & (t < t1)
    tt = np.r_[t0, t[m], t1]
    yy = np.r_[np.interp(t0, t, y), y[m], np.interp(t1, t, y)]
    return float(np.trapezoid(yy, tt))


def mean(t, y, t0, t1) -> float:
    return integral(t, y, t0, t1) / (t1 - t0)


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------
@dataclass
class Bench:
    """Everything a deck needs that does not change between runs."""
    kit: Kit
    corner: str
    vdd: float
    cell: CellSpec
    pins: Pins
    include: Path  # netlist text with the <cell>_itsel wrapper
    wrapper: str
    tscale: float  # 1 at typ; longer windows at slow corners

    def header(self, title: str, include: Path | None = None) -> str:
        return (f"* {title}\n{model_lines(self.kit, self.corner)}"
                f".include {include or self.include}\n"
                f"Vvdd vdd_cell 0 {self.vdd}\nVdrv vdd_drv 0 {self.vdd}\n")

    def dut(self, name: str, nets: dict[str, str]) -> str:
        order = self.cell.pin_names
        return f"X{name} {' '.join(nets[p] for p in order)} {self.wrapper}\n"

    def dut_nets(self, suffix: str = "") -> dict[str, str]:
        p = self.pins
        return {p.data: f"d{suffix}", p.enable: f"g{suffix}", p.out: f"q{suffix}",
                p.vdd: "vdd_cell", p.vss: "0"}


def _pwl_driver_input(events: Sequence[tuple[float, int]], v0: int, vdd: float, t_in: float) -> str:
    """Ideal source at the driver inverter's input: the complement of the wanted
    pin waveform; each event (time of the pin edge, new pin value) ramps over
    t_in centred on the event time."""
    pts = [(0.0, vdd * (1 - v0))]
    cur = v0
    for t, val in events:
        if val == cur:
            continue
        a, b = vdd * (1 - cur), vdd * (1 - val)
        t0 = max(t - t_in / 2, pts[-1][0] + 1e-13)
        pts += [(t0, a), (t0 + t_in, b)]
        cur = val
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


PRE_FANOUTS = (2.0, 1.0, 0.5)  # a pre-stage of 1/2 the calibrated inverter's width, stronger
#                                when that cannot reach the slew (fast slews at the slow corner)
PRE_MIN_W = 0.15  # um, the kit's minimum width


def driver_lines(tag: str, pin_net: str, drv: Driver, events, v0: int, vdd: float,
                 probe: bool = True, pwl: str | None = None) -> str:
    """Ideal ramp -> kit inverter (wp/wn) -> [0 V probe] -> pin; Cx on the driver side.
    ``pwl`` (the driver input's source text) replaces the one made from ``events``."""
    out = f"{pin_net}_drv" if probe else pin_net
    if pwl is not None:
        src = pwl
    elif drv.pre:  # two inversions: the source follows the pin
        src = _pwl_driver_input([(t, 1 - v) for t, v in events], 1 - v0, vdd, drv.t_src)
    else:
        src = _pwl_driver_input(events, v0, vdd, drv.t_in)
    s = ""
    if drv.pre:  # a pre-stage of total width (wp + wn) / fanout, split 0.6 : 0.4 as the kit's
        #          inverters, at least the kit's minimum width; its drive follows its load, so
        #          the pin's rise stays set by wp and its fall by wn (the calibration's model)
        wt = (drv.wp + drv.wn) / drv.pre_fo
        wpp, wnp = max(PRE_MIN_W, 0.6 * wt), max(PRE_MIN_W, 0.4 * wt)
        s += (f"V{tag}_src {tag}_src 0 {src}\n"
              f"XP{tag}_pre {tag}_in {tag}_src vdd_drv vdd_drv sg13_lv_pmos w={wpp:.4g}u l=0.13u ng=1 m=1\n"
              f"XN{tag}_pre {tag}_in {tag}_src 0 0 sg13_lv_nmos w={wnp:.4g}u l=0.13u ng=1 m=1\n")
    else:
        s += f"V{tag}_in {tag}_in 0 {src}\n"
    s += (         f"XP{tag} {out} {tag}_in vdd_drv vdd_drv sg13_lv_pmos w={drv.wp:.4g}u l=0.13u ng=1 m=1\n"
         f"XN{tag} {out} {tag}_in 0 0 sg13_lv_nmos w={drv.wn:.4g}u l=0.13u ng=1 m=1\n"
         f"C{tag}_x {out} 0 {drv.cx:.6g}\n")
    if probe:
        s += f"V{tag}_probe {out} {pin_net} 0\n"
    return s


def control(t_stop: float, vectors: Sequence[str], out: str = "wave.txt", tmax: float = TSTEP) -> str:
    return (f".option minbreak=1e-14\n.tran {tmax:.3g} {t_stop:.6e} 0 {tmax:.3g}\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            f"run\nwrdata {out} {' '.join(vectors)}\nquit\n.endc\n.end\n")


RETRY_TMAX = (1.0, 0.93, 0.81)  # max-step factors tried in turn when ngspice aborts


def _run(b: Bench, deck: str, run_dir: Path, name: str = "deck") -> Wave:
    """Run a deck; when ngspice aborts ('timestep too small' at a breakpoint,
    seen with the PSP models) or stops short, rerun with a slightly smaller
    maximum step (count-bounded: len(RETRY_TMAX) runs)."""
    m = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    if not m:
        raise ItselError("deck without a '.tran step stop 0 tmax' line")
    t_stop = float(m.group(2))
    why = ""
    for k, f in enumerate(RETRY_TMAX):
        tmax = float(m.group(3)) * f
        d = deck if f == 1.0 else deck.replace(m.group(0), f".tran {m.group(1)} {m.group(2)} 0 {tmax:.4g}")
        r = run_deck(b.kit, d, run_dir, name, allow_abort=True)
        if "aborted" not in r.stdout.lower() and (run_dir / "wave.txt").is_file():
            w = read_wave(run_dir / "wave.txt")
            if w.t[-1] >= t_stop * (1 - 1e-6):
                return w
            why = f"stopped at {w.t[-1] * 1e9:.4f} ns of {t_stop * 1e9:.4f} ns"
        else:
            why = "simulation aborted"
    raise ItselError(f"ngspice on {run_dir / name}.sp: {why} (after {len(RETRY_TMAX)} runs)")


# ---------------------------------------------------------------------------
# driver calibration
# ---------------------------------------------------------------------------
def _cx_for(slew_ns: float) -> float:
    return 100e-15 * slew_ns  # 100 fF per ns of slew (F)


def _cal_deck(b: Bench, pin: str, slew: float, sizes: Sequence[tuple[float, float]],
              pre_fo: float = 0.0) -> tuple[str, float]:
    """Copies of (driver -> cell pin), other input held by an ideal source
    (G high while calibrating D: the whole input path switches; D high while
    calibrating G: the storage switches)."""
    p = b.pins
    T = b.tscale * (0.8e-9 + 4 * slew * 1e-9)
    t_in = slew * 1e-9 / 0.6
    deck = b.header(f"driver calibration {pin} {slew} ns")
    vecs = []
    for k, (wp, wn) in enumerate(sizes):
        nets = b.dut_nets(f"_{k}")
        pin_net = nets[pin]
        other = nets[p.enable] if pin == p.data else nets[p.data]
        drv = Driver(pin, slew, wp, wn, _cx_for(slew), t_in, pre_fo=pre_fo)
        deck += driver_lines(f"c{k}", pin_net, drv, [(0.3e-9, 1), (0.3e-9 + T, 0)], 0, b.vdd, probe=False)
        deck += f"V{k}_other {other} 0 {b.vdd}\n"
        deck += b.dut(f"c{k}", nets)
        deck += f"Cl{k} {nets[p.out]} 0 {LOADS[0] * 1e-12:.6g}\n"
        vecs.append(f"v({pin_net})")
    return deck + control(0.3e-9 + 2 * T, vecs), 0.3e-9 + T


CAL_TOL = (0.02, 0.0005)  # calibrated slews within 2 % or 0.5 ps of the target (ns)


def _cal_measure(b: Bench, w: Wave, t_fall: float) -> list[tuple[float, float]]:
    out = []
    for vec in w.v:
        sr = edge(w.t, w.v[vec], b.vdd, True, 0.0)[1] * 1e9
        sf = edge(w.t, w.v[vec], b.vdd, False, t_fall - 0.2e-9)[1] * 1e9
        out.append((sr, sf))
    return out


def _loglog_solve(ws: Sequence[float], ss: Sequence[float], target: float) -> tuple[float, float]:
    """From a sweep of (width, slew): the width for ``target`` (log-log
    interpolation, extrapolation from the end segments) and the local slope."""
    lw, ls = np.log(np.asarray(ws)), np.log(np.asarray(ss))
    order = np.argsort(lw)
    lw, ls = lw[order], ls[order]
    lt = math.log(target)
    k = 0
    for k in range(len(lw) - 1):  # the segment that brackets the target (slew falls with width)
        if (ls[k] - lt) * (ls[k + 1] - lt) <= 0:
            break
    else:
        k = 0 if lt > ls[0] else len(lw) - 2
    beta = (ls[k + 1] - ls[k]) / (lw[k + 1] - lw[k])
    beta = min(max(beta, -1.5), -0.1)
    return float(math.exp(lw[k] + (lt - ls[k]) / beta)), beta


def calibrate(b: Bench, pin: str, slew: float, run_dir: Path, pre_fo: float = 0.0) -> Driver:
    """Find the driver inverter's (wp, wn) for a 20-80 % rise/fall of ``slew``
    at the pin: one sweep of five sizes, then at most CAL_ROUNDS Newton steps
    on log(slew) vs log(W) (slope from the sweep, then secant), each step at
    most x2; the best round is kept and must be within CAL_TOL."""
    scales = (0.5, 1.0, 2.0, 4.0, 8.0)
    sizes = [(s, 0.6 * s) for s in scales]
    deck, t_fall = _cal_deck(b, pin, slew, sizes, pre_fo)
    sweep = _cal_measure(b, _run(b, deck, run_dir / "r0"), t_fall)
    target = slew
    wp, bp = _loglog_solve([x[0] for x in sizes], [m[0] for m in sweep], target)
    wn, bn = _loglog_solve([x[1] for x in sizes], [m[1] for m in sweep], target)
    best = None
    last = None

    def err_of(sr, sf):
        return max(abs(sr - target), abs(sf - target))

    for r in range(1, CAL_ROUNDS + 1):
        wp = min(max(wp, 0.15), 60.0)
        wn = min(max(wn, 0.15), 60.0)
        deck, t_fall = _cal_deck(b, pin, slew, [(wp, wn)], pre_fo)
        sr, sf = _cal_measure(b, _run(b, deck, run_dir / f"r{r}"), t_fall)[0]
        e = err_of(sr, sf)
        if best is None or e < best[0]:
            best = (e, Driver(pin, slew, float(wp), float(wn), _cx_for(slew), slew * 1e-9 / 0.6,
                              float(sr), float(sf), pre_fo=pre_fo))
        if e <= 0.25 * max(CAL_TOL[0] * target, CAL_TOL[1]):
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
    if best[0] > max(CAL_TOL[0] * target, CAL_TOL[1]):
        raise ItselError(f"driver calibration for {pin} at {slew} ns missed: rise {best[1].rise:.4f}, "
                         f"fall {best[1].fall:.4f} ns after {CAL_ROUNDS} rounds (tolerance "
                         f"{CAL_TOL[0]:.0%} or {CAL_TOL[1] * 1e3:g} ps)")
    return best[1]


def calibrate_gate_driven(b: Bench, pin: str, slew: float, run_dir: Path) -> Driver:
    """A driver with a pre-stage (a gate-driven input): fanout PRE_FANOUTS[0]
    first, a stronger pre-stage when the slew cannot be reached (count-bounded:
    len(PRE_FANOUTS) calibrations at most)."""
    err = None
    for fo in PRE_FANOUTS:
        try:
            return calibrate(b, pin, slew, run_dir / f"fo{fo:g}", pre_fo=fo)
        except ItselError as e:
            err = e
    raise ItselError(f"gate-driven {err}")


# ---------------------------------------------------------------------------
# the arc bench: delays, transitions, internal power, pin charge
# ---------------------------------------------------------------------------
# (pin, new value) in order; the cell starts transparent (G=1) with D=0, Q=0.
ARC_SEQUENCE = (
    ("G", 0, "g_fall_passive_0"),   # G falls, D=0, Q=0 held
    ("D", 1, "d_rise_passive"),     # D rises with G low
    ("G", 1, "gq_rise"),            # G rises -> Q rises
    ("D", 0, "dq_fall"),            # transparent: D falls -> Q falls
    ("D", 1, "dq_rise"),            # transparent: D rises -> Q rises
    ("G", 0, "g_fall_passive_1"),   # G falls, D=1, Q=1 held
    ("D", 0, "d_fall_passive"),     # D falls with G low
    ("G", 1, "gq_fall"),            # G rises -> Q falls
    ("G", 0, "g_fall_passive_0b"),  # G falls, D=0, Q=0
    ("G", 1, "g_rise_passive_0"),   # G rises, D=0: Q stays 0
    ("D", 1, "dq_rise_b"),          # Q rises (transparent)
    ("G", 0, "g_fall_passive_1b"),  # G falls, D=1, Q=1
    ("G", 1, "g_rise_passive_1"),   # G rises, D=1: Q stays 1
)


@dataclass
class EventResult:
    label: str
    pin: str
    rising: bool
    t_in50: float
    in_slew: float  # ns
    delay: float | None = None  # ns
    out_slew: float | None = None  # ns
    energy: float = 0.0  # pJ, quiescent share removed, load not yet removed
    q_rises: bool | None = None
    pin_charge: float = 0.0  # C, through the pin probe


def arc_period(b: Bench, slew: float, load: float) -> float:
    return b.tscale * (1.2e-9 + 3 * slew * 1e-9 + 6e3 * load * 1e-12)


def arc_deck(b: Bench, dd: Driver, gd: Driver, load: float) -> tuple[str, list[tuple[str, str, int, float]], float]:
    p = b.pins
    P = arc_period(b, max(dd.slew, gd.slew), load)
    t0 = 0.4e-9
    events = []
    for k, (pin, val, label) in enumerate(ARC_SEQUENCE):
        events.append((label, p.enable if pin == "G" else p.data, val, t0 + k * P))
    nets = b.dut_nets()
    d_ev = [(t, v) for (_, pin, v, t) in events if pin == p.data]
    g_ev = [(t, v) for (_, pin, v, t) in events if pin == p.enable]
    deck = b.header(f"arc bench slew D {dd.slew} G {gd.slew} ns, load {load} pF")
    deck += driver_lines("dd", nets[p.data], dd, d_ev, 0, b.vdd)
    deck += driver_lines("gd", nets[p.enable], gd, g_ev, 1, b.vdd)
    deck += b.dut("dut", nets)
    deck += f"Cload {nets[p.out]} 0 {load * 1e-12:.6g}\n"
    t_end = t0 + len(events) * P
    vec = [f"v({nets[p.data]})", f"v({nets[p.enable]})", f"v({nets[p.out]})", "i(vvdd)",
           "i(vdd_probe)", "i(vgd_probe)"]
    return deck + control(t_end, vec), events, P


def analyse_arcs(b: Bench, w: Wave, events, P: float) -> dict[str, EventResult]:
    p = b.pins
    vd, vg, vq = w["v(d)"], w["v(g)"], w["v(q)"]
    ivdd = -w["i(vvdd)"]
    res: dict[str, EventResult] = {}
    q_prev = vq[0] > 0.5 * b.vdd
    for label, pin, val, t_nom in events:
        v_in = vd if pin == p.data else vg
        probe = w["i(vdd_probe)"] if pin == p.data else w["i(vgd_probe)"]
        t_a = t_nom - 0.15 * P
        t_b = t_nom + 0.85 * P
        t50, sl = edge(w.t, v_in, b.vdd, bool(val), t_a, t_b)
        r = EventResult(label, pin, bool(val), t50, sl * 1e9)
        q_end = np.interp(t_b - 0.05 * P, w.t, vq) > 0.5 * b.vdd
        if q_end != q_prev:
            q50, qs = edge(w.t, vq, b.vdd, bool(q_end), t50 - 0.05 * P, t_b)
            r.delay = (q50 - t50) * 1e9
            r.out_slew = qs * 1e9
            r.q_rises = bool(q_end)
        q_prev = q_end
        i_q = mean(w.t, ivdd, t_b - 0.12 * P, t_b - 0.02 * P)
        r.energy = b.vdd * (integral(w.t, ivdd, t_a, t_b) - i_q * (t_b - t_a)) * 1e12
        r.pin_charge = integral(w.t, probe, t_a, t_b)
        res[label] = r
    return res


# ---------------------------------------------------------------------------
# leakage
# ---------------------------------------------------------------------------
LEAK_STATES = (  # (G, D) applied in order -> when string
    ((1, 0), "!D&G&!Q"),
    ((0, 0), "!D&!G&!Q"),
    ((0, 1), "D&!G&!Q"),
    ((1, 1), "D&G&Q"),
    ((0, 1), "D&!G&Q"),
    ((0, 0), "!D&!G&Q"),
)


def leakage_deck(b: Bench, dd: Driver, gd: Driver) -> tuple[str, float]:
    p = b.pins
    P = 3e-9 * b.tscale
    d_ev, g_ev = [], []
    for k, ((g, d), _) in enumerate(LEAK_STATES):
        t = 0.2e-9 + k * P
        g_ev.append((t + (0.2e-9 if g == 0 else 0.0), g))
        d_ev.append((t + (0.0 if g == 0 else 0.2e-9), d))
    nets = b.dut_nets()
    deck = b.header("leakage states")
    deck += driver_lines("dd", nets[p.data], dd, d_ev, 0, b.vdd)
    deck += driver_lines("gd", nets[p.enable], gd, g_ev, 1, b.vdd)
    deck += b.dut("dut", nets)
    deck += f"Cload {nets[p.out]} 0 {LOADS[0] * 1e-12:.6g}\n"
    return deck + control(0.2e-9 + len(LEAK_STATES) * P, ["v(q)", "i(vvdd)"]), P


def analyse_leakage(b: Bench, w: Wave, P: float) -> list[lib.LeakageState]:
    out = []
    for k, (_, when) in enumerate(LEAK_STATES):
        t1 = 0.2e-9 + (k + 1) * P
        q = np.interp(t1 - 0.1e-9, w.t, w["v(q)"]) > 0.5 * b.vdd
        if q != ("&Q" in when or when.startswith("Q")):
            raise ItselError(f"leakage bench: Q={int(q)} in state {when}")
        i = mean(w.t, -w["i(vvdd)"], t1 - 0.6e-9, t1 - 0.1e-9)
        out.append(lib.LeakageState(when, b.vdd * i * 1e12))
    return out


# ---------------------------------------------------------------------------
# setup / hold
# ---------------------------------------------------------------------------
@dataclass
class ConsPoint:
    kind: str  # setup | hold
    d_rise: bool
    d_slew: float
    g_slew: float
    value: float = math.nan  # ns
    bracket: tuple[float, float] = (math.nan, math.nan)  # measured (fail, pass) offsets, ns
    steps: int = 0


def cons_window(b: Bench, d_slew: float, g_slew: float) -> float:
    return b.tscale * (0.5e-9 + 1.5e-9 * max(d_slew, g_slew))


def cons_deck(b: Bench, dd: Driver, gd: Driver, kind: str, d_rise: bool, offset: float,
              load: float) -> tuple[str, float, float]:
    """G high, D at the old value; G falls at tG; D switches at tG - offset
    (setup) or tG + offset (hold)."""
    p = b.pins
    t_first = 0.15e-9 * b.tscale + 0.6 * max(dd.t_in, gd.t_in)  # DC start, then the first ramp
    lead = offset if kind == "setup" else -offset  # how long D switches before G falls
    tD, tG = (t_first, t_first + lead) if lead >= 0 else (t_first - lead, t_first)
    t_end = max(tG, tD) + b.tscale * 0.7e-9 + 2 * dd.slew * 1e-9
    old = 0 if d_rise else 1
    nets = b.dut_nets()
    deck = b.header(f"{kind} D {'rise' if d_rise else 'fall'} offset {offset * 1e9:.4f} ns")
    deck += driver_lines("dd", nets[p.data], dd, [(tD, 1 - old)], old, b.vdd, probe=False)
    deck += driver_lines("gd", nets[p.enable], gd, [(tG, 0)], 1, b.vdd, probe=False)
    deck += b.dut("dut", nets)
    deck += f"Cload {nets[p.out]} 0 {load * 1e-12:.6g}\n"
    return deck + control(t_end, ["v(d)", "v(g)", "v(q)"], tmax=TSTEP_CONS), tG, t_end


def cons_trial(b: Bench, dd: Driver, gd: Driver, kind: str, d_rise: bool, offset: float,
               load: float, d_ref: float, run_dir: Path) -> tuple[bool, float]:
    """(pass, measured offset in ns) for one offset (s)."""
    deck, tG, t_end = cons_deck(b, dd, gd, kind, d_rise, offset, load)
    w = _run(b, deck, run_dir)
    tg50, _ = edge(w.t, w["v(g)"], b.vdd, False, 0.0)
    td50, _ = edge(w.t, w["v(d)"], b.vdd, d_rise, 0.0)
    vq = w["v(q)"]
    new_q = d_rise  # Q follows D (positive unate)
    q_end = vq[-1]
    if kind == "setup":
        meas = (tg50 - td50) * 1e9
        settled = q_end > 0.9 * b.vdd if new_q else q_end < 0.1 * b.vdd
        tq = crossing(w.t, vq, 0.5 * b.vdd, new_q, td50)
        ok = settled and tq is not None and (tq - td50) * 1e9 <= (1 + PUSHOUT) * d_ref
    else:
        meas = (td50 - tg50) * 1e9
        held = 0.0 if d_rise else b.vdd
        m = w.t >= min(tg50, td50) - 0.05e-9
        dev = float(np.max(np.abs(vq[m] - held)))
        ok = dev <= GLITCH * b.vdd
    return ok, meas


def bisect_constraint(b: Bench, dd: Driver, gd: Driver, pt: ConsPoint, load: float, d_ref: float,
                      steps: int, run_dir: Path) -> ConsPoint:
    """Offsets where the check passes are large: find the smallest passing one.
    ``steps`` trials in the window; if a bound never changed, the window grows
    (twice at most) and the search runs again (each run counted)."""
    R = cons_window(b, pt.d_slew, pt.g_slew)
    # setup is expected positive, hold negative (D is buffered before the pass
    # gates): start in [-R/4, R] resp. [-R, R/4]; the window grows if wrong
    lo, hi = (-0.25 * R, R) if pt.kind == "setup" else (-R, 0.25 * R)
    n = 0
    for grow in range(3):
        lo_m = hi_m = None
        a, c = lo, hi
        for _ in range(steps):
            mid = 0.5 * (a + c)
            ok, meas = cons_trial(b, dd, gd, pt.kind, pt.d_rise, mid, load, d_ref, run_dir / f"t{n:02d}")
            n += 1
            if ok:
                c, hi_m = mid, meas
            else:
                a, lo_m = mid, meas
        if hi_m is not None and lo_m is not None:
            pt.value = 0.5 * (hi_m + lo_m)
            pt.bracket = (lo_m, hi_m)
            pt.steps = n
            return pt
        if lo_m is None:  # everything passed: look lower
            lo, hi = lo - 2 * R, lo + 0.05 * R
        else:  # nothing passed: look higher
            lo, hi = hi - 0.05 * R, hi + 2 * R
    raise ItselError(f"{pt.kind} {'rise' if pt.d_rise else 'fall'} (D {pt.d_slew} ns, G {pt.g_slew} ns): "
                     f"no pass/fail boundary found in {n} trials")


def ref_deck(b: Bench, dd: Driver, load: float) -> tuple[str, float]:
    """Transparent D->Q delay (G held high by an ideal source) for D rise and fall."""
    p = b.pins
    T = b.tscale * (1.0e-9 + 3 * dd.slew * 1e-9)
    nets = b.dut_nets()
    deck = b.header(f"transparent D->Q reference, D slew {dd.slew} ns")
    deck += driver_lines("dd", nets[p.data], dd, [(0.3e-9, 1), (0.3e-9 + T, 0)], 0, b.vdd, probe=False)
    deck += f"Vg_hold {nets[p.enable]} 0 {b.vdd}\n"
    deck += b.dut("dut", nets)
    deck += f"Cload {nets[p.out]} 0 {load * 1e-12:.6g}\n"
    return deck + control(0.3e-9 + 2 * T, ["v(d)", "v(q)"]), T


def d_to_q_reference(b: Bench, dd: Driver, load: float, run_dir: Path) -> tuple[float, float]:
    deck, T = ref_deck(b, dd, load)
    w = _run(b, deck, run_dir)
    out = []
    for rising, t_from in ((True, 0.0), (False, 0.3e-9 + 0.5 * T)):
        td, _ = edge(w.t, w["v(d)"], b.vdd, rising, t_from)
        tq, _ = edge(w.t, w["v(q)"], b.vdd, rising, td - 0.05e-9)
        out.append((tq - td) * 1e9)
    return out[0], out[1]


# ---------------------------------------------------------------------------
# minimum pulse width of the enable (G high)
# ---------------------------------------------------------------------------
# Criterion (written down): a G high pulse of width W (t50 of the G rise to
# t50 of the G fall, at the pin) PASSES when, with D already at the new value
# (switched while G was low, long before the pulse), all four storage nodes
# X0..X3 and Q end within MPW_LEVEL x VDD of the new value's rails at
# MPW_SETTLE (x tscale) + 1.5 driver ramps after the pulse.  The write is tried
# both ways in one deck (two copies of the cell, each with its own calibrated G
# and D drivers): new value 1 and new value 0; a trial passes when both do.
# The figure is the mid-point of the widths measured at the pin of the binding
# copy at the last failing and the last passing trial (a failing pulse that
# does not reach 50 % has no width: then the passing width itself, the safe
# side).  Before the pulse every node must still hold the old value.
MPW_STEPS = 7  # bisection steps per G slew
MPW_SETTLE = 1.0e-9  # s (x tscale) after the pulse before the storage nodes are read
MPW_LEVEL = 0.10  # storage nodes and Q within 10 % of VDD of the new value's rail


@dataclass
class MpwPoint:
    g_slew: float
    value: float = math.nan  # ns
    bracket: tuple[float, float] = (math.nan, math.nan)  # measured (fail, pass) widths of the binding copy, ns
    binding: str = ""  # which write bound the figure: "write 1" | "write 0"
    steps: int = 0
    driver: Driver | None = None  # the gate-driven G driver used


def mpw_window(b: Bench, g_slew: float) -> float:
    """Bisection window for the (driver-input) pulse width, s."""
    return b.tscale * (0.4e-9 + 2.0 * g_slew * 1e-9)


def _pwl_pulse_input(t_fall0: float, t_rise: float, width: float, vdd: float, t_in: float,
                     follow: bool = False) -> str:
    """Driver-input source (the complement of the pin) for: pin high at DC, a
    falling pin edge at t_fall0, then a high pulse whose rising edge is centred
    on t_rise and whose falling edge starts ``width`` after the rising one.  A
    pulse narrower than the ramp turns back at the same slope (a triangle that
    does not reach the rail), so any width can be asked for.  ``follow``: the
    source follows the pin (a driver with a pre-stage: two inversions)."""
    pts = [(0.0, 0.0), (t_fall0 - t_in / 2, 0.0), (t_fall0 + t_in / 2, vdd)]
    ps = t_rise - t_in / 2
    if width > 0:
        if width > t_in + 1e-13:
            pts += [(ps, vdd), (ps + t_in, 0.0), (ps + width, 0.0), (ps + width + t_in, vdd)]
        else:
            pts += [(ps, vdd), (ps + width, vdd * (1 - width / t_in)), (ps + 2 * width, vdd)]
    if follow:
        pts = [(t, vdd - v) for t, v in pts]
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def mpw_include(b: Bench, run_dir: Path, netlist: Path) -> Path:
    """The netlist with the storage nodes exposed as wrapper ports."""
    inc = Path(run_dir) / f"{b.cell.name}_itsel_storage.spice"
    inc.write_text(prepare_netlist(netlist, b.cell, expose=DICE_NODES))
    return inc.resolve()


def mpw_deck(b: Bench, inc: Path, dd: Driver, gd: Driver, width: float) -> tuple[str, dict[str, float]]:
    """Two copies (suffix _1: writes 1, _0: writes 0); G high at DC with D at
    the old value, G falls, D switches, then the G pulse."""
    ts = b.tscale
    t_g0 = 0.15e-9 * ts + 0.6 * max(dd.t_in, gd.t_in)
    t_d = t_g0 + 0.2e-9 * ts + 1.5 * max(dd.slew, gd.slew) * 1e-9
    t_r = t_d + 0.3e-9 * ts + 1.5 * max(dd.slew, gd.slew) * 1e-9
    t_f = t_r + max(width, 0.0)
    t_end = t_f + MPW_SETTLE * ts + 1.5 * gd.t_in
    deck = b.header(f"min pulse width G high, G slew {gd.slew} ns, width {width * 1e9:.4f} ns", include=inc)
    ports = wrapper_ports(b.cell, DICE_NODES)
    vecs = []
    for new in (1, 0):
        sfx = f"_{new}"
        nets = b.dut_nets(sfx) | {x: f"{x.lower()}{sfx}" for x in DICE_NODES}
        deck += driver_lines(f"dd{new}", nets[b.pins.data], dd, [(t_d, new)], 1 - new, b.vdd, probe=False)
        deck += driver_lines(f"gd{new}", nets[b.pins.enable], gd, [], 1, b.vdd, probe=False,
                             pwl=_pwl_pulse_input(t_g0, t_r, width, b.vdd, gd.t_src, follow=gd.pre))
        deck += f"Xdut{new} {' '.join(nets[p] for p in ports)} {b.wrapper}\n"
        deck += f"Cload{new} {nets[b.pins.out]} 0 {CONSTRAINT_LOAD * 1e-12:.6g}\n"
        vecs += ([f"v({nets[b.pins.enable]})", f"v({nets[b.pins.out]})"]
                 + [f"v({x.lower()}{sfx})" for x in DICE_NODES])
    times = {"g0": t_g0, "d": t_d, "rise": t_r, "end": t_end}
    return deck + control(t_end, vecs, tmax=TSTEP_CONS), times


@dataclass
class MpwCopy:
    new: int
    ok: bool
    width: float | None  # ns at the pin (None: the pulse did not reach 50 %)
    levels: dict[str, float]  # node -> V at the end


def mpw_trial(b: Bench, inc: Path, dd: Driver, gd: Driver, width: float, run_dir: Path) -> list[MpwCopy]:
    deck, tm = mpw_deck(b, inc, dd, gd, width)
    w = _run(b, deck, run_dir)
    vdd = b.vdd
    out = []
    for new in (1, 0):
        sfx = f"_{new}"
        vg = w[f"v(g{sfx})"]
        t_from = tm["rise"] - 0.5 * gd.t_in - 0.2e-9 * b.tscale
        r50 = crossing(w.t, vg, 0.5 * vdd, True, t_from)
        f50 = crossing(w.t, vg, 0.5 * vdd, False, r50) if r50 is not None else None
        width_ns = (f50 - r50) * 1e9 if r50 is not None and f50 is not None else None
        # the old value must be held before the pulse (else the bench is wrong)
        t_pre = tm["rise"] - 0.5 * gd.t_in
        nodes = {x: f"v({x.lower()}{sfx})" for x in DICE_NODES} | {b.pins.out: f"v(q{sfx})"}
        want_new = {x: DICE_POLARITY[x] == new for x in DICE_NODES} | {b.pins.out: bool(new)}
        for x, vec in nodes.items():
            pre = np.interp(t_pre, w.t, w[vec]) > 0.5 * vdd
            if pre == want_new[x]:
                raise ItselError(f"min pulse width bench ({run_dir}): {x} already at the new value "
                                 f"before the G pulse (write {new})")
        levels = {x: float(w[vec][-1]) for x, vec in nodes.items()}
        ok = all((levels[x] >= (1 - MPW_LEVEL) * vdd) if want_new[x] else (levels[x] <= MPW_LEVEL * vdd)
                 for x in nodes)
        out.append(MpwCopy(new, ok, width_ns, levels))
    return out


def bisect_mpw(b: Bench, inc: Path, dd: Driver, gd: Driver, steps: int, run_dir: Path) -> MpwPoint:
    """Narrowest passing pulse by bisection on the driver-input width over
    [0, mpw_window]; ``steps`` trials; if nothing passed the window moves up
    (twice at most, each run counted)."""
    pt = MpwPoint(gd.slew, driver=gd)
    R = mpw_window(b, gd.slew)
    lo, hi = 0.0, R
    n = 0
    a = lo
    for _ in range(3):
        last_pass = last_fail = None
        a, c = lo, hi
        for _ in range(steps):
            mid = 0.5 * (a + c)
            res = mpw_trial(b, inc, dd, gd, mid, run_dir / f"t{n:02d}")
            n += 1
            if all(r.ok for r in res):
                c, last_pass = mid, res
            else:
                a, last_fail = mid, res
        if last_pass is not None and last_fail is not None:
            best = None
            for rp, rf in zip(last_pass, last_fail):
                if rf.ok:
                    continue
                if rp.width is None:
                    raise ItselError(f"min pulse width ({gd.slew} ns): a passing pulse without a 50 % width")
                v = rp.width if rf.width is None else 0.5 * (rp.width + rf.width)
                if best is None or v > best[0]:
                    best = (v, (rf.width if rf.width is not None else math.nan, rp.width), f"write {rp.new}")
            assert best is not None
            pt.value, pt.bracket, pt.binding = best
            pt.steps = n
            return pt
        if last_pass is not None:  # even the narrowest pulse tried wrote the cell
            raise ItselError(f"min pulse width (G slew {gd.slew} ns): a {c * 1e9:.4f} ns pulse already "
                             f"writes the cell: no boundary")
        lo, hi = hi, hi + 2 * R
    raise ItselError(f"min pulse width (G slew {gd.slew} ns): no pulse up to {hi * 1e9:.3f} ns writes "
                     f"the cell ({n} trials)")


# ---------------------------------------------------------------------------
# top level
# ---------------------------------------------------------------------------
def make_bench(kit: Kit, netlist: Path, cell: CellSpec, corner: str, run_dir: Path) -> Bench:
    _, vdd, temp = corner_info(corner)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    inc = run_dir / f"{cell.name}_itsel.spice"
    inc.write_text(prepare_netlist(netlist, cell))  # wrapper connected by name
    wname = wrapper_name(cell)
    tscale = 1.0 if vdd >= 1.15 and temp <= 85 else 1.8
    return Bench(kit, corner, vdd, cell, latch_pins(cell), inc.resolve(), wname, tscale)


def _pmap(jobs: int, fn: Callable, items: list) -> list:
    if jobs <= 1 or len(items) <= 1:
        return [fn(x) for x in items]
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(fn, items))


@dataclass
class CharLog:
    runtime_s: float = 0.0
    n_decks: int = 0
    drivers: list[Driver] = field(default_factory=list)
    cons: list[ConsPoint] = field(default_factory=list)
    mpw: list["MpwPoint"] = field(default_factory=list)
    mpw_steps: int = MPW_STEPS


def calibrate_all(b: Bench, slews: Sequence[float], run_dir: Path, jobs: int) -> dict[tuple[str, float], Driver]:
    p = b.pins
    items = [(pin, s) for s in slews for pin in (p.data, p.enable)]
    drivers = _pmap(jobs, lambda it: calibrate(b, it[0], it[1], run_dir / "cal" / f"{it[0]}_{it[1]:g}"), items)
    return {(d.pin, d.slew): d for d in drivers}


def run_arc_point(b: Bench, dd: Driver, gd: Driver, load: float, run_dir: Path) -> dict[str, EventResult]:
    deck, events, P = arc_deck(b, dd, gd, load)
    w = _run(b, deck, run_dir)
    res = analyse_arcs(b, w, events, P)
    # the sequence's own expectations (a cell that does not latch fails here)
    exp = {"gq_rise": True, "dq_fall": False, "dq_rise": True, "gq_fall": False}
    for label, rises in exp.items():
        if res[label].q_rises is not rises:
            raise ItselError(f"arc bench ({run_dir}): Q did not {'rise' if rises else 'fall'} at {label}")
    for label, r in res.items():
        if "passive" in label and r.q_rises is not None:
            raise ItselError(f"arc bench ({run_dir}): Q switched at {label} (the latch does not hold)")
    return res


def characterize(kit: Kit, netlist: Path, cell: CellSpec, corner: str, run_dir: Path, jobs: int = 4,
                 slews: Sequence[float] = SLEWS, loads: Sequence[float] = LOADS,
                 c_slews: Sequence[float] | None = None, bisect_steps: int = BISECT_STEPS,
                 area: float | None = None, mpw_steps: int = MPW_STEPS) -> lib.Cell:
    """Characterize one latch cell at one corner; returns the Liberty cell.
    The run log (timing, drivers, constraint brackets) is ``cell.char_log``
    and written to run_dir/char_log.json."""
    t_start = time.monotonic()
    netlist = Path(netlist)
    require_parasitics(netlist)
    slews = tuple(slews)
    loads = tuple(loads)
    c_slews = tuple(c_slews or slews)
    run_dir = Path(run_dir)
    b = make_bench(kit, netlist, cell, corner, run_dir)
    p = b.pins
    if area is None:
        area = _area_from_build(netlist, cell.name)
    # 1. drivers (the gate-driven G drivers of the pulse-width trials are
    #    calibrated in step 4, each by its own task)
    drv = calibrate_all(b, sorted(set(slews) | set(c_slews)), run_dir, jobs)
    # 2. arc benches (+ leakage, + transparent D->Q references for setup)
    arc_items = [(i, j) for i in range(len(slews)) for j in range(len(loads))]

    def arc_task(it):
        i, j = it
        s, c = slews[i], loads[j]
        return run_arc_point(b, drv[(p.data, s)], drv[(p.enable, s)], c, run_dir / "arc" / f"s{i}_l{j}")

    def leak_task(_):
        mid = slews[len(slews) // 2]
        deck, P = leakage_deck(b, drv[(p.data, mid)], drv[(p.enable, mid)])
        return analyse_leakage(b, _run(b, deck, run_dir / "leak"), P)

    def ref_task(s):
        return d_to_q_reference(b, drv[(p.data, s)], CONSTRAINT_LOAD, run_dir / "ref" / f"d_{s:g}")

    tasks = [("arc", it) for it in arc_items] + [("leak", None)] + [("ref", s) for s in c_slews]

    def dispatch(t):
        kind, it = t
        return {"arc": arc_task, "leak": leak_task, "ref": ref_task}[kind](it)

    outs = _pmap(jobs, dispatch, tasks)
    arcs = {it: o for (k, it), o in zip(tasks, outs) if k == "arc"}
    leak = next(o for (k, _), o in zip(tasks, outs) if k == "leak")
    refs = {it: o for (k, it), o in zip(tasks, outs) if k == "ref"}
    # 3. constraints
    pts = [ConsPoint(kind, d_rise, sd, sg) for kind in ("setup", "hold") for d_rise in (True, False)
           for sd in c_slews for sg in c_slews]

    def cons_task(k_pt):
        k, pt = k_pt
        d_ref = refs[pt.d_slew][0 if pt.d_rise else 1]
        return bisect_constraint(b, drv[(p.data, pt.d_slew)], drv[(p.enable, pt.g_slew)], pt,
                                 CONSTRAINT_LOAD, d_ref, bisect_steps, run_dir / "cons" / f"c{k:02d}")

    # 4. minimum G high pulse width: per constraint slew, a gate-driven G
    #    driver (a pre-stage before the calibrated inverter, so the pulse has a
    #    real gate's tails) and one bisection; run in the same pool as the
    #    setup/hold bisections, these longer chains first
    inc_x = mpw_include(b, run_dir, netlist)
    mid_d = c_slews[len(c_slews) // 2]

    def mpw_task(k_s):
        k, s = k_s
        gd = calibrate_gate_driven(b, p.enable, s, run_dir / "cal_pre" / f"{p.enable}_{s:g}")
        return bisect_mpw(b, inc_x, drv[(p.data, mid_d)], gd, mpw_steps, run_dir / "mpw" / f"m{k:02d}")

    work = [("mpw", x) for x in enumerate(c_slews)] + [("cons", x) for x in enumerate(pts)]
    done = _pmap(jobs, lambda t: cons_task(t[1]) if t[0] == "cons" else mpw_task(t[1]), work)
    pts = [o for (k, _), o in zip(work, done) if k == "cons"]
    mpw = [o for (k, _), o in zip(work, done) if k == "mpw"]
    cellv = assemble_cell(cell, b, slews, loads, c_slews, arcs, leak, pts, drv, area, mpw)
    log = CharLog(time.monotonic() - t_start, sum(1 for _ in run_dir.rglob("*.out.log")),
                  list(drv.values()) + [m.driver for m in mpw if m.driver is not None], pts,
                  mpw, mpw_steps)
    _write_log(run_dir / "char_log.json", log, corner)
    cellv.char_log = log  # type: ignore[attr-defined]
    return cellv


def _area_from_build(netlist: Path, cell: str) -> float:
    """Area of the prBoundary (189/4) of build/CELL/CELL.gds next to pex/."""
    for gds in (netlist.parent.parent / f"{cell}.gds", netlist.parent / f"{cell}.gds"):
        if gds.is_file():
            import klayout.db as kdb

            ly = kdb.Layout()
            ly.read(str(gds))
            top = ly.cell(cell)
            li = ly.find_layer(189, 4)
            if top is None or li is None:
                break
            box = top.dbbox_per_layer(li)
            return round(box.width() * box.height(), 4)
    raise ItselError(f"characterize: no area given and no {cell}.gds with a prBoundary beside {netlist}")


def _tab(template: str, i1, i2, vals) -> lib.Table:
    return lib.Table(template, [float(x) for x in i1], [float(x) for x in i2] if i2 is not None else None,
                     [[float(v) for v in r] for r in vals])


def assemble_cell(cell: CellSpec, b: Bench, slews, loads, c_slews, arcs, leak, pts, drv, area,
                  mpw: Sequence["MpwPoint"] = ()) -> lib.Cell:
    p = b.pins
    n1, n2, nc = len(slews), len(loads), len(c_slews)
    dly = f"delay_{n1}x{n2}"
    pwr = f"power_{n1}x{n2}"
    psv = f"passive_{n1}"
    con = f"constraint_{nc}x{nc}"
    V2 = b.vdd ** 2

    def grid(label, attr):
        return [[getattr(arcs[(i, j)][label], attr) for j in range(n2)] for i in range(n1)]

    def energy(label, load_sub: bool):
        return [[arcs[(i, j)][label].energy - (loads[j] * V2 if load_sub else 0.0) for j in range(n2)]
                for i in range(n1)]

    def passive(labels):
        return [[float(np.mean([arcs[(i, n2 // 2)][lb].energy for lb in labels]))] for i in range(n1)]

    g_arc = lib.Timing(p.enable, "rising_edge", "non_unate", {
        "cell_rise": _tab(dly, slews, loads, grid("gq_rise", "delay")),
        "rise_transition": _tab(dly, slews, loads, grid("gq_rise", "out_slew")),
        "cell_fall": _tab(dly, slews, loads, grid("gq_fall", "delay")),
        "fall_transition": _tab(dly, slews, loads, grid("gq_fall", "out_slew")),
    })
    d_arc = lib.Timing(p.data, "combinational", "positive_unate", {
        "cell_rise": _tab(dly, slews, loads, grid("dq_rise", "delay")),
        "rise_transition": _tab(dly, slews, loads, grid("dq_rise", "out_slew")),
        "cell_fall": _tab(dly, slews, loads, grid("dq_fall", "delay")),
        "fall_transition": _tab(dly, slews, loads, grid("dq_fall", "out_slew")),
    })
    q_pwr = [
        lib.InternalPower(p.enable, None, _tab(pwr, slews, loads, energy("gq_rise", True)),
                          _tab(pwr, slews, loads, energy("gq_fall", False))),
        lib.InternalPower(p.data, None, _tab(pwr, slews, loads, energy("dq_rise", True)),
                          _tab(pwr, slews, loads, energy("dq_fall", False))),
    ]
    cons_tabs: dict[tuple[str, bool], list[list[float]]] = {}
    for pt in pts:
        t = cons_tabs.setdefault((pt.kind, pt.d_rise), [[math.nan] * nc for _ in range(nc)])
        t[c_slews.index(pt.d_slew)][c_slews.index(pt.g_slew)] = pt.value
    setup = lib.Timing(p.enable, "setup_falling", None, {
        "rise_constraint": _tab(con, c_slews, c_slews, cons_tabs[("setup", True)]),
        "fall_constraint": _tab(con, c_slews, c_slews, cons_tabs[("setup", False)])})
    hold = lib.Timing(p.enable, "hold_falling", None, {
        "rise_constraint": _tab(con, c_slews, c_slews, cons_tabs[("hold", True)]),
        "fall_constraint": _tab(con, c_slews, c_slews, cons_tabs[("hold", False)])})
    # pin capacitance from the charge through the pin probe, middle slew and load
    mid = arcs[(n1 // 2, n2 // 2)]

    def cap(pin, rising):
        qs = [abs(r.pin_charge) for r in mid.values() if r.pin == pin and r.rising == rising]
        return float(np.mean(qs)) / b.vdd * 1e12  # pF

    caps = {pin: (cap(pin, True), cap(pin, False)) for pin in (p.data, p.enable)}
    d_pin = lib.Pin(p.data, "input", 0.5 * sum(caps[p.data]), caps[p.data][0], caps[p.data][1],
                    max_transition=max(max(slews), max(c_slews)), timings=[setup, hold],
                    internal_power=[lib.InternalPower(None, f"!{p.enable}",
                                                      _tab(psv, slews, None, passive(["d_rise_passive"])),
                                                      _tab(psv, slews, None, passive(["d_fall_passive"])))])
    # minimum high pulse width of the enable (kit form: timing on the pin
    # itself, related_pin = the pin, 1-D rise_constraint over its slew)
    g_timings = []
    if mpw:
        by_slew = {m.g_slew: m.value for m in mpw}
        g_timings.append(lib.Timing(p.enable, "min_pulse_width", None, {
            "rise_constraint": _tab(f"mpw_constraint_{nc}", c_slews, None, [[by_slew[s]] for s in c_slews])}))
    g_pin = lib.Pin(p.enable, "input", 0.5 * sum(caps[p.enable]), caps[p.enable][0], caps[p.enable][1],
                    clock=True, max_transition=max(max(slews), max(c_slews)), timings=g_timings,
                    internal_power=[
                        lib.InternalPower(None, f"!{p.data}&!{p.out}",
                                          _tab(psv, slews, None, passive(["g_rise_passive_0"])),
                                          _tab(psv, slews, None, passive(["g_fall_passive_0", "g_fall_passive_0b"]))),
                        lib.InternalPower(None, f"{p.data}&{p.out}",
                                          _tab(psv, slews, None, passive(["g_rise_passive_1"])),
                                          _tab(psv, slews, None, passive(["g_fall_passive_1", "g_fall_passive_1b"]))),
                    ])
    q_pin = lib.Pin(p.out, "output", function="IQ", max_capacitance=max(loads), min_capacitance=min(loads),
                    timings=[d_arc, g_arc], internal_power=q_pwr)
    total = float(np.mean([s.value for s in leak]))
    return lib.Cell(cell.name, area, total, leak, [d_pin, g_pin, q_pin],
                    lib.Latch("IQ", "IQN", p.enable, p.data), footprint=cell.name.rsplit("_", 1)[0])


def make_library(cells: Sequence[lib.Cell], corner: str) -> lib.Library:
    """A Liberty library of characterized cells at one corner (templates from
    the cells' tables)."""
    _, vdd, temp = corner_info(corner)
    L = lib.Library(f"itsel_{corner}", vdd, temp, 1.0)
    seen: dict[str, lib.Template] = {}
    maxtr = 0.0
    for c in cells:
        for pin in c.pins:
            maxtr = max(maxtr, pin.max_transition or 0.0)
            tabs = [(t.timing_type, tb) for t in pin.timings for tb in t.tables.values()]
            tabs += [("power", tb) for ip in pin.internal_power for tb in (ip.rise_power, ip.fall_power) if tb]
            for ttype, tb in tabs:
                if tb.template in seen:
                    continue
                if tb.template.startswith("mpw"):
                    t = lib.Template(tb.template, "lu_table_template", ["constrained_pin_transition"],
                                     [tb.index_1])
                elif tb.template.startswith("constraint"):
                    t = lib.Template(tb.template, "lu_table_template",
                                     ["constrained_pin_transition", "related_pin_transition"],
                                     [tb.index_1, tb.index_2 or []])
                elif tb.template.startswith("delay"):
                    t = lib.Template(tb.template, "lu_table_template",
                                     ["input_net_transition", "total_output_net_capacitance"],
                                     [tb.index_1, tb.index_2 or []])
                elif tb.template.startswith("power"):
                    t = lib.Template(tb.template, "power_lut_template",
                                     ["input_transition_time", "total_output_net_capacitance"],
                                     [tb.index_1, tb.index_2 or []])
                else:
                    t = lib.Template(tb.template, "power_lut_template", ["input_transition_time"],
                                     [tb.index_1])
                seen[tb.template] = t
    L.templates = list(seen.values())
    L.cells = list(cells)
    L.default_max_transition = maxtr or None
    return L


def _write_log(path: Path, log: CharLog, corner: str) -> None:
    import json

    data = {"corner": corner, "runtime_s": round(log.runtime_s, 1), "decks": log.n_decks,
            "drivers": [d.__dict__ for d in log.drivers],
            "constraints": [{"kind": c.kind, "d_rise": c.d_rise, "d_slew": c.d_slew, "g_slew": c.g_slew,
                             "value_ns": c.value, "bracket_ns": list(c.bracket), "trials": c.steps}
                            for c in log.cons],
            "min_pulse_width": [{"g_slew": m.g_slew, "value_ns": m.value, "bracket_ns": list(m.bracket),
                                 "binding": m.binding, "trials": m.steps,
                                 "g_driver_pre_fanout": m.driver.pre_fo if m.driver else None} for m in log.mpw],
            "criteria": {"setup": f"Q reaches the new D value; D->Q delay <= {1 + PUSHOUT:g} x transparent delay",
                         "hold": f"Q stays within {GLITCH:.0%} of VDD of the held value",
                         "bisection_steps": BISECT_STEPS,
                         "min_pulse_width": (f"G high pulse (t50 rise to t50 fall at the pin) after which "
                                             f"X0..X3 and Q are within {MPW_LEVEL:.0%} of VDD of the new D "
                                             f"value {MPW_SETTLE * 1e9:g} ns (x tscale) after the pulse, for "
                                             f"a write of 1 and of 0; mid-point of the last fail/pass widths"),
                         "mpw_bisection_steps": log.mpw_steps}}
    path.write_text(json.dumps(data, indent=1))


ANCHOR = (0.0966, 0.0234)  # the kit's anchor point: slew (ns), load (pF)


def summary_figures(cell: lib.Cell, vdd: float) -> dict[str, float]:
    """The headline figures of a characterized latch (for summary.json and the
    datasheet): delays and transitions at the kit's anchor (0.0966 ns, 0.0234
    pF; interpolated if that is not a table point), setup/hold with D and G at
    0.0966 ns, the minimum G high pulse width (``mpw_g_high_ns``) at G slew
    0.0966 ns, pin capacitances (fF), leakage (pW), energies (fJ).  The cycle
    energy is G->Q rise + fall internal energy + C_load VDD^2 at the anchor load."""
    s, c = ANCHOR
    q, d = cell.pin("Q"), cell.pin("D")
    out: dict[str, float] = {}
    for t in q.timings:
        tag = f"{t.related_pin}_Q".lower()
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            out[f"{tag}_{k}_ns"] = round(t.tables[k].lookup(s, c), 4)
    for t in d.timings:
        kind = t.timing_type.split("_")[0]
        for k in ("rise_constraint", "fall_constraint"):
            out[f"{kind}_{k.split('_')[0]}_ns"] = round(t.tables[k].lookup(s, s), 4)
    for p in cell.pins:
        if p.direction == "input" and p.capacitance is not None:
            out[f"cap_{p.name}_fF"] = round(p.capacitance * 1e3, 3)
    out["leakage_pW"] = round(cell.cell_leakage_power, 1)
    for ip in q.internal_power:
        if ip.related_pin and ip.rise_power and ip.fall_power:
            er, ef = ip.rise_power.lookup(s, c), ip.fall_power.lookup(s, c)
            tag = f"{ip.related_pin}_Q".lower()
            out[f"energy_{tag}_rise_fJ"] = round(er * 1e3, 2)
            out[f"energy_{tag}_fall_fJ"] = round(ef * 1e3, 2)
    en = cell.pin("Q").internal_power
    g = next((ip for ip in en if ip.related_pin and ip.related_pin != d.name), None)
    if g is not None:
        out["energy_cycle_fJ"] = round((g.rise_power.lookup(s, c) + g.fall_power.lookup(s, c)
                                        + c * vdd ** 2) * 1e3, 2)
    for p in cell.pins:
        for t in p.timings:
            if t.timing_type == "min_pulse_width" and "rise_constraint" in t.tables:
                out[f"mpw_{p.name.lower()}_high_ns"] = round(t.tables["rise_constraint"].lookup(s), 4)
    log = getattr(cell, "char_log", None)
    if log is not None:
        out["char_runtime_s"] = round(log.runtime_s, 1)
    return out
