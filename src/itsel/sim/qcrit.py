"""Critical charge by bisection: single nodes and node pairs in hold.

Many bisections run side by side: each round puts every still-open bisection's
midpoint into the same ngspice decks (one copy of the cell each).  The number
of steps is fixed (no time limit): on [lo, hi] the final bracket is
(hi - lo) / 2**steps wide.  A bisection whose final bracket is wider than
``resolution_fc`` reports the bracket ``[lo, hi]``, never a number; a
resolved one reports ``hi``, the smallest charge seen to flip (the critical
charge lies in (lo, hi]).  No flip at the top of the bracket: ``None``
("no flip up to top_fc").

Monotone in charge is assumed (more charge on the same node(s) at the same
time flips at least as surely); known outcomes (e.g. the 50 fC gate round)
skip the simulations they decide.

A pair hit puts the same charge on two nodes of one latch at once, each
pushed toward the opposite of its own value.

Two searches give the same figures (``UpsetPlan`` in :mod:`itsel.sim.upset`
picks one): :func:`bisect_many` (the reference: ``steps`` halvings of
[0, top]) and :func:`bisect_lattice`, which finds the same smallest charge of
the lattice top / 2**steps that flips (so the same [lo, hi]) from a smaller
bracket where one is offered and verified: a guess for the upper end is
simulated first and used only if it flips, else the key is searched on
[0, top] like the reference.  The pair search (:func:`pair_guesses`) offers
the lower of the two nodes' own hold figures (a pair hit is the single-node
hit plus a second one pushing the latch the same way; the simulation
decides).
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Sequence

from ..cells import CellSpec
from ..errors import ItselError
from ..kit import Kit
from .strike import CellPlan, Probe, Strike, StrikeSession, TAU_F_PS, TAU_R_PS, probe

TOP_FC = 200.0        # top of every Qcrit bisection
STEPS = 8             # bisection steps on [0, TOP_FC]: 0.78 fC
RESOLUTION_FC = 1.0   # a final bracket wider than this is reported as [lo, hi]


@dataclass(frozen=True)
class Qcrit:
    key: str
    lo_fc: float                # largest charge known not to flip
    hi_fc: float | None         # smallest charge seen to flip; None: none up to top
    top_fc: float
    steps: int
    resolution_fc: float = RESOLUTION_FC

    @property
    def resolved(self) -> bool:
        return self.hi_fc is None or self.hi_fc - self.lo_fc <= self.resolution_fc + 1e-12

    @property
    def figure(self):
        """float (resolved), None (no flip up to top) or [lo, hi] (not resolved)."""
        if self.hi_fc is None:
            return None
        if self.resolved:
            return self.hi_fc
        return [self.lo_fc, self.hi_fc]

    @property
    def upper(self) -> float:
        return math.inf if self.hi_fc is None else self.hi_fc


def min_figure(items: Sequence[Qcrit]):
    """The weakest entry's figure (smallest upper end); None if none flips."""
    flips = [q for q in items if q.hi_fc is not None]
    if not flips:
        return None
    return min(flips, key=lambda q: (q.hi_fc, q.key)).figure


class _Known:
    """Outcomes known per charge for one bisection (monotone in charge)."""

    def __init__(self, facts: dict[float, bool] | None = None):
        self.facts = dict(facts or {})

    def decide(self, q: float) -> bool | None:
        if any(f and c <= q + 1e-12 for c, f in self.facts.items()):
            return True
        if any((not f) and c >= q - 1e-12 for c, f in self.facts.items()):
            return False
        return None


