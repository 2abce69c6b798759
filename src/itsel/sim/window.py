"""The closing-edge window of a storage latch.

A latch is not only hit in hold: a hit while it is closing can be captured.
For each storage latch of a cell, its closing edge is its control pin moving
to the latch's hold value (``holds_when`` in the data):

  * a latch cell: the enable's falling edge;
  * a flip-flop: the master (holding while the clock is high) closes at the
    rising clock edge, the capturing edge; the slave (holding while the clock
    is low) closes at the falling edge.  Each latch has its own window.

The data pin carries the stored value all along; strike times are offsets
from the edge's 50 % time at the control pin, measured through the same
driver in the probe run (no hit; a hit before the edge couples into the pin
and moves its crossing by a few ps, recorded as ``edge_shift_ps``; a hit
after it must find the edge where the probe did, within ``EDGE_TOL_PS``;
every strike's run must measure that edge, or the window raises):
``FROM_PS`` .. ``TO_PS`` in ``STEP_PS`` steps,
every storage node of the latch, both stored values, ``charge_fc`` each.
A strike *flips* when q/qn or any storage node ends at the wrong value after
settling.  Reported: every flipping (node, stored, offset), the span of
flipping offsets, and the lowest single-node critical charge over the window:
a bisection on charge (same top and steps as the hold figures) of the
predicate "some strike point of the window flips", each step simulating only
the points that flipped at the current upper bound (monotone in charge: the
weakest point is always among them, so the result is exact to the step).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..errors import ItselError
from .qcrit import RESOLUTION_FC, STEPS, TOP_FC
from .strike import CellPlan, Probe, StrikeSession

FROM_PS = -500
TO_PS = 100
STEP_PS = 10
CHARGE_FC = 50.0
EDGE_TOL_PS = 1.0   # a strike after the edge must land within this of its offset from the probe's edge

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
                "simulated": self.simulated, "edge_error_ps": round(self.edge_error_ps, 2),
                "edge_shift_ps": round(self.edge_shift_ps, 2)}


def window_points(plan: CellPlan, latch: str, from_ps: int = FROM_PS, to_ps: int = TO_PS,
                  step_ps: int = STEP_PS) -> list[Point]:
    nodes = plan.latch(latch).latch.node_names
    return [(n, s, t) for s in (0, 1) for n in nodes for t in range(from_ps, to_ps + 1, step_ps)]


def closing_window(session: StrikeSession, pr: Probe, latch: str, charge_fc: float = CHARGE_FC,
                   from_ps: int = FROM_PS, to_ps: int = TO_PS, step_ps: int = STEP_PS,
                   top_fc: float = TOP_FC, steps: int = STEPS,
                   resolution_fc: float = RESOLUTION_FC) -> WindowFigures:
    plan = session.plan
    lp = plan.latch(latch)
    points = window_points(plan, latch, from_ps, to_ps, step_ps)
    wf = WindowFigures(latch, lp.control_pin, lp.close_dir, charge_fc, from_ps, to_ps, step_ps,
                       top_fc=top_fc, steps=steps, resolution_fc=resolution_fc, points=len(points))
    tag = f"win_{latch}"

    def flipped(pts: list[Point], q: float, name: str) -> list[Point]:
        strikes = [pr.edge_strike(plan, latch, s, t, ((n, q),), f"{n}/{s}@{t}") for n, s, t in pts]
        wf.simulated += len(strikes)
        outs = session.run(strikes, name)
        for (n, s, t), o in zip(pts, outs):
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
        return [p for p, o in zip(pts, outs) if o.flipped]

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
    wf.at = sorted(S, key=lambda p: (lp.latch.node_names.index(p[0]), p[1], p[2]))[0]
    return wf
