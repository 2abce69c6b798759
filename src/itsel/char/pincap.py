"""Pin capacitance: the delay-equivalent capacitor (the kit's definition).

For an input edge of the arc bench (driver calibrated on the cell, at the
plan's capacitance slew), the driver delay d = t50(pin) - t50(driver input)
is measured with the cell as load.  The pin's capacitance for that edge is
the plain capacitor C that, on the same driver (same widths, same Cx, same
input ramp) and the same edge, gives the same 50 % time.  C is found by one
sweep deck (every edge to find, CAP_SWEEP capacitors each) and linear
interpolation of d(C) (an edge faster than with no capacitor at all -- the
cell's own switching pulling the pin along, seen at long slews -- counts 0),
then ``steps`` secant steps (a fixed count; each step
one deck for every edge of one slew at once).  Rise and fall are found separately (a
rising pin edge gives the rise capacitance).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

from .bench import Bench, control, run_fixed, tmax_for
from .drivers import Driver, driver_lines
from .measure import crossing

CAP_SWEEP = tuple(x * 1e-15 for x in (0.0, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0))  # F
T_EDGE = 0.3e-9  # s: driver input 50 % point, after the start


@dataclass
class CapTarget:
    role: str
    rising: bool
    delay: float  # s: driver delay with the cell as load
    driver: Driver
    c: float = float("nan")  # F: the delay-equivalent capacitance
    residual: float = float("nan")  # s: delay(C) - delay at the last step
    when: str = ""
    slew: float = 0.0  # ns
    charge_c: float = float("nan")  # F: whole pin charge / VDD (the old definition, kept for comparison)
    cleared: bool = False  # the edge comes while the clear is asserted (a pin other than the clear)


def _deck(b: Bench, items: Sequence[tuple[Driver, bool, float]]) -> tuple[str, float]:
    slew = max(d.slew for d, _, _ in items)
    t_in = max(d.t_in for d, _, _ in items)
    t_end = T_EDGE + t_in + b.tscale * 0.5e-9 + 3 * slew * 1e-9
    deck = b.header("delay-equivalent pin capacitance")
    vecs = []
    for k, (drv, rising, c) in enumerate(items):
        v = 1 if rising else 0
        t0 = max(T_EDGE, 0.6 * drv.t_in + 0.05e-9)
        deck += driver_lines(f"k{k}", f"n{k}", drv, [(t0, v)], 1 - v, b.vdd, probe=False)
        if c > 0:
            deck += f"Ck{k} n{k} 0 {c:.6g}\n"
        vecs.append(f"v(n{k})")
    t_end = max(t_end, max(max(T_EDGE, 0.6 * d.t_in + 0.05e-9) for d, _, _ in items) + t_in + 3 * slew * 1e-9)
    return deck + control(t_end, vecs, tmax_for(slew, 1e-12)), t_end


def _delays(b: Bench, items, run_dir: Path) -> list[float]:
    """The 50 % delays of the items' drivers (the deck's own steps in every plan: bench.run_fixed;
    the decks are one edge each, nothing quiet to skip)."""
    deck, _ = _deck(b, items)
    w = run_fixed(b, deck, run_dir)
    out = []
    for k, (drv, rising, _) in enumerate(items):
        t0 = max(T_EDGE, 0.6 * drv.t_in + 0.05e-9)
        t50 = crossing(w.t, w[f"v(n{k})"], 0.5 * b.vdd, rising, 0.0)
        out.append(float("nan") if t50 is None else t50 - t0)
    return out


def equivalent_caps(b: Bench, targets: list[CapTarget], steps: int, run_dir: Path) -> list[CapTarget]:
    """Fill ``c`` of every target (see the module doc): one set of decks per
    driver slew, so that each deck's largest time step is that of its own
    edges (one deck for every slew took the step of the slowest, 42 ps at
    2.5 ns, and put the 0.0186 ns edges' capacitance 30 % high)."""
    run_dir = Path(run_dir)
    for s in sorted({t.driver.slew for t in targets}):
        _solve(b, [t for t in targets if t.driver.slew == s], steps, run_dir / f"slew_{s:g}")
    return targets


def _solve(b: Bench, targets: list[CapTarget], steps: int, run_dir: Path) -> None:
    """equivalent_caps for targets whose drivers share one slew."""
    kinds = []
    for t in targets:
        key = (id(t.driver), t.rising)
        if key not in [k for k, _ in kinds]:
            kinds.append((key, (t.driver, t.rising)))
    items = [(d, r, c) for _, (d, r) in kinds for c in CAP_SWEEP]
    sweep = _delays(b, items, run_dir / "sweep")
    curves = {}
    n = len(CAP_SWEEP)
    for i, (key, _) in enumerate(kinds):
        curves[key] = (np.array(CAP_SWEEP), np.array(sweep[i * n:(i + 1) * n]))
    hist: list[list[tuple[float, float]]] = []
    for t in targets:
        cs, ds = curves[(id(t.driver), t.rising)]
        c0 = float(np.interp(t.delay, ds, cs))  # delay grows with C
        j = int(np.argmin(np.abs(cs - c0)))
        hist.append([(float(cs[j]), float(ds[j]))])
        t.c = c0
    for s in range(steps):
        got = _delays(b, [(t.driver, t.rising, t.c) for t in targets], run_dir / f"s{s}")
        for t, h, d in zip(targets, hist, got):
            h.append((t.c, d))
            (c1, d1), (c2, d2) = h[-2], h[-1]
            t.residual = d2 - t.delay
            if abs(d2 - d1) > 1e-16 and c2 != c1:
                t.c = max(c2 + (t.delay - d2) * (c2 - c1) / (d2 - d1), 0.0)