def bisect_many(session: StrikeSession, makers: dict[str, Callable[[float], Strike]], tag: str,
                top_fc: float = TOP_FC, steps: int = STEPS, lo_fc: float = 0.0,
                known: dict[str, dict[float, bool]] | None = None,
                resolution_fc: float = RESOLUTION_FC) -> dict[str, Qcrit]:
    """One bisection per key on [lo_fc, top_fc], ``steps`` steps, all keys
    side by side.  ``makers[key](charge)`` gives that key's strike."""
    if steps < 0:
        raise ItselError("a bisection needs a non-negative number of steps")
    if not (0.0 <= lo_fc < top_fc):
        raise ItselError(f"qcrit bracket must satisfy 0 <= lo < top (got {lo_fc}, {top_fc})")
    kn = {k: _Known((known or {}).get(k)) for k in makers}

    def ask(pending: dict[str, float], name: str) -> dict[str, bool]:
        out: dict[str, bool] = {}
        sim = []
        for k, q in pending.items():
            d = kn[k].decide(q)
            if d is None:
                sim.append(k)
            else:
                out[k] = d
        if not sim:
            return out
        for k, o in zip(sim, session.run([makers[k](pending[k]) for k in sim], name)):
            out[k] = o.flipped
            kn[k].facts[pending[k]] = o.flipped
        return out

    top = ask({k: top_fc for k in makers}, f"{tag}_top")
    if lo_fc > 0.0:
        low = ask({k: lo_fc for k in makers if top[k]}, f"{tag}_lo")
        bad = [k for k, f in low.items() if f]
        if bad:
            raise ItselError(f"{session.cell.name}: {', '.join(bad)} flip already at lo={lo_fc} fC; "
                             f"lower the bracket")
    br = {k: [lo_fc, top_fc] for k in makers if top[k]}
    for i in range(steps):
        mids = {k: 0.5 * (lo + hi) for k, (lo, hi) in br.items()}
        for k, f in ask(mids, f"{tag}_s{i + 1:02d}").items():
            br[k][1 if f else 0] = mids[k]
    return {k: Qcrit(k, br[k][0] if k in br else top_fc, br[k][1] if k in br else None, top_fc, steps,
                     resolution_fc) for k in makers}


