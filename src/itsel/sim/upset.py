"""Single-event upset of a storage cell: the hold gate and the upset figures.

Benches (:mod:`itsel.sim.strike`): independent copies of the cell in one
ngspice deck, each written through its own pins into one state of one of its
storage latches and struck by double-exponential current pulses (5/50 ps),
storage nodes, polarities and pairs from the cell's data.

* hold gate: ``gate_charge_fc`` (50 fC) on each storage node of each latch,
  both stored values, in that latch's hold state: nothing may flip, and
  ngspice's integral of every pulse must be the stated charge (at least it,
  at most 1 % over);
* hold Qcrit per node and value, and pair Qcrit (equal charge on two nodes of
  one latch at once: the pairs the data list and every other two-node
  combination), by bisection (:mod:`itsel.sim.qcrit`, fixed steps, top 200 fC);
* the closing-edge window (:mod:`itsel.sim.window`).

A DICE survives any single node in hold but not a pair of same-value nodes,
nor one node struck while it closes (its write nets are shared): the three
figures measure different things and are reported side by side.

How the figures are searched is an :class:`UpsetPlan`, an argument of
:func:`upset_figures` (not a product option): ``UpsetPlan()`` ("fast", the
default) steps time by the events (strike.py, ``timestep="events"``), brackets
each pair from its nodes' hold figures (qcrit.bisect_lattice, every guess
verified by a simulation) and finds the closing-edge window by a coarse scan,
bisection on the strike time and a local charge search
(window.closing_window_fast); ``UpsetPlan.dense()`` is the reference: 5 ps
steps over the whole run, [0, top] bisections, every grid point of the window
(window.closing_window_dense).  Both give the same kinds of figures; the
fast one agrees with the reference within the reference's own resolution
(tests/test_upset_fast.py).
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from ..cells import CellSpec
from ..errors import ItselError
from ..kit import Kit
from .qcrit import (RESOLUTION_FC, STEPS, TOP_FC, Qcrit, QcritResult, bisect_lattice, bisect_many, hold_makers,
                    min_figure, node_key, pair_guesses, pair_makers, pairs_of, qcrit, qcrit_search, same_value)
from .strike import MAX_COPIES, TAU_F_PS, TAU_R_PS, StrikeSession, probe, pulse_amplitude
from .window import (CHARGE_FC, EDGE_RES_PS, FROM_PS, GALLOP, REFINE_FC, STEP_PS, STRIDE, TO_PS, WindowFigures,
                     closing_window_dense, closing_window_fast)

GATE_CHARGE_FC = 50.0

FAST_COPIES = 8  # fast plan: copies per deck (with event steps a deck steps finely at every copy's events)

__all__ = ["GATE_CHARGE_FC", "QcritResult", "UpsetFigures", "UpsetPlan", "UpsetResult", "UpsetRow",
           "check_upsets", "pulse_amplitude", "qcrit", "qcrit_search", "upset_figures"]


@dataclass(frozen=True)
class UpsetPlan:
    """How :func:`upset_figures` searches (not what it reports).

    ``method``: "fast" (pairs bracketed from the hold figures, the window by
    closing_window_fast) or "dense" (the reference searches);
    ``timestep``: "events" or "fixed" (StrikeSession); ``max_copies``: copies
    per ngspice deck; ``stride``, ``edge_ps``, ``refine_fc``, ``gallop``: the
    fast window's (window.closing_window_fast)."""
    method: str = "fast"
    timestep: str = "events"
    max_copies: int = FAST_COPIES
    stride: int = STRIDE
    edge_ps: int = EDGE_RES_PS
    refine_fc: float = REFINE_FC
    gallop: int = GALLOP

    def __post_init__(self):
        if self.method not in ("fast", "dense"):
            raise ItselError(f"upset plan method {self.method!r}: fast or dense")

    @classmethod
    def dense(cls, **kw) -> "UpsetPlan":
        """The reference: 5 ps steps over every run, [0, top] bisections, every window grid point."""
        return cls(**{"method": "dense", "timestep": "fixed", "max_copies": MAX_COPIES, **kw})

    def as_dict(self) -> dict:
        d = {"method": self.method, "timestep": self.timestep, "max_copies": self.max_copies}
        if self.method == "fast":
            d.update(stride=self.stride, edge_ps=self.edge_ps, refine_fc=self.refine_fc, gallop=self.gallop)
        return d


