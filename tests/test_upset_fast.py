"""The fast upset plan (UpsetPlan(), the product's default) against the dense
reference (UpsetPlan.dense(): 5 ps steps over every run, [0, top]
bisections, every grid point of the closing-edge window).

Agreement, as checked by :func:`problems` (the same for every case):

* gate_ok, and every hold and pair Qcrit (per node or pair and stored value)
  and the pair same-/opposite-value minima: both "no flip up to the top" or
  within one bisection step (top 200 fC / 2**8);
* the window's lowest Qcrit within one bisection step;
* the window's flip span: both none, or each end of the fast span (its
  edges bisected to 1 ps) within the dense scan's step of the dense end, on
  the side the grids allow (a dense end is a grid point that flips, so it
  lies at most one step inside the fast end and never outside it).

Compared subset (the dense window scan is the expensive part; both plans get
exactly the same inputs, only the plan differs): the whole upset_figures
(gate, probe, hold and pair Qcrit with top 200 fC and 8 steps) with the
window reduced to a fixed grid per cell: dice_lat_x1 (the main build's
extraction) -200..-40 ps by 10 ps (where the earlier design, X0 and X2
written from one net, flipped; the present one, each storage node and write
net struck, flips nowhere in it up to 200 fC), the kit's sg13g2_dlhq_1 (the kit's
schematic SPICE netlist, allow_schematic) -400..100 ps by 20 ps (its span's
lower end and its hold flips at the upper end lie inside); each at
typ_1p20V_25C and slow_1p08V_125C.  The fast window keeps its defaults (every
4th grid point scanned, span ends to 1 ps).  The dense figures are committed
references (tests/cases/refs/upset_dense*.json, tests/reference.py), bound
by hashes to the netlist, the cell's data, the corner's models, the plan, the
arguments and the code of itsel.sim (docstrings aside); the fast figures are
simulated in every run.  The fast plan must cost fewer time points than the
dense one (counts, never CPU seconds).

The planted bug (tests/cases/faults/upset_fast.py): a window bisection that
keeps the wrong half of its bracket, put in the place of
itsel.sim.window.bisect_edges for one test, must make the check fail, on a
made-up cell and on sg13g2_dlhq_1's simulation at slow (window alone,
-370..130 ps by 20 ps: its span's lower edge between two coarse points).

Every run: at most one ngspice process per test (workers=1).
"""
from __future__ import annotations

from pathlib import Path

import pytest

from conftest import load_case
from itsel.cells import get_cell, get_kit_cell
from itsel.sim.qcrit import bisect_lattice, bisect_many
from itsel.sim.strike import Outcome, Probe, Strike, StrikeSession, plan_cell, probe
from itsel.sim.upset import UpsetPlan, upset_figures
from itsel.sim.window import closing_window_dense, closing_window_fast

CELL = "dice_lat_x1"
KIT_LATCH = "sg13g2_dlhq_1"
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
TOP, STEPS = 200.0, 8
UNIT = TOP / 2 ** STEPS  # one bisection step
WINDOWS = {CELL: (-200, -40, 10), KIT_LATCH: (-400, 100, 20)}
# the planted wrong-side bisection's grid on the kit latch at slow: its span's lower edge (about -324 ps,
# the fast window on a 10 ps grid) falls between two coarse points (-370 and -290: every 4th of this grid),
# where a bisection that keeps the wrong half ends on the flipping coarse point, inside the dense end
# (-310); on WINDOWS' grid a coarse point (-320) lies within one step of the edge and the bug hides
PLANT_WINDOW = (-370, 130, 20)
fault = load_case("faults/upset_fast.py")  # a deliberate test bug


def kit_spice(kit) -> Path:
    return kit.stdcell / "spice" / "sg13g2_stdcell.spice"


