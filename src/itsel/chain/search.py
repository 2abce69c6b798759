"""The toggle-rate search on the chain bench (itsel.chain.bench): trials,
the bisection of the period, the result, and the separate check of its
bracket.  The bench, the plan of a run and the judges are in
:mod:`itsel.chain.bench`, whose docstring tells the whole method.
"""
from __future__ import annotations

import math
import os
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import CellSpec, get_cell, get_kit_cell
from ..errors import ItselError
from ..kit import Kit
from ..sim.ngspice import Ledger, run_deck
from .bench import (CHECK_MARGIN, CHECK_STAGE, DEFAULT_STEPS, GAP, GENEROUS_NS, HIGH_FRACTION, LEDGER_STAGE,
                    LOW_FRACTION, MIN_BITS, POINTS_PER_PERIOD, SAMPLE_BEFORE, SHORTEST_NS, ChainBench)
from .judge import Verdict, judge, meas_judge, read_wrdata, wave_judge

# ---------------------------------------------------------------------------
# trials and the search
# ---------------------------------------------------------------------------
@dataclass
class Trial:
    period: float  # s
    ok: bool
    verdict: Verdict
    run_dir: Path
    judge: str  # "wrdata" (Python sampling) or "meas" (ngspice meas commands)
    cpu_s: float = 0.0
    points: int = 0

    def as_dict(self) -> dict:
        return {"period_ps": round(self.period * 1e12, 3), "ok": self.ok, "judge": self.judge,
                "samples": self.verdict.samples, "failures": len(self.verdict.failures),
                "first_failure": self.verdict.first, "run": self.run_dir.name,
                "cpu_s": round(self.cpu_s, 2), "points": self.points}


def _round_period(p: float) -> float:
    """A period rounded to 0.001 ps (so that decks and results repeat exactly)."""
    return round(p * 1e15) * 1e-15


def simulate(bench: ChainBench, period: float, run_dir: Path, measure: bool = False,
             ledger: Ledger | None = None, stage: str = LEDGER_STAGE) -> Trial:
    """One ngspice run of the chain at ``period``, judged from its ``wrdata``
    waveform (Python, :func:`wave_judge`) or, with ``measure``, from its
    ``meas`` results (:func:`meas_judge`)."""
    plan = bench.plan(period)
    samples = plan.samples()
    res = run_deck(bench.kit, bench.deck(period, measure=measure), run_dir, "chain", ledger=ledger, stage=stage)
    if measure:
        v = meas_judge(plan, samples, res.measures, res.failed, bench.vdd)
    else:
        t, waves = read_wrdata(Path(run_dir) / "wave.txt")
        v = wave_judge(plan, samples, t, waves, bench.q_net, bench.ck_net, bench.vdd)
    return Trial(period, v.ok, v, Path(run_dir), "meas" if measure else "wrdata", res.cpu_s, res.points)


def _run_dir(root: Path, n: int, period: float, tag: str = "t") -> Path:
    return Path(root) / f"{tag}{n:02d}_{period * 1e12:.3f}ps"


def _both(fn, args_a, args_b, jobs: int):
    if jobs >= 2:
        with ThreadPoolExecutor(max_workers=2) as ex:
            fa, fb = ex.submit(fn, *args_a), ex.submit(fn, *args_b)
            return fa.result(), fb.result()
    return fn(*args_a), fn(*args_b)


@dataclass
class Search:
    passing: float  # s: the bracket's passing end (the shortest period seen to pass)
    failing: float  # s: its failing end
    trials: list[Trial]


def _generous_failed(bench: ChainBench, t: Trial) -> ItselError:
    v = t.verdict
    what = "the cleared value" if v.first_bit == -1 else f"bit {v.first_bit}"
    return ItselError(f"the chain of {bench.stages} {bench.cell.name} at {bench.corner} fails at the generous "
                      f"period {t.period * 1e12:.3f} ps: stage {v.first_stage}, {what}, first: {v.first} "
                      f"({len(v.failures)} failing sample(s) of {v.samples}; failing stages "
                      f"{', '.join(map(str, v.stages))}; run {t.run_dir})")


