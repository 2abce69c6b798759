"""The closing-edge window of a storage latch.

A latch is not only hit in hold: a hit while it is closing can be captured.
For each storage latch of a cell, its closing edge is its control pin moving
to the latch's hold value (``holds_when`` in the data):

  * a latch cell: the enable's falling edge;
  * a flip-flop: the master (holding while the clock is high) closes at the
    rising clock edge, the capturing edge; the slave (holding while the clock
    is low) closes at the falling edge.  Each latch has its own window; the
    upset figures sweep those of :func:`itsel.sim.upset.window_latches` (a
    flip-flop's master alone, at the capturing edge: the slave's window at
    the falling edge is not swept).

The data pin carries the stored value all along; strike times are offsets
from the edge's 50 % time at the control pin, measured through the same
driver in the probe run (no hit; a hit before the edge couples into the pin
and moves its crossing by a few ps, recorded as ``edge_shift_ps``; a hit
after it must find the edge where the probe did, within ``EDGE_TOL_PS``;
every strike's run must measure that edge, or the window raises):
``FROM_PS`` .. ``TO_PS`` in ``STEP_PS`` steps,
every storage node of the latch and every net that writes one (the cell
data's ``write_nets``: a strike on a write net while the latch closes can be
captured as well), both stored values, ``charge_fc`` each.
A strike *flips* when q/qn or any storage node ends at the wrong value after
settling.  Reported: every flipping (node, stored, offset), the span of
flipping offsets, and the lowest single-node critical charge over the window:
a bisection on charge (same top and steps as the hold figures) of the
predicate "some strike point of the window flips", each step simulating only
the points that flipped at the current upper bound (monotone in charge: the
weakest point is always among them, so the result is exact to the step).

Two searches give these figures (``UpsetPlan`` in :mod:`itsel.sim.upset`
picks one; both take the same grid ``FROM_PS``..``TO_PS`` by ``STEP_PS``):

* :func:`closing_window_dense` (the reference): every grid point at
  ``charge_fc``, then the charge bisection above over every grid point.
* :func:`closing_window_fast`: every ``stride``-th grid point (and the last)
  at ``charge_fc``; each end of the flip span by bisection on the strike time
  between the outermost coarse point that flips and its outer neighbour (for
  every (node, stored) whose coarse flips reach that far), to ``edge_ps``
  (flips and span: the simulated points that flipped; span ends to
  ``edge_ps`` instead of ``STEP_PS``).  The lowest Qcrit:
  the same smallest charge of the bisection's lattice (top / 2**steps) that
  flips some grid point, found (a) over the coarse points, down from
  ``charge_fc`` in growing steps when something flips there, else with the
  top first (every coarse point at the top, and when none flips there every
  other grid point at the top: when none flips, there is no Qcrit up to the
  top; else up from ``charge_fc`` in growing steps over the points that
  flipped at the top, the only ones that can flip below it), then bisecting, each step simulating only the points that flipped at
  the current upper bound; (b) over the grid points between the coarse
  neighbours of every coarse point not known to hold at ``hi + refine_fc``,
  the same way down from (a)'s bracket (a coarse point not yet seen to
  flip or hold there is simulated at ``hi + refine_fc`` first).  A weakest point between two coarse
  points lies there when each (node, stored)'s Qcrit has one valley over the
  window whose floor is within ``refine_fc`` of its coarse samples' lowest;
  a flip region narrower than the coarse step can be missed by the scan,
  except where it holds the weakest point: when that point flips at
  ``charge_fc`` (simulated) outside the scan's span, the span's ends around
  it are bisected too.
  The agreement with the dense search is a test (tests/test_upset_fast.py).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..errors import ItselError
from .qcrit import RESOLUTION_FC, STEPS, TOP_FC
from .strike import CellPlan, Probe, StrikeSession

FROM_PS = -500
TO_PS = 100
STEP_PS = 10
CHARGE_FC = 50.0
EDGE_TOL_PS = 1.0   # a strike after the edge must land within this of its offset from the probe's edge
STRIDE = 4          # fast: the scan simulates every STRIDE-th grid point (and the last)
EDGE_RES_PS = 1     # fast: span edges bisected on the strike time to this
REFINE_FC = 2.5     # fast: grid points next to coarse points possibly within this of the lowest are searched
GALLOP = 8          # fast: first move from charge_fc, in lattice steps (then doubling)

Point = tuple[str, int, int]  # (node, stored, offset ps)


@dataclass
class WindowFigures:
    latch: str
    control_pin: str
    edge: str                    # "rise" | "fall" of the control pin
    charge_fc: float
    from_ps: int
    to_ps: int
    step_ps: int
    flips: list[Point] = field(default_factory=list)
    lo_fc: float = 0.0           # qcrit bracket: no point flips at lo_fc ...
    hi_fc: float | None = None   # ... some point flips at hi_fc (None: none up to top)
    at: Point | None = None      # a weakest point (flips at hi_fc)
    top_fc: float = TOP_FC
    steps: int = STEPS
    resolution_fc: float = RESOLUTION_FC
    points: int = 0
    simulated: int = 0           # strikes simulated for this window
    method: str = "dense"        # dense | fast (see the module doc)
    scan_step_ps: int = 0        # fast: the coarse scan's step (dense: step_ps)
    edge_ps: int = 0             # fast: resolution of the span edges (dense: step_ps)
    edge_error_ps: float = 0.0   # strikes after the edge: largest |actual - stated| offset
    edge_shift_ps: float = 0.0   # strikes before it: largest move of the pin's 50 % time (coupling)

    @property
    def flip_span_ps(self) -> list[int] | None:
        if not self.flips:
            return None
        ts = [t for _, _, t in self.flips]
        return [min(ts), max(ts)]

    @property
    def qcrit_figure(self):
        if self.hi_fc is None:
            return None
        if self.hi_fc - self.lo_fc <= self.resolution_fc + 1e-12:
            return self.hi_fc
        return [self.lo_fc, self.hi_fc]

    def as_dict(self) -> dict:
        return {"from_ps": self.from_ps, "to_ps": self.to_ps, "step_ps": self.step_ps,
                "charge_fc": self.charge_fc, "flip_span_ps": self.flip_span_ps,
                "flips": [[n, s, t] for n, s, t in self.flips],
                "qcrit_min_fc": self.qcrit_figure,
                "qcrit_min_at": (None if self.at is None else
                                 {"node": self.at[0], "stored": self.at[1], "t_ps": self.at[2]}),
                "top_fc": self.top_fc, "steps": self.steps,
                "edge": f"{self.control_pin} {self.edge}", "points": self.points,
                "simulated": self.simulated, "method": self.method,
                "scan_step_ps": self.scan_step_ps or self.step_ps, "edge_ps": self.edge_ps or self.step_ps,
                "edge_error_ps": round(self.edge_error_ps, 2),
                "edge_shift_ps": round(self.edge_shift_ps, 2)}


def window_points(plan: CellPlan, latch: str, from_ps: int = FROM_PS, to_ps: int = TO_PS,
                  step_ps: int = STEP_PS) -> list[Point]:
    nodes = plan.latch(latch).strike_targets
    return [(n, s, t) for s in (0, 1) for n in nodes for t in range(from_ps, to_ps + 1, step_ps)]


class _Strikes:
    """Runs closing-edge strikes of one latch and checks every strike's edge;
    keeps every outcome (point, charge) -> flipped."""

    def __init__(self, session: StrikeSession, pr: Probe, latch: str, wf: WindowFigures):
        self.session, self.pr, self.latch, self.wf = session, pr, latch, wf
        self.plan = session.plan
        self.lp = self.plan.latch(latch)
        self.seen: dict[tuple[Point, float], bool] = {}

    def flipped(self, pts: list[Point], q: float, name: str) -> list[Point]:
        session, wf, lp, latch, plan = self.session, self.wf, self.lp, self.latch, self.plan
        todo = [p for p in dict.fromkeys(pts) if (p, q) not in self.seen]
        strikes = [self.pr.edge_strike(plan, latch, s, t, ((n, q),), f"{n}/{s}@{t}") for n, s, t in todo]
        wf.simulated += len(strikes)
        outs = session.run(strikes, name)
        for (n, s, t), o in zip(todo, outs):
            if o.edge_ns is None:  # no edge: neither the landing check nor the offset can be trusted
                raise ItselError(f"closing-edge window of latch {latch} ({session.cell.name}): ngspice measured "
                                 f"no closing edge of the {lp.control_pin} pin for strike {n}/{s} at {t} ps "
                                 f"(its edge measurement is missing or failed); see {o.deck}")
            err = (o.strike.t_ns - o.edge_ns) * 1e3 - t
            if t > 0:  # the edge was over before the hit: it must be where the probe saw it
                wf.edge_error_ps = max(wf.edge_error_ps, abs(err))
                if abs(err) > EDGE_TOL_PS:
                    raise ItselError(f"{session.cell.name}: strike {n}/{s} meant {t} ps after the closing "
                                     f"edge landed {t + err:.2f} ps after it; see {o.deck}")
            else:      # a hit before the edge couples into the control pin and moves it a little
                wf.edge_shift_ps = max(wf.edge_shift_ps, abs(err))
            self.seen[((n, s, t), q)] = o.flipped
        return [p for p in pts if self.seen[(p, q)]]

    def flips_at(self, q: float) -> list[Point]:
        """Every simulated point that flipped at charge ``q``, by (net, stored) as the data list them
        (storage nodes, then write nets), then time."""
        names = self.lp.strike_targets
        return sorted({p for (p, c), f in self.seen.items() if f and c == q},
                      key=lambda p: (p[1], names.index(p[0]), p[2]))

    def weakest(self, pts: list[Point]) -> Point:
        names = self.lp.strike_targets
        return sorted(pts, key=lambda p: (names.index(p[0]), p[1], p[2]))[0]


def _new_figures(session: StrikeSession, latch: str, charge_fc, from_ps, to_ps, step_ps, top_fc, steps,
                 resolution_fc, points: int, method: str) -> WindowFigures:
    lp = session.plan.latch(latch)
    return WindowFigures(latch, lp.control_pin, lp.close_dir, charge_fc, from_ps, to_ps, step_ps,
                         top_fc=top_fc, steps=steps, resolution_fc=resolution_fc, points=points, method=method)


def closing_window_dense(session: StrikeSession, pr: Probe, latch: str, charge_fc: float = CHARGE_FC,
                         from_ps: int = FROM_PS, to_ps: int = TO_PS, step_ps: int = STEP_PS,
                         top_fc: float = TOP_FC, steps: int = STEPS,
                         resolution_fc: float = RESOLUTION_FC) -> WindowFigures:
    """The reference: every grid point at ``charge_fc``, then the charge
    bisection over every grid point (see the module doc)."""
    points = window_points(session.plan, latch, from_ps, to_ps, step_ps)
    wf = _new_figures(session, latch, charge_fc, from_ps, to_ps, step_ps, top_fc, steps, resolution_fc,
                      len(points), "dense")
    run = _Strikes(session, pr, latch, wf)
    tag = f"win_{latch}"
    flipped = run.flipped

    scan = flipped(points, charge_fc, f"{tag}_scan")
    wf.flips = scan
    # bisection on [0, top] over the predicate "some point flips"; S: the points
    # that flipped at the upper bound hi (None: hi = top, not simulated yet)
    lo, hi = 0.0, top_fc
    S: list[Point] | None = scan or None
    known_true = charge_fc if scan else None   # every charge >= it flips some point of `scan`
    known_false = -1.0 if scan else charge_fc  # no point flips at or below it
    for i in range(steps):
        mid = 0.5 * (lo + hi)
        if known_true is not None and mid >= known_true:
            hi = mid          # S stays: the points that flipped at known_true <= mid
            continue
        if mid <= known_false:
            lo = mid
            continue
        got = flipped(points if S is None else S, mid, f"{tag}_s{i + 1:02d}")
        if got:
            hi, S = mid, got
        else:
            lo = mid
    if S is None:  # nothing flipped at any charge tried: try the top itself
        S = flipped(points, top_fc, f"{tag}_top") or None
        if S is None:
            wf.lo_fc, wf.hi_fc = top_fc, None
            return wf
    wf.lo_fc, wf.hi_fc = lo, hi
    wf.at = run.weakest(S)
    return wf


def _lattice_min(run: _Strikes, points: list[Point], k_top: int, unit: float, tag: str,
                 k_false: int = 0, k_true: int | None = None, S: list[Point] | None = None,
                 gallop: int = GALLOP) -> tuple[int, int | None, list[Point]]:
    """Smallest lattice index k (charge k * unit, 0 < k <= k_top) at which some
    of ``points`` flips, given: none flips at k_false, ``S`` (a subset) all
    flip at k_true (None: unknown).  Moves from the known side in steps of
    ``gallop``, 2 gallop, ... lattice steps, then bisects; each simulation
    only of the points that flipped at the current upper bound.  Returns
    (k_lo, k_hi, S at k_hi); k_hi None: none flips up to k_top."""
    n = 0

    def ask(pts: list[Point], k: int) -> list[Point]:
        nonlocal n
        n += 1
        return run.flipped(pts, k * unit, f"{tag}_s{n:02d}")

    if k_true is None:  # upward from k_false until something flips
        j = gallop
        while True:
            k = min(k_false + j, k_top)
            got = ask(points, k)
            if got:
                k_true, S = k, got
                break
            k_false = k
            if k == k_top:
                return k_top, None, []
            j *= 2
    else:               # downward from k_true until nothing flips
        j = gallop
        while k_true - k_false > 1:
            k = max(k_true - j, k_false + 1)
            got = ask(S, k)
            if got:
                k_true, S = k, got
                j *= 2
            else:
                k_false = k
                break
    while k_true - k_false > 1:
        k = (k_true + k_false) // 2
        got = ask(S, k)
        if got:
            k_true, S = k, got
        else:
            k_false = k
    return k_false, k_true, S


def bisect_edges(run: _Strikes, brackets: list[list], charge_fc: float, edge_ps: int, tag: str) -> None:
    """Bisection on the strike time, all brackets side by side: each
    [node, stored, t that flips, t that holds] (ps) narrowed in place until its
    two times are at most ``edge_ps`` apart; the midpoint replaces the end
    with its own outcome."""
    i = 0
    while any(abs(e[2] - e[3]) > edge_ps for e in brackets):
        i += 1
        ask = [e for e in brackets if abs(e[2] - e[3]) > edge_ps]
        mids = [(e[0], e[1], (e[2] + e[3]) // 2) for e in ask]
        got = set(run.flipped(mids, charge_fc, f"{tag}_s{i:02d}"))
        for e, m in zip(ask, mids):
            e[2 if m in got else 3] = m[2]


def closing_window_fast(session: StrikeSession, pr: Probe, latch: str, charge_fc: float = CHARGE_FC,
                        from_ps: int = FROM_PS, to_ps: int = TO_PS, step_ps: int = STEP_PS,
                        top_fc: float = TOP_FC, steps: int = STEPS, resolution_fc: float = RESOLUTION_FC,
                        stride: int = STRIDE, edge_ps: int = EDGE_RES_PS,
                        refine_fc: float = REFINE_FC, gallop: int = GALLOP) -> WindowFigures:
    """The figures of :func:`closing_window_dense` with fewer strikes (see the
    module doc): a coarse scan, span edges by bisection on the strike time,
    the lowest Qcrit on the same charge lattice over the coarse points and then
    the grid points next to the weak ones."""
    if stride < 1 or edge_ps < 1:
        raise ItselError(f"fast window: stride and edge_ps must be >= 1 (got {stride}, {edge_ps})")
    plan = session.plan
    lp = plan.latch(latch)
    grid = list(range(from_ps, to_ps + 1, step_ps))
    coarse_t = grid[::stride] + ([grid[-1]] if (len(grid) - 1) % stride else [])
    combos = [(n, s) for s in (0, 1) for n in lp.strike_targets]
    wf = _new_figures(session, latch, charge_fc, from_ps, to_ps, step_ps, top_fc, steps, resolution_fc,
                      len(grid) * len(combos), "fast")
    wf.scan_step_ps, wf.edge_ps = step_ps * stride, edge_ps
    run = _Strikes(session, pr, latch, wf)
    tag = f"win_{latch}"
    coarse = [(n, s, t) for n, s in combos for t in coarse_t]
    in_coarse = set(coarse)

    # 1. the coarse scan; 2. the span's edges by bisection on the strike time, in
    # the gap before the first coarse flip (after the last) of every (node,
    # stored) whose first (last) coarse flip is the earliest (latest): no other
    # can flip earlier (later) than the coarse point before (after) that gap
    scan = set(run.flipped(coarse, charge_fc, f"{tag}_scan"))
    open_: list[list] = []  # [node, stored, t flips, t holds]
    hit = {c: [t for t in coarse_t if (*c, t) in scan] for c in combos}
    if scan:
        first = min(ts[0] for ts in hit.values() if ts)
        last = max(ts[-1] for ts in hit.values() if ts)
        for (n, s), ts in hit.items():
            if ts and ts[0] == first and first != coarse_t[0]:
                open_.append([n, s, first, coarse_t[coarse_t.index(first) - 1]])
            if ts and ts[-1] == last and last != coarse_t[-1]:
                open_.append([n, s, last, coarse_t[coarse_t.index(last) + 1]])
    bisect_edges(run, open_, charge_fc, edge_ps, f"{tag}_edge")
    wf.flips = run.flips_at(charge_fc)

    # 3. the lowest Qcrit over the grid, on the bisection's charge lattice
    unit = top_fc / 2 ** steps
    k_top = 2 ** steps
    kc = charge_fc / unit
    S0 = [p for p in coarse if p in scan]
    if S0 and kc <= k_top:   # every lattice charge >= charge_fc flips the points of S0
        lo, hi, S = _lattice_min(run, coarse, k_top, unit, f"{tag}_q", 0, math.ceil(kc - 1e-9), S0, gallop)
    elif not S0 and kc >= k_top:  # nothing flips at or below charge_fc >= top
        lo, hi, S = k_top, None, []
    else:                    # nothing flips at or below charge_fc (or nothing is known below the top):
        # the top first; nothing flips there: none up to the top, else upward from charge_fc over the
        # points that flipped at the top (monotone in charge: no other can flip below it)
        k0 = math.floor(kc + 1e-9) if not S0 else 0
        S_top = run.flipped(coarse, top_fc, f"{tag}_top")
        if not S_top:  # every other grid time at the top too (a valley narrower than the coarse step)
            S_top = run.flipped([(n, s, t) for n, s in combos for t in grid if (n, s, t) not in in_coarse],
                                top_fc, f"{tag}_top_grid")
        if not S_top:
            lo, hi, S = k_top, None, []
        else:
            lo, hi, S = _lattice_min(run, S_top, k_top, unit, f"{tag}_q", max(0, k0), None, None, gallop)
    if hi is None:
        wf.lo_fc, wf.hi_fc = top_fc, None
        return wf
    # 3b. the grid points between the coarse neighbours of every coarse point not
    # known to hold at hi + refine_fc (on the lattice, rounded down)
    limit = hi + max(1, math.floor(refine_fc / unit + 1e-9))
    held: dict[Point, int] = {}  # point -> largest lattice index known not to flip it
    for (p, q), f in run.seen.items():
        if not f:
            held[p] = max(held.get(p, -1), math.floor(q / unit + 1e-9))
    maybe = [p for p in coarse if held.get(p, -1) < limit]
    # those not yet seen to flip at or below the limit: simulated at the limit (the ones that hold are not weak)
    flips_by = {p for (p, q), f in run.seen.items() if f and q <= limit * unit + 1e-9}
    check = [p for p in maybe if p not in flips_by]
    weak = [p for p in maybe if p in flips_by]
    if check and limit <= k_top:
        weak += run.flipped(check, limit * unit, f"{tag}_limit")
    near: list[Point] = []
    for n, s, t in weak:
        near += [(n, s, u) for u in grid if abs(u - t) < stride * step_ps and (n, s, u) not in in_coarse]
    near = list(dict.fromkeys(near))
    if near and lo > 0:
        got = run.flipped(near, lo * unit, f"{tag}_near")
        if got:
            lo, hi, S = _lattice_min(run, near, k_top, unit, f"{tag}_near", 0, lo, got, gallop)
    wf.lo_fc, wf.hi_fc = lo * unit, hi * unit
    wf.at = run.weakest(S)
    # 4. a weakest point that flips at charge_fc outside the scan's span (a flip
    # region narrower than the coarse step): simulated at charge_fc, then the
    # span's edges around it by bisection, towards its coarse neighbours
    if hi * unit <= charge_fc + 1e-9:
        n, s, t = wf.at
        span = wf.flip_span_ps
        if (span is None or not span[0] <= t <= span[1]) and run.flipped([wf.at], charge_fc, f"{tag}_at"):
            below = [u for u in coarse_t if u < t]
            above = [u for u in coarse_t if u > t]
            more = []
            if below and (span is None or t < span[0]) and not run.seen[((n, s, below[-1]), charge_fc)]:
                more.append([n, s, t, below[-1]])
            if above and (span is None or t > span[1]) and not run.seen[((n, s, above[0]), charge_fc)]:
                more.append([n, s, t, above[0]])
            bisect_edges(run, more, charge_fc, edge_ps, f"{tag}_edge_at")
            wf.flips = run.flips_at(charge_fc)
    return wf