# ---------------------------------------------------------------------------
# the check
# ---------------------------------------------------------------------------
def _q_problem(what: str, d, f) -> list[str]:
    """Figures: float, None (no flip up to the top) or [lo, hi] (bracket)."""
    if d is None or f is None:
        return [] if d is None and f is None else [f"{what}: dense {d}, fast {f}"]
    dh, fh = (d[1] if isinstance(d, list) else d), (f[1] if isinstance(f, list) else f)
    return [] if abs(dh - fh) <= UNIT + 1e-9 else [f"{what}: dense {d}, fast {f} (more than {UNIT} fC apart)"]


def window_problems(d: dict, f: dict) -> list[str]:
    out = _q_problem("window qcrit_min_fc", d["qcrit_min_fc"], f["qcrit_min_fc"])
    ds, fs, step = d["flip_span_ps"], f["flip_span_ps"], d["step_ps"]
    edge = f.get("edge_ps", 1)
    if (ds is None) != (fs is None):
        return out + [f"window flip span: dense {ds}, fast {fs}"]
    if ds is not None:
        (dlo, dhi), (flo, fhi) = ds, fs
        if not (flo - edge < dlo < flo + step):
            out.append(f"window span start: dense {dlo} ps, fast {flo} ps (dense step {step} ps)")
        if not (fhi - step < dhi < fhi + edge):
            out.append(f"window span end: dense {dhi} ps, fast {fhi} ps (dense step {step} ps)")
    return out


def problems(d: dict, f: dict) -> list[str]:
    """Every disagreement between dense and fast figures (as_dict of one latch)."""
    out = [] if d["gate_ok"] == f["gate_ok"] else [f"gate_ok: dense {d['gate_ok']}, fast {f['gate_ok']}"]
    for kind in ("hold", "pair"):
        if set(d[kind]["qcrit_fc"]) != set(f[kind]["qcrit_fc"]):
            out.append(f"{kind}: keys differ")
            continue
        for k, v in d[kind]["qcrit_fc"].items():
            out += _q_problem(f"{kind} {k}", v, f[kind]["qcrit_fc"][k])
    for k in ("same_min_fc", "opposite_min_fc"):
        out += _q_problem(f"pair {k}", d["pair"][k], f["pair"][k])
    return out + window_problems(d["window"], f["window"])


# ---------------------------------------------------------------------------
# made-up cells (no simulation): a strike flips when its charge reaches fn(node, stored, t)
# ---------------------------------------------------------------------------
class MadeUp:
    def __init__(self, plan, fn):
        self.plan, self.cell, self.fn, self.calls = plan, plan.cell, fn, 0

    def run(self, strikes, tag):
        self.calls += len(strikes)
        out = []
        for s in strikes:
            n, rest = s.tag.split("/")
            st, t = rest.split("@") if "@" in rest else (rest, None)
            q = min(q for _, q in s.hits)
            if t is None:
                out.append(Outcome(s, q >= self.fn(n, int(st), None), {}, {}))
            else:
                out.append(Outcome(s, q >= self.fn(n, int(st), float(t)), {}, {},
                                   edge_ns=s.t_ns - float(t) * 1e-3))
        return out


VALLEYS = {
    "valley": lambda n, s, t: 30.0 + abs(t + 130) * 0.5 + (7 if n in ("X1", "X3") else 0),
    "above the charge": lambda n, s, t: 60.0 + abs(t + 133) * 0.3 + (7 if n in ("X1", "X3") else 0) + 2 * s,
    "hold": lambda n, s, t: 10.0 + max(0.0, -t) * 0.2 + (3 if n == "X2" else 0),
    "none": lambda n, s, t: 500.0,
    "quadratic": lambda n, s, t: 40.0 + 0.004 * (t + 117) ** 2 + (1.0 if s else 0) + (0.5 if n == "X2" else 0),
    # one point flips at 50 fC, between two coarse points: found through the weakest point
    "narrow": lambda n, s, t: 49.0 + abs(t + 130) * 0.5 + (0 if (n, s) == ("X2", 1) else 7),
    # nothing flips at 50 fC nor at any coarse point up to the top; one grid time between two coarse
    # points flips at 150 fC: "none up to the top" would be wrong
    "missed valley": lambda n, s, t: 150.0 if (n, s, t) == ("X1", 0, -130.0) else 500.0,
}