def search(bench: ChainBench, run_dir: Path, steps: int = DEFAULT_STEPS, jobs: int = 1,
           ledger: Ledger | None = None) -> Search:
    """The shortest passing period: GENEROUS_NS must pass (else an error
    naming the first failing stage and bit), SHORTEST_NS must fail (else an
    error), then ``steps`` geometric bisections of [fail, pass].  With
    ``jobs`` >= 2 the two first runs go side by side (same runs, same
    result; with one job a failing generous period stops before the second)."""
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise ItselError(f"bisection steps must be a count of 1 or more, not {steps!r}")
    run_dir = Path(run_dir)
    hi, lo = _round_period(GENEROUS_NS * 1e-9), _round_period(SHORTEST_NS * 1e-9)

    def sim(period: float, n: int) -> Trial:
        return simulate(bench, period, _run_dir(run_dir, n, period), ledger=ledger)

    if jobs >= 2:
        first, low = _both(sim, (hi, 0), (lo, 1), jobs)
        trials = [first, low]
        if not first.ok:
            raise _generous_failed(bench, first)
    else:
        first = sim(hi, 0)
        trials = [first]
        if not first.ok:
            raise _generous_failed(bench, first)
        low = sim(lo, 1)
        trials.append(low)
    if low.ok:
        raise ItselError(f"the chain of {bench.cell.name} at {bench.corner} passes even at {lo * 1e12:.3f} ps, "
                         f"the shortest period the bench brackets: no rate found (run {low.run_dir})")
    for n in range(steps):
        mid = _round_period(math.sqrt(lo * hi))
        if not lo < mid < hi:
            raise ItselError(f"bisection step {n + 1}: the bracket {lo * 1e12:.3f}..{hi * 1e12:.3f} ps "
                             f"cannot be split at 0.001 ps")
        t = sim(mid, n + 2)
        trials.append(t)
        if t.ok:
            hi = mid
        else:
            lo = mid
    return Search(hi, lo, trials)


# ---------------------------------------------------------------------------
# results
# ---------------------------------------------------------------------------
def rate_text(hz: float) -> str:
    return f"{hz / 1e9:.3f} GHz" if hz >= 1e9 else f"{hz / 1e6:.1f} MHz"


def _rel(path: Path, root: Path | None) -> str:
    path = Path(path)
    if root is not None:
        try:
            return str(path.resolve().relative_to(Path(root).resolve().parent))
        except ValueError:
            pass
    return str(path)


@dataclass
class ChainResult:
    cell: str
    kind: str
    source: str  # itsel | kit
    corner: str
    stages: int
    steps: int
    period: float  # s: the shortest period that passed (the bracket's passing end)
    failing: float  # s: the bracket's failing end
    netlist: Path
    netlist_rel: str  # the netlist relative to build/'s parent ("build/<cell>/pex/..."), or as given
    parasitics: tuple[int, int]  # (C, R) elements of the netlist
    trials: list[Trial] = field(default_factory=list)
    cost: dict = field(default_factory=dict)  # runs, points, cpu_s of the search's ngspice runs
    run_dir: Path | None = None
    bench: ChainBench | None = field(default=None, repr=False)

    @property
    def rate(self) -> float:
        """Hz: 1 / the passing period."""
        return 1.0 / self.period

    @property
    def bracket(self) -> tuple[float, float]:
        """(failing, passing) periods, s."""
        return self.failing, self.period

    def text(self) -> str:
        return (f"{self.cell} chain of {self.stages} at {self.corner}: {rate_text(self.rate)} "
                f"(period {self.period * 1e12:.3f} ps; bracket: fails at {self.failing * 1e12:.3f} ps, "
                f"passes at {self.period * 1e12:.3f} ps, after {self.steps} bisection steps; "
                f"{len(self.trials)} ngspice runs)\n"
                f"netlist {self.netlist_rel}")

    def as_dict(self) -> dict:
        return {"cell": self.cell, "kind": self.kind, "source": self.source, "corner": self.corner,
                "stages": self.stages, "steps": self.steps,
                "rate_hz": self.rate, "rate_text": rate_text(self.rate),
                "period_ps": round(self.period * 1e12, 3),
                "bracket_ps": {"fail": round(self.failing * 1e12, 3), "pass": round(self.period * 1e12, 3)},
                "netlist": self.netlist_rel, "parasitics": {"C": self.parasitics[0], "R": self.parasitics[1]},
                "bench": {"generous_ps": GENEROUS_NS * 1e3, "shortest_ps": SHORTEST_NS * 1e3,
                          "sample_before": SAMPLE_BEFORE, "low": LOW_FRACTION, "high": HIGH_FRACTION,
                          "min_bits": MIN_BITS, "gap": GAP if self.kind == "latch" else None,
                          "points_per_period": POINTS_PER_PERIOD},
                "trials": [t.as_dict() for t in self.trials], "cost": dict(self.cost)}


def chain_netlist(kit: Kit, cell: CellSpec, netlist: Path, stages: int, corner: str, run_dir: Path,
                  steps: int = DEFAULT_STEPS, jobs: int = 1, build_root: Path | None = None) -> ChainResult:
    """The chain of ``cell`` from the netlist ``netlist`` (refused without
    parasitics); run folders under ``run_dir``."""
    from .. import corners

    corners.get(corner)
    bench = ChainBench(kit, cell, Path(netlist), stages, corner)
    ledger = Ledger()
    s = search(bench, Path(run_dir), steps, jobs, ledger)
    return ChainResult(cell.name, cell.kind, cell.source, corner, stages, steps, s.passing, s.failing,
                       Path(netlist), _rel(netlist, build_root), bench.parasitics, s.trials,
                       ledger.total().as_dict(), Path(run_dir), bench)


