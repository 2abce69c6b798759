"""Judging a chain run (itsel.chain.bench's plan and samples): each sample
of a stage's q read as a 0, a 1 or neither, against the delayed pattern bit;
from the ``wrdata`` waveform in Python (:func:`wave_judge`, the search's) or
from ngspice's ``meas`` lines (:func:`meas_judge`, the separate check's).
The method is told in :mod:`itsel.chain.bench`."""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

import numpy as np

from ..errors import ItselError
from .bench import HIGH_FRACTION, LOW_FRACTION, SAMPLE_BEFORE, ChainPlan, Sample

# ---------------------------------------------------------------------------
# judging samples
# ---------------------------------------------------------------------------
@dataclass
class Verdict:
    ok: bool
    samples: int  # samples judged
    failures: list[str] = field(default_factory=list)  # one line per failing sample, earliest first
    first_stage: int | None = None  # the stage of the earliest failing sample (N+1: the load copy)
    first_bit: int | None = None  # its pattern bit (-1: the cleared value)
    stages: list[int] = field(default_factory=list)  # every failing stage

    @property
    def first(self) -> str:
        return self.failures[0] if self.failures else ""


def level(v: float, vdd: float) -> str:
    """'0', '1' or 'x' (between LOW_FRACTION and HIGH_FRACTION of VDD, or not a number)."""
    if not math.isfinite(v):
        return "x"
    if v < LOW_FRACTION * vdd:
        return "0"
    if v > HIGH_FRACTION * vdd:
        return "1"
    return "x"


def _stage_name(k: int, stages: int) -> str:
    return f"stage {k}" if k <= stages else f"stage {k} (the load copy)"


def judge(plan: ChainPlan, samples: Sequence[Sample], edges: dict[str, float | None],
          values: dict[str, float], vdd: float) -> Verdict:
    """Compare every sample with its expected bit.

    ``edges``: edge name -> time of that capturing edge at its clock pin
    (None: the pin has no such edge); an edge outside [source edge, source
    edge + T) or missing is a failure of the stage whose pin it is.
    ``values``: sample name -> q's voltage ``SAMPLE_BEFORE`` x T before that
    edge.  A sample whose edge exists but which has no value, or an edge
    that was not looked up, is an error (the judge could not run), never a
    pass."""
    if not samples:
        raise ItselError("no samples to judge")
    T = plan.period
    fails: list[tuple[float, int, int, str]] = []
    for s in samples:
        what = "the cleared value" if s.bit < 0 else f"bit {s.bit}"
        if s.edge_name not in edges:
            raise ItselError(f"capturing edge {s.edge_name} of sample {s.name} was not looked up")
        te = edges[s.edge_name]
        if te is None or not math.isfinite(te) or not s.src <= te < s.src + T:
            where = "none" if te is None or not math.isfinite(te) else f"at {te * 1e9:.4f} ns"
            fails.append((s.src, s.pin, s.bit,
                          f"{_stage_name(s.pin, plan.stages)}: capturing edge {s.n} at its clock pin is not within "
                          f"a period after its source edge at {s.src * 1e9:.4f} ns ({where}), so stage "
                          f"{s.stage}'s {what} is not taken"))
            continue
        if s.name not in values:
            raise ItselError(f"sample {s.name} (stage {s.stage}, {what}) has no value")
        v = values[s.name]
        got = level(v, vdd)
        if got != str(s.expect):
            t = te - SAMPLE_BEFORE * T
            why = (f"between {LOW_FRACTION:g} and {HIGH_FRACTION:g} VDD, neither 0 nor 1" if got == "x"
                   else f"reads {got}")
            fails.append((t, s.stage, s.bit, f"{_stage_name(s.stage, plan.stages)} {what} at {t * 1e9:.4f} ns: "
                                              f"{v:.4g} V, {why} (expected {s.expect})"))
    fails.sort(key=lambda f: (f[0], f[1]))
    return Verdict(not fails, len(samples), [f[3] for f in fails], fails[0][1] if fails else None,
                   fails[0][2] if fails else None, sorted({f[1] for f in fails}))