# ---------------------------------------------------------------------------
# the hold gate
# ---------------------------------------------------------------------------
@dataclass
class UpsetRow:
    node: str
    stored: int          # value written into the latch (= Q)
    node_value: int      # logic value of the node before the pulse
    charge_fc: float
    flipped: bool
    q_after: str         # logic value of q at the check time
    nodes_after: dict[str, str] = field(default_factory=dict)
    injected_fc: float = 0.0  # charge the simulator really injected (integral of the source)
    latch: str = ""

    def as_dict(self) -> dict:
        return {"latch": self.latch, "node": self.node, "stored": self.stored, "node_value": self.node_value,
                "charge_fc": self.charge_fc, "flipped": self.flipped, "q_after": self.q_after,
                "nodes_after": dict(self.nodes_after), "injected_fc": round(self.injected_fc, 4)}


@dataclass
class UpsetResult:
    ok: bool
    cell: str
    corner: str
    netlist: Path
    charge_fc: float
    tau_r_ps: float
    tau_f_ps: float
    rows: list[UpsetRow] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)
    parasitics: tuple[int, int] = (0, 0)
    schematic: bool = False
    run_dir: Path | None = None

    @property
    def flipped(self) -> list[UpsetRow]:
        return [r for r in self.rows if r.flipped]

    def summary(self) -> dict:
        return {"ok": self.ok, "cell": self.cell, "corner": self.corner, "netlist": str(self.netlist),
                "charge_fc": self.charge_fc, "tau_r_ps": self.tau_r_ps, "tau_f_ps": self.tau_f_ps,
                "schematic": self.schematic, "parasitics": {"C": self.parasitics[0], "R": self.parasitics[1]},
                "rows": [r.as_dict() for r in self.rows], "problems": list(self.problems)}


def _gate_rows(sess: StrikeSession, pr, charge_fc: float, nodes: Sequence[str] | None = None) -> list[UpsetRow]:
    plan = sess.plan
    strikes, meta = [], []
    for lp in plan.latches:
        for s in (0, 1):
            for n in lp.latch.node_names:
                if nodes is None or n in nodes:
                    strikes.append(pr.hold_strike(plan, lp.name, s, ((n, charge_fc),), f"gate {n}/{s}"))
                    meta.append((lp.name, n, s))
    q_pin = next(p for p, pol in plan.outputs if pol == 1)
    rows = []
    for (latch, n, s), o in zip(meta, sess.run(strikes, "gate")):
        rows.append(UpsetRow(n, s, plan.expected(s)[n], charge_fc, o.flipped, o.end[q_pin],
                             {k: v for k, v in o.end.items() if k in plan.nodes}, o.injected_fc[n], latch))
    return rows


def check_upsets(kit: Kit, netlist: Path, cell: CellSpec, corner: str, run_dir: Path,
                 charge_fc: float = GATE_CHARGE_FC, tau_r_ps: float = TAU_R_PS, tau_f_ps: float = TAU_F_PS,
                 nodes: Sequence[str] | None = None, workers: int = 2,
                 allow_schematic: bool = False) -> UpsetResult:
    """The hold gate alone: ``charge_fc`` on each storage node (``nodes``:
    a subset; default all), both stored values, each in its latch's hold
    state; ok when nothing flips.  A netlist that disagrees with the cell's
    storage data (probe run) raises ItselError."""
    sess = StrikeSession(kit, netlist, cell, corner, run_dir, workers=workers, allow_schematic=allow_schematic,
                         tau_r_ps=tau_r_ps, tau_f_ps=tau_f_ps)
    if nodes is not None:
        unknown = [n for n in nodes if n not in sess.plan.nodes]
        if unknown:
            raise ItselError(f"{cell.name}: {', '.join(unknown)} are not storage nodes in its data")
    pr = probe(sess)
    rows = _gate_rows(sess, pr, charge_fc, nodes)
    return UpsetResult(ok=bool(rows) and not any(r.flipped for r in rows), cell=cell.name, corner=corner,
                       netlist=Path(netlist), charge_fc=charge_fc, tau_r_ps=tau_r_ps, tau_f_ps=tau_f_ps,
                       rows=rows, parasitics=sess.parasitics, schematic=sess.schematic, run_dir=sess.run_dir)