def resolve(kit: Kit, cell_name: str, build_root: Path) -> tuple[CellSpec, Path]:
    """(spec, extracted netlist) of a cell of cells/ (``build_root/<cell>/pex``)
    or of a kit cell described in kitcells/ (extracted from the kit's GDS in a
    folder of its own under ``build_root/kit/<cell>/chain/``, the netlist then
    moved to ``build_root/kit/<cell>/chain/<cell>.pex.spice`` in one rename, so
    that two runs at once each read a whole file)."""
    build_root = Path(build_root)
    try:
        cell = get_cell(cell_name)
    except ItselError as own:
        try:
            spec = get_kit_cell(cell_name, kit)
        except ItselError as e:
            raise ItselError(f"no cell {cell_name!r}: {own}; and as a kit cell: {e}") from None
        from ..kitcell import extract_kit_cell

        home = build_root / "kit" / spec.name / "chain"
        home.mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix="pex.", dir=home))
        try:
            pex = extract_kit_cell(kit, spec, work)
            out = home / f"{spec.name}.pex.spice"
            tmp = home / f"{spec.name}.pex.spice.{os.getpid()}.tmp"
            shutil.copyfile(pex.netlist, tmp)
            os.replace(tmp, out)
        finally:
            shutil.rmtree(work, ignore_errors=True)
        return spec, out
    net = build_root / cell.name / "pex" / f"{cell.name}.pex.spice"
    if not net.is_file():
        raise ItselError(f"{net} is missing: build {cell.name} first (itsel build {cell.name})")
    return cell, net


def run_chain(kit: Kit, cell_name: str, stages: int, corner: str, build_root: Path, run_dir: Path,
              steps: int = DEFAULT_STEPS, jobs: int = 1) -> ChainResult:
    """``itsel chain CELL --stages N --corner C``: the toggle rate of N cells
    in series (see the module doc).  Raises ItselError when the generous
    period fails, when no failing period brackets the rate, or when the
    netlist carries no parasitics."""
    from .. import corners

    corners.get(corner)
    spec, net = resolve(kit, cell_name, build_root)
    return chain_netlist(kit, spec, net, stages, corner, run_dir, steps, jobs, build_root)


# ---------------------------------------------------------------------------
# the separate check
# ---------------------------------------------------------------------------
@dataclass
class ChainCheck:
    margin: float
    pass_side: Trial  # at the passing period x (1 + margin): must pass
    fail_side: Trial  # at the failing period x (1 - margin): must fail

    @property
    def ok(self) -> bool:
        return self.pass_side.ok and not self.fail_side.ok

    def text(self) -> str:
        p, f = self.pass_side, self.fail_side
        return (f"check (ngspice meas): {p.period * 1e12:.3f} ps {'passes' if p.ok else 'FAILS: ' + p.verdict.first}; "
                f"{f.period * 1e12:.3f} ps {'fails (' + f.verdict.first + ')' if not f.ok else 'PASSES'}: "
                f"{'consistent' if self.ok else 'INCONSISTENT with the search'}")

    def as_dict(self) -> dict:
        return {"ok": self.ok, "margin": self.margin, "pass_side": self.pass_side.as_dict(),
                "fail_side": self.fail_side.as_dict()}


def check_chain(result: ChainResult, run_dir: Path, margin: float = CHECK_MARGIN, jobs: int = 1,
                ledger: Ledger | None = None) -> ChainCheck:
    """Simulate the chain once at ``result.period x (1 + margin)`` and once at
    ``result.failing x (1 - margin)`` (margin 0: the bracket's two ends) and
    judge both from ngspice's ``meas`` results (not the search's Python
    sampling of ``wrdata``).  ``ok``: the first passes and the second fails."""
    if result.bench is None:
        raise ItselError("check_chain needs the result of a search in this process (its bench)")
    if not 0.0 <= margin < 1.0:
        raise ItselError(f"check margin {margin!r}: a fraction in [0, 1)")
    run_dir = Path(run_dir)
    hi = _round_period(result.period * (1.0 + margin))
    lo = _round_period(result.failing * (1.0 - margin))

    def sim(period: float, tag: str) -> Trial:
        return simulate(result.bench, period, _run_dir(run_dir, 0, period, tag), measure=True, ledger=ledger,
                        stage=CHECK_STAGE)

    a, b = _both(sim, (hi, "pass"), (lo, "fail"), jobs)
    return ChainCheck(margin, a, b)