def _made_up_windows(fn):
    plan = plan_cell(get_cell(CELL))
    pr = Probe({("main", 0): 0.1, ("main", 1): 0.1}, {}, {})
    dense, fast = MadeUp(plan, fn), MadeUp(plan, fn)
    return (closing_window_dense(dense, pr, "main").as_dict(), closing_window_fast(fast, pr, "main").as_dict(),
            dense.calls, fast.calls)


@pytest.mark.parametrize("case", list(VALLEYS))
def test_fast_window_agrees_on_made_up_cells(case):
    d, f, nd, nf = _made_up_windows(VALLEYS[case])
    assert window_problems(d, f) == []
    assert f["method"] == "fast" and d["method"] == "dense" and (f["step_ps"], f["edge_ps"]) == (10, 1)
    assert nf < nd, (nf, nd)


def test_planted_wrong_side_window_bisection_is_caught_on_a_made_up_cell(monkeypatch):
    monkeypatch.setattr("itsel.sim.window.bisect_edges", fault.wrong_side_edges)
    d, f, _, _ = _made_up_windows(VALLEYS["valley"])
    assert any("span" in p for p in window_problems(d, f)), (d["flip_span_ps"], f["flip_span_ps"])


def test_lattice_bisection_same_figures_and_guesses_verified():
    """bisect_lattice gives bisect_many's figures; a guess that flips shortens
    the search, one that does not (or a made-up one above the real figure
    that does) never changes the figure."""
    plan = plan_cell(get_cell(CELL))
    thr = {"a": 17.3, "b": 250.0, "c": 3.1, "d": 120.0}
    fake = MadeUp(plan, lambda n, s, t: thr[n])

    def maker(k):
        return lambda q: Strike("main", 0, 0.1, 0.5, (("X0", q),), f"{k}/0")
    makers = {k: maker(k) for k in thr}
    ref = {k: q.figure for k, q in bisect_many(fake, makers, "pair_t", TOP, STEPS).items()}
    fake.calls = 0
    bisect_many(fake, makers, "pair_t", TOP, STEPS)
    n_ref = fake.calls
    fake.calls = 0
    got = bisect_lattice(fake, makers, "pair_t", TOP, STEPS, guesses={"a": 20.0, "c": 1.0, "d": 150.0})
    assert {k: q.figure for k, q in got.items()} == ref
    assert fake.calls < n_ref
    # a guess that does not flip (c: 1 fC) was simulated, then the key started from the top
    assert got["c"].figure == ref["c"] and 0 <= got["c"].hi_fc - 3.1 < UNIT


# ---------------------------------------------------------------------------
# ngspice: dense against fast
# ---------------------------------------------------------------------------
def _cell_and_netlist(kit, which: str, request):
    if which == CELL:
        return get_cell(CELL), request.getfixturevalue("extracted"), False
    return get_kit_cell(KIT_LATCH, kit), kit_spice(kit), True


# the code of the upset figures: what a dense reference depends on besides its netlist, models and plan
METHOD_CODE = ("sim/*.py", "char/bench.py", "corners.py", "cells.py")


def _inputs(kit, cell, netlist, corner, plan_dict, extra) -> dict:
    import reference

    return {"netlist": reference.netlist(netlist), "cell": reference.cell_data(cell), "models": reference.models(kit, corner),
            "corner": corner, "plan": plan_dict, "arguments": extra, "code": reference.code(*METHOD_CODE)}


@pytest.mark.parametrize("which,corner", [(CELL, SLOW), (KIT_LATCH, TYP), (KIT_LATCH, SLOW)])
def test_fast_agrees_with_dense(kit, which, corner, tmp_path, request):
    """The dense figures are a committed reference (tests/reference.py), bound
    to the netlist, the cell's data, the corner's models, the plan, the
    arguments and the code of itsel.sim; the fast figures are simulated."""
    agreement(kit, which, corner, tmp_path, request)