# ---------------------------------------------------------------------------
# the figures
# ---------------------------------------------------------------------------
@dataclass
class LatchFigures:
    latch: str
    gate: list[UpsetRow]
    hold: dict[str, Qcrit]
    pair: dict[str, Qcrit]
    pair_same: dict[str, bool]           # key -> same-value pair
    listed_pairs: list[tuple[str, str]]
    window: WindowFigures | None  # None: a latch that does not close at the capturing edge (window_latches)

    @property
    def gate_ok(self) -> bool:
        return bool(self.gate) and not any(r.flipped for r in self.gate)

    def as_dict(self, top: dict) -> dict:
        same = [q for k, q in self.pair.items() if self.pair_same[k]]
        opp = [q for k, q in self.pair.items() if not self.pair_same[k]]
        any_q = next(iter(self.hold.values()))
        return {**top, "gate_ok": self.gate_ok,
                "gate_flips": [[r.node, r.stored] for r in self.gate if r.flipped],
                "hold": {"qcrit_fc": {k: q.figure for k, q in self.hold.items()},
                         "min_fc": min_figure(list(self.hold.values())), "top_fc": any_q.top_fc,
                         "steps": any_q.steps, "resolution_fc": any_q.resolution_fc},
                "pair": {"qcrit_fc": {k: q.figure for k, q in self.pair.items()},
                         "same_min_fc": min_figure(same), "opposite_min_fc": min_figure(opp),
                         "top_fc": any_q.top_fc, "steps": any_q.steps,
                         "same_value": [k for k in self.pair if self.pair_same[k]],
                         "listed": [list(p) for p in self.listed_pairs]},
                "window": self.window.as_dict() if self.window is not None else None}


@dataclass
class UpsetFigures:
    cell: str
    corner: str
    netlist: Path
    schematic: bool
    tau_r_ps: float
    tau_f_ps: float
    gate_charge_fc: float
    latches: dict[str, LatchFigures]
    run_dir: Path
    decks: int = 0
    copies: int = 0
    seconds: float = 0.0
    workers: int = 0
    cost: dict = field(default_factory=dict)  # stage -> {runs, points, cpu_s} (StrikeSession.ledger)
    plan: dict = field(default_factory=dict)  # UpsetPlan.as_dict()

    @property
    def gate_ok(self) -> bool:
        return all(lf.gate_ok for lf in self.latches.values())

    def as_dict(self) -> dict:
        """The figures as summary.json stores them: flat for a cell with one storage latch,
        under each latch's name for a cell with several (a flip-flop)."""
        top = {"tau_r_ps": self.tau_r_ps, "tau_f_ps": self.tau_f_ps, "gate_charge_fc": self.gate_charge_fc}
        info = {"cell": self.cell, "corner": self.corner, "netlist": str(self.netlist),
                "schematic": self.schematic,
                "run": {"decks": self.decks, "copies": self.copies, "workers": self.workers,
                        "seconds": round(self.seconds, 1), "cost": dict(self.cost), "plan": dict(self.plan)}}
        if len(self.latches) == 1:
            (name, lf), = self.latches.items()
            return {**lf.as_dict(top), "latch": name, **info}
        out = {**top, "gate_ok": self.gate_ok, "latches": list(self.latches), **info}
        for name, lf in self.latches.items():
            out[name] = lf.as_dict(top)
        return out


def window_latches(plan) -> list[str]:
    """The latches whose closing-edge window is swept: a latch's one latch
    (it closes when its enable falls) and a flip-flop's latch that closes at
    the capturing (rising) clock edge, the master; the slave closes at the
    falling edge, which captures nothing."""
    return [lp.name for lp in plan.latches if lp.control_role != "clock" or lp.close_dir == "rise"]


