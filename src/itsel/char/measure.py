"""Waveform analysis: reading ngspice ``wrdata`` output, crossings, edges,
integrals.  Delays are 50 % to 50 %, slews 20-80 % as is (the kit's
thresholds, slew_derate_from_library 1)."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import ItselError


@dataclass
class Wave:
    t: np.ndarray
    v: dict[str, np.ndarray]

    def __getitem__(self, k: str) -> np.ndarray:
        return self.v[k.lower()]

    def at(self, k: str, t: float) -> float:
        return float(np.interp(t, self.t, self[k]))


def read_wave(path: Path) -> Wave:
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2:
        raise ItselError(f"{path}: no waveform data")
    t = data[:, 0]
    keep = np.r_[np.diff(t) > 0, True]  # ngspice may repeat a time point at breakpoints
    return Wave(t[keep], {n.lower(): data[keep, k] for k, n in enumerate(names) if k > 0})


def _hits(a, b, level, rising):
    return np.nonzero((a < level) & (b >= level))[0] if rising else np.nonzero((a > level) & (b <= level))[0]


def _crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool, t_from: float,
               t_to: float) -> list[float]:
    """Every crossing of ``level`` in the given direction in [t_from, t_to],
    the waveform's segments cut at both ends (a crossing between ``t_from``
    and the next time point counts: at a 10 ps step a fast ramp passes 50 %
    and 80 % within one step)."""
    idx = np.nonzero((t > t_from) & (t < t_to))[0]
    tt, vv = t[idx], v[idx]
    if t[0] <= t_from <= t[-1]:
        tt, vv = np.r_[t_from, tt], np.r_[np.interp(t_from, t, v), vv]
    if t[0] <= t_to <= t[-1]:
        tt, vv = np.r_[tt, t_to], np.r_[vv, np.interp(t_to, t, v)]
    if len(tt) < 2:
        return []
    return [float(tt[k] + (level - vv[k]) * (tt[k + 1] - tt[k]) / (vv[k + 1] - vv[k]))
            for k in _hits(vv[:-1], vv[1:], level, rising)]


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, t_from: float = 0.0,
             t_to: float = math.inf) -> float | None:
    """First crossing of ``level`` in the given direction in [t_from, t_to]."""
    hits = _crossings(t, v, level, rising, t_from, t_to)
    return hits[0] if hits else None


def last_crossing_before(t, v, level, rising, t_end, t_from: float = -math.inf) -> float | None:
    """Last crossing of ``level`` in the given direction in [t_from, t_end]."""
    hits = _crossings(t, v, level, rising, t_from, t_end)
    return hits[-1] if hits else None


def edge(t, v, vdd: float, rising: bool, t_from: float, t_to: float = math.inf) -> tuple[float, float]:
    """(t50, 20-80 % time) of the first edge in [t_from, t_to]; raises if absent."""
    t50 = crossing(t, v, 0.5 * vdd, rising, t_from, t_to)
    if t50 is None:
        raise ItselError(f"no {'rising' if rising else 'falling'} edge between {t_from * 1e9:.3f} and "
                         f"{t_to * 1e9:.3f} ns")
    lo, hi = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    t_a = last_crossing_before(t, v, lo, rising, t50, t_from)
    t_b = crossing(t, v, hi, rising, t50, t_to)
    if t_a is None or t_b is None:
        raise ItselError(f"edge at {t50 * 1e9:.3f} ns does not span 20-80 %")
    return t50, t_b - t_a


def integral(t, y, t0: float, t1: float) -> float:
    m = (t > t0) & (t < t1)
    tt = np.r_[t0, t[m], t1]
    yy = np.r_[np.interp(t0, t, y), y[m], np.interp(t1, t, y)]
    return float(np.trapezoid(yy, tt))


def mean(t, y, t0, t1) -> float:
    return integral(t, y, t0, t1) / (t1 - t0)