def test_fast_agrees_with_dense_dice_typ(kit, tmp_path, request):
    """dice_lat_x1 at typ: no flip in its reduced window at 50 fC; hold and pair figures."""
    agreement(kit, CELL, TYP, tmp_path, request)


def agreement(kit, which, corner, tmp_path, request):
    import reference

    cell, netlist, sch = _cell_and_netlist(kit, which, request)
    args = dict(top_fc=TOP, steps=STEPS, window_ps=list(WINDOWS[which]))

    def run(name, plan):
        return upset_figures(kit, netlist, cell, corner, tmp_path / name, workers=1, allow_schematic=sch,
                             top_fc=TOP, steps=STEPS, window_ps=WINDOWS[which], plan=plan).as_dict()

    dense_plan = UpsetPlan.dense()
    d = reference.reference(request, f"upset_dense-{which}-{corner}",
                            _inputs(kit, cell, netlist, corner, dense_plan.as_dict(), args),
                            lambda: json_safe(run("dense", dense_plan)))
    f = json_safe(run("fast", UpsetPlan()))
    assert problems(d, f) == [], (d["window"], f["window"])
    assert d["run"]["plan"]["method"] == "dense" and f["run"]["plan"]["method"] == "fast"
    assert f["window"]["simulated"] < d["window"]["simulated"]
    assert set(f["run"]["cost"]) == {"upset_probe", "upset_gate", "upset_hold", "upset_pair", "upset_window"}
    # cheaper in simulated time points, counted by ngspice (never in CPU seconds, a benchmark)
    points = {k: sum(v["points"] for v in r["run"]["cost"].values()) for k, r in (("dense", d), ("fast", f))}
    assert points["fast"] < points["dense"], points


def json_safe(d):
    """The figures as they read back from JSON (tuples become lists, keys strings),
    without the netlist's path (a path of the machine that ran them)."""
    import json

    out = json.loads(json.dumps(d, default=float))
    if isinstance(out, dict):
        out.pop("netlist", None)
    return out


def test_planted_wrong_side_window_bisection_is_caught_on_the_kit_latch(kit, tmp_path, monkeypatch, request):
    """sg13g2_dlhq_1 at slow, the window alone (PLANT_WINDOW's grid, the kit's
    schematic netlist): the dense reference (committed, as above) and the fast
    search with the planted wrong-side bisection disagree on the span.  A
    latch whose window flips is needed: dice_lat_x1's, each node written from
    its own net, flips nowhere in it up to 200 fC."""
    import reference

    cell = get_kit_cell(KIT_LATCH, kit)
    netlist = kit_spice(kit)
    f0, t0, s0 = PLANT_WINDOW
    dense_plan = UpsetPlan.dense()

    def dense_window():
        sess = StrikeSession(kit, netlist, cell, SLOW, tmp_path / "dense", workers=1, allow_schematic=True,
                             max_copies=dense_plan.max_copies, timestep=dense_plan.timestep)
        return json_safe(closing_window_dense(sess, probe(sess), "main", 50.0, f0, t0, s0, TOP, STEPS).as_dict())

    dense = reference.reference(request, f"upset_dense_window-{KIT_LATCH}-{SLOW}",
                                _inputs(kit, cell, netlist, SLOW, dense_plan.as_dict(),
                                        dict(charge_fc=50.0, window_ps=[f0, t0, s0], top_fc=TOP, steps=STEPS)),
                                dense_window)
    plan = UpsetPlan()
    sess = StrikeSession(kit, netlist, cell, SLOW, tmp_path / "fast", workers=1, allow_schematic=True,
                         max_copies=plan.max_copies, timestep=plan.timestep)
    pr = probe(sess)
    monkeypatch.setattr("itsel.sim.window.bisect_edges", fault.wrong_side_edges)
    fast = json_safe(closing_window_fast(sess, pr, "main", 50.0, f0, t0, s0, TOP, STEPS).as_dict())
    found = window_problems(dense, fast)
    assert dense["flip_span_ps"] is not None
    assert any("span" in p for p in found), (dense["flip_span_ps"], fast["flip_span_ps"])