def upset_figures(kit: Kit, netlist: Path, cell: CellSpec, corner: str, run_dir: Path, workers: int = 4,
                  allow_schematic: bool = False, gate_charge_fc: float = GATE_CHARGE_FC,
                  tau_r_ps: float = TAU_R_PS, tau_f_ps: float = TAU_F_PS, top_fc: float = TOP_FC,
                  steps: int = STEPS, resolution_fc: float = RESOLUTION_FC,
                  window_charge_fc: float = CHARGE_FC,
                  window_ps: tuple[int, int, int] = (FROM_PS, TO_PS, STEP_PS),
                  max_copies: int | None = None, plan: UpsetPlan | None = None) -> UpsetFigures:
    """Hold gate, hold Qcrit per node and value and pair Qcrit of every
    storage latch of ``cell`` at ``corner``, and the closing-edge window
    around the capturing edge (window_latches);
    at most ``workers`` ngspice processes at a time.  ``plan``: how
    (default ``UpsetPlan()``, the fast plan); ``max_copies`` overrides the
    plan's copies per deck."""
    t0 = time.monotonic()
    how = plan if plan is not None else UpsetPlan()
    sess = StrikeSession(kit, netlist, cell, corner, run_dir, workers=workers, allow_schematic=allow_schematic,
                         tau_r_ps=tau_r_ps, tau_f_ps=tau_f_ps,
                         max_copies=how.max_copies if max_copies is None else max_copies, timestep=how.timestep)
    plan = sess.plan
    pr = probe(sess)
    gate = _gate_rows(sess, pr, gate_charge_fc)

    fast = how.method == "fast"
    holds: dict = {}

    def hold(latch: str) -> dict[str, Qcrit]:
        known = {node_key(r.node, r.stored): {gate_charge_fc: r.flipped} for r in gate if r.latch == latch}
        return bisect_many(sess, hold_makers(plan, pr, latch), f"hold_{latch}", top_fc, steps,
                           known=known, resolution_fc=resolution_fc)

    def pair(latch: str) -> dict[str, Qcrit]:
        if fast:  # bracketed from the hold figures (each guess simulated before use)
            return bisect_lattice(sess, pair_makers(plan, pr, latch), f"pair_{latch}", top_fc, steps,
                                  guesses=pair_guesses(plan, latch, holds[latch].result()),
                                  resolution_fc=resolution_fc)
        return bisect_many(sess, pair_makers(plan, pr, latch), f"pair_{latch}", top_fc, steps,
                           resolution_fc=resolution_fc)

    def window(latch: str) -> WindowFigures:
        f, t, s = window_ps
        if fast:
            return closing_window_fast(sess, pr, latch, window_charge_fc, f, t, s, top_fc, steps, resolution_fc,
                                       stride=how.stride, edge_ps=how.edge_ps, refine_fc=how.refine_fc,
                                       gallop=how.gallop)
        return closing_window_dense(sess, pr, latch, window_charge_fc, f, t, s, top_fc, steps, resolution_fc)

    names = [lp.name for lp in plan.latches]
    swept = window_latches(plan)
    with ThreadPoolExecutor(max_workers=3 * len(names)) as ex:
        futs = {}
        for n in names:
            if n in swept:
                futs[("window", n)] = ex.submit(window, n)
            futs[("hold", n)] = holds[n] = ex.submit(hold, n)
        for n in names:
            futs[("pair", n)] = ex.submit(pair, n)
        res = {k: f.result() for k, f in futs.items()}
    latches = {}
    for n in names:
        pairs = pairs_of(plan, n)
        same = {f"{a}+{b}/{s}": same_value(plan, a, b) for s in (0, 1) for a, b in pairs}
        latches[n] = LatchFigures(n, [r for r in gate if r.latch == n], res[("hold", n)], res[("pair", n)],
                                  same, [tuple(p) for p in plan.latch(n).latch.pairs], res.get(("window", n)))
    return UpsetFigures(cell.name, corner, Path(netlist), sess.schematic, tau_r_ps, tau_f_ps, gate_charge_fc,
                        latches, sess.run_dir, sess.decks, sess.copies, time.monotonic() - t0, workers,
                        sess.ledger.as_dict(), how.as_dict())