def read_wrdata(path: Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """(time, {vector name lowercased: values}) of an ngspice ``wrdata`` file
    written with ``wr_singlescale`` and ``wr_vecnames``."""
    path = Path(path)
    if not path.is_file():
        raise ItselError(f"no waveform file {path}")
    with open(path) as f:
        names = f.readline().split()
    if len(names) < 2:
        raise ItselError(f"{path}: no vector names in the first line")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise ItselError(f"{path}: unreadable waveform ({e})") from e
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise ItselError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    return data[:, 0], {n.lower(): data[:, k] for k, n in enumerate(names) if k > 0}


def crossings(t: np.ndarray, v: np.ndarray, lvl: float, rising: bool) -> list[float]:
    """Every crossing of ``lvl`` in one direction, linear between time points."""
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < lvl) & (b >= lvl))[0] if rising else np.nonzero((a > lvl) & (b <= lvl))[0]
    return [float(t[i] + (lvl - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])) for i in idx]


def wave_judge(plan: ChainPlan, samples: Sequence[Sample], t: np.ndarray, waves: dict[str, np.ndarray],
               q_net: Callable[[int], str], ck_net: Callable[[int], str], vdd: float) -> Verdict:
    """The search's judge: capturing edges are the 50 % crossings of each
    clock pin's waveform, counted from the start; q is interpolated linearly
    between time points ``SAMPLE_BEFORE`` x T before its edge."""
    edges: dict[str, float | None] = {}
    values: dict[str, float] = {}
    cross: dict[int, list[float]] = {}
    for s in samples:
        for key in (f"v({q_net(s.stage)})", f"v({ck_net(s.pin)})"):
            if key not in waves:
                raise ItselError(f"the waveform has no {key} (has {', '.join(sorted(waves))})")
        if s.pin not in cross:
            cross[s.pin] = crossings(t, waves[f"v({ck_net(s.pin)})"], 0.5 * vdd, plan.rising)
        c = cross[s.pin]
        te = c[s.n - 1] if len(c) >= s.n else None
        edges[s.edge_name] = te
        if te is not None:
            ts = te - SAMPLE_BEFORE * plan.period
            if not t[0] <= ts <= t[-1]:
                raise ItselError(f"sample {s.name} at {ts * 1e9:.4f} ns lies outside the simulated "
                                 f"{t[0] * 1e9:.4f}..{t[-1] * 1e9:.4f} ns")
            values[s.name] = float(np.interp(ts, t, waves[f"v({q_net(s.stage)})"]))
    return judge(plan, samples, edges, values, vdd)


def meas_judge(plan: ChainPlan, samples: Sequence[Sample], measures: dict[str, float], failed: Sequence[str],
               vdd: float) -> Verdict:
    """The check's judge: edges and values as ngspice's ``meas`` commands
    found them (``when`` at 50 % of VDD, ``find ... at=``).  An edge measure
    that failed is a missing edge; a value measure that failed while its edge
    was found, or any measure absent from the log, is an error."""
    failed = set(failed)
    edges: dict[str, float | None] = {}
    for s in samples:
        e = s.edge_name
        if e in measures:
            edges[e] = measures[e]
        elif e in failed:
            edges[e] = None
        else:
            raise ItselError(f"ngspice's log holds neither a value nor a failure of measure {e}")
    values = {s.name: measures[s.name] for s in samples if s.name in measures}
    lost = [s.name for s in samples if edges[s.edge_name] is not None and s.name not in measures]
    if lost:
        raise ItselError(f"ngspice evaluated no value for {len(lost)} sample(s) whose edge it found "
                         f"({', '.join(lost[:5])})")
    return judge(plan, samples, edges, values, vdd)