def bisect_lattice(session: StrikeSession, makers: dict[str, Callable[[float], Strike]], tag: str,
                   top_fc: float = TOP_FC, steps: int = STEPS, guesses: dict[str, float] | None = None,
                   known: dict[str, dict[float, bool]] | None = None,
                   resolution_fc: float = RESOLUTION_FC) -> dict[str, Qcrit]:
    """The figures of :func:`bisect_many` on [0, top_fc]: per key the smallest
    charge k * top_fc / 2**steps (0 < k <= 2**steps) that flips, by bisection
    on k.  ``guesses[key]`` (fC): an upper end tried first (rounded up to the
    lattice); a guess that does not flip is dropped and the key starts from
    the top like the reference.  ``known`` outcomes are not simulated."""
    if steps < 0:
        raise ItselError("a bisection needs a non-negative number of steps")
    unit = top_fc / 2 ** steps
    k_top = 2 ** steps
    kn = {k: _Known((known or {}).get(k)) for k in makers}

    def ask(pending: dict[str, int], name: str) -> dict[str, bool]:
        out: dict[str, bool] = {}
        sim = []
        for k, i in pending.items():
            d = kn[k].decide(i * unit)
            if d is None:
                sim.append(k)
            else:
                out[k] = d
        for k, o in zip(sim, session.run([makers[k](pending[k] * unit) for k in sim], name) if sim else []):
            out[k] = o.flipped
            kn[k].facts[pending[k] * unit] = o.flipped
        return out

    guess = {k: min(k_top, max(1, math.ceil(g / unit - 1e-9))) for k, g in (guesses or {}).items()
             if k in makers and g is not None and g < top_fc}
    br: dict[str, list[int]] = {}
    for k, f in ask(guess, f"{tag}_guess").items():
        if f:
            br[k] = [0, guess[k]]
    rest = [k for k in makers if k not in br]
    for k, f in ask({k: k_top for k in rest}, f"{tag}_top").items():
        if f:
            br[k] = [0, k_top]
    i = 0
    while any(hi - lo > 1 for lo, hi in br.values()):
        i += 1
        mids = {k: (lo + hi) // 2 for k, (lo, hi) in br.items() if hi - lo > 1}
        for k, f in ask(mids, f"{tag}_s{i:02d}").items():
            br[k][1 if f else 0] = mids[k]
    return {k: Qcrit(k, br[k][0] * unit if k in br else top_fc, br[k][1] * unit if k in br else None, top_fc,
                     steps, resolution_fc) for k in makers}


def pair_guesses(plan: CellPlan, latch: str, hold: dict[str, Qcrit]) -> dict[str, float]:
    """Pair key -> the lower of its two nodes' hold figures (upper ends) for the
    same stored value; pairs whose nodes do not flip up to the top get none."""
    out = {}
    for s in (0, 1):
        for a, b in pairs_of(plan, latch):
            ups = [q.hi_fc for q in (hold.get(node_key(a, s)), hold.get(node_key(b, s)))
                   if q is not None and q.hi_fc is not None]
            if ups:
                out[pair_key(a, b, s)] = min(ups)
    return out


# ---------------------------------------------------------------------------
# hold: single nodes and pairs
# ---------------------------------------------------------------------------
def node_key(node: str, stored: int) -> str:
    return f"{node}/{stored}"


def pair_key(a: str, b: str, stored: int) -> str:
    return f"{a}+{b}/{stored}"


def pairs_of(plan: CellPlan, latch: str) -> list[tuple[str, str]]:
    """The pairs listed in the data first, then every other two-node combination of the latch."""
    lp = plan.latch(latch)
    listed = [tuple(p) for p in lp.latch.pairs]
    seen = {frozenset(p) for p in listed}
    rest = [(a, b) for a, b in itertools.combinations(lp.latch.node_names, 2) if frozenset((a, b)) not in seen]
    return listed + rest


def hold_makers(plan: CellPlan, pr: Probe, latch: str) -> dict[str, Callable[[float], Strike]]:
    lp = plan.latch(latch)
    return {node_key(n, s): (lambda q, n=n, s=s: pr.hold_strike(plan, latch, s, ((n, q),), f"{n}/{s}"))
            for s in (0, 1) for n in lp.latch.node_names}


def pair_makers(plan: CellPlan, pr: Probe, latch: str) -> dict[str, Callable[[float], Strike]]:
    return {pair_key(a, b, s): (lambda q, a=a, b=b, s=s:
                                pr.hold_strike(plan, latch, s, ((a, q), (b, q)), f"{a}+{b}/{s}"))
            for s in (0, 1) for a, b in pairs_of(plan, latch)}


def same_value(plan: CellPlan, a: str, b: str) -> bool:
    pol = plan.cell.storage_polarity()
    return pol[a] == pol[b]


# ---------------------------------------------------------------------------
# the former single-bisection API (one node, one value, in hold)
# ---------------------------------------------------------------------------
@dataclass
class QcritResult:
    qcrit_fc: float       # smallest charge found to flip (math.inf: none up to hi_fc)
    node: str
    stored: int
    node_value: int
    corner: str
    tau_r_ps: float
    tau_f_ps: float
    steps: int
    lo_fc: float          # largest charge found not to flip
    hi_fc: float


def qcrit_search(kit: Kit, netlist: Path, cell: CellSpec, corner: str, node: str, stored: int,
                 run_dir: Path, steps: int = 10, hi_fc: float = TOP_FC, lo_fc: float = 0.0,
                 tau_r_ps: float = TAU_R_PS, tau_f_ps: float = TAU_F_PS, nodes: Sequence[str] | None = None,
                 allow_schematic: bool = False, workers: int = 1) -> QcritResult:
    """Critical charge of one storage node holding the value implied by
    ``stored`` (in the hold state of its latch), by bisection on
    [lo_fc, hi_fc] with ``steps`` steps.  ``nodes`` is accepted for
    compatibility and must name storage nodes (the cell's data decide)."""
    sess = StrikeSession(kit, netlist, cell, corner, run_dir, workers=workers, allow_schematic=allow_schematic,
                         tau_r_ps=tau_r_ps, tau_f_ps=tau_f_ps)
    plan = sess.plan
    unknown = [n for n in (list(nodes or []) + [node]) if n not in plan.nodes]
    if unknown:
        raise ItselError(f"{cell.name}: {', '.join(unknown)} not among the storage nodes of its data "
                         f"({', '.join(plan.nodes)})")
    latch = next(lp.name for lp in plan.latches if node in lp.latch.node_names)
    pr = probe(sess)
    key = node_key(node, stored)
    r = bisect_many(sess, {key: hold_makers(plan, pr, latch)[key]}, "qcrit", top_fc=hi_fc, steps=steps,
                    lo_fc=lo_fc, resolution_fc=math.inf)[key]
    nv = plan.expected(stored)[node]
    if r.hi_fc is None:
        return QcritResult(math.inf, node, stored, nv, corner, tau_r_ps, tau_f_ps, steps, hi_fc, hi_fc)
    return QcritResult(r.hi_fc, node, stored, nv, corner, tau_r_ps, tau_f_ps, steps, r.lo_fc, r.hi_fc)


def qcrit(kit: Kit, netlist: Path, cell: CellSpec, corner: str, node: str, stored: int,
          run_dir: Path, steps: int = 10, **kw) -> float:
    """Critical charge in fC (bisection, ``steps`` fixed); math.inf when even
    ``hi_fc`` (default TOP_FC) does not flip the cell."""
    return qcrit_search(kit, netlist, cell, corner, node, stored, run_dir, steps=steps, **kw).qcrit_fc
