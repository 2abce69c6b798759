"""The characterizer's fast method against its dense reference: the same Liberty.

Fast (the build's, ``CharPlan()``): time steps that follow the events
(itsel.char.bench.run, steps "events") and root searches for constraints and
pulse widths started from the neighbouring point (search "root").  Dense (the
reference, ``CharPlan.dense()``): the deck's own largest step over the whole
run and pass/fail bisections with a fixed count of trials, as before.

Cells and corners of the specification: the kit's sg13g2_dlhq_1 and
sg13g2_dfrbp_1 on their schematic netlists and dice_lat_x1 on its extraction
(build/dice_lat_x1), at typ_1p20V_25C and slow_1p08V_125C.  CI runs CASES:
dice_lat_x1 at typ on both plans below, dice_lat_x1 and sg13g2_dlhq_1 at typ
and slow on the anchor plan.  The rest (the corner plan at slow and on
sg13g2_dlhq_1, and sg13g2_dfrbp_1 on both plans) are GAPS.md rows.  Points
(a fixed subset): the four corners
of every table type -- slews 0.0186 / 2.5074 ns x loads 0.001 / 0.3 pF for
delays, transitions and power, constrained x related slews 0.0186 / 2.5074 ns
for the constraints, 0.0186 / 2.5074 ns for the pulse widths -- as one plan,
and the anchor (0.0966 ns, 0.0234 pF; constraints and pulse widths at
0.0966 ns) as a second plan; pin capacitance and leakage come with each.

The dense result of each case is a committed reference
(tests/cases/refs/char_dense-*.json, tests/reference.py), bound by hashes to
the netlist, the cell's data, the corner's models, the dense plan and the
characterizer's code (its syntax tree, docstrings aside): the fast method runs
in every CI run, the dense one when the reference is remade (the test run
with --remake-refs NAME; a stale or edited reference fails and names that
command).

Agreement (the tolerances of the specification):
  * delays and transitions: within 1 % or 0.5 ps, whichever is larger;
  * internal power: within 1 % or SETTLE_PJ (itsel.char.arcs: what the dense
    arc bench's quiescent share is itself good to), whichever is larger;
  * pin capacitance (rise, fall and both ends of the ranges) and leakage:
    within 1 %;
  * constraints and pulse widths: within the dense bisection's own
    resolution (the width of its final measured bracket) plus 1 ps.
Each comparison goes through :func:`disagreements`; the planted faults of
tests/cases/faults/char_fast.py (a factor of 2 on one delay, rise and fall
transition tables swapped, one constraint 1.5 ps past its tolerance, the
ends of a capacitance range swapped), applied to a copy of the fast result
on the corner points, must each be found.
"""
from __future__ import annotations

import math
from dataclasses import asdict
from pathlib import Path

import pytest

import reference
from conftest import load_case

from itsel.cells import get_cell, get_kit_cell
from itsel.char import characterize
from itsel.char.arcs import SETTLE_PJ
from itsel.char.plan import CharPlan
from itsel.kit import Kit
from itsel.kitcell import kit_schematic
from itsel.views import liberty as L

TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
CORNERS_PLAN = dict(slews=(0.0186, 2.5074), loads=(0.001, 0.3), c_slews=(0.0186, 2.5074))
ANCHOR_PLAN = dict(slews=(0.0966,), loads=(0.0234,), c_slews=(0.0966,))
REL, ABS_TIME = 0.01, 0.0005  # 1 %, 0.5 ps (ns)
CONS_EXTRA = 0.001  # ns: constraints and pulse widths, beyond the dense bracket


# ---------------------------------------------------------------------------
# the comparison
# ---------------------------------------------------------------------------
def _tables(cell: L.Cell):
    """(name, value) of every timing and internal-power table point of a Liberty cell."""
    for p in cell.pins:
        for t in p.timings:
            for kind, tab in t.tables.items():
                for i, x1 in enumerate(tab.index_1):
                    for j, v in enumerate(tab.values[i]):
                        x2 = f", {tab.index_2[j]:g}" if tab.index_2 else ""
                        yield f"{p.name}<-{t.related_pin} {t.timing_type} {t.timing_sense or ''} {kind} [{x1:g}{x2}]", v
        for k, ip in enumerate(p.internal_power):
            for kind in ("rise_power", "fall_power"):
                tab = getattr(ip, kind)
                if tab is None:
                    continue
                for i, x1 in enumerate(tab.index_1):
                    for j, v in enumerate(tab.values[i]):
                        x2 = f", {tab.index_2[j]:g}" if tab.index_2 else ""
                        yield f"{p.name} power<-{ip.related_pin} when {ip.when} {kind} [{x1:g}{x2}]", v


def _constraint_name(name: str) -> bool:
    return any(k in name for k in ("setup_", "hold_", "recovery_", "removal_", "min_pulse_width"))


def disagreements(fast: L.Cell, dense: L.Cell, fast_log, dense_log) -> list[str]:
    """Every figure of the fast Liberty cell that is not within its tolerance
    of the dense one (module doc), and every figure one has and the other not."""
    bad: list[str] = []
    f, d = dict(_tables(fast)), dict(_tables(dense))
    if set(f) != set(d):
        bad.append(f"table points differ: only fast {sorted(set(f) - set(d))[:4]}, "
                   f"only dense {sorted(set(d) - set(f))[:4]}")
    for name in sorted(set(f) & set(d)):
        if _constraint_name(name):
            continue  # compared on the search records below, with the dense bracket
        a, b = f[name], d[name]
        if " power<-" in name:
            tol = max(REL * abs(b), SETTLE_PJ)
        else:
            tol = max(REL * abs(b), ABS_TIME)
        if not abs(a - b) <= tol:
            bad.append(f"{name}: fast {a:.6g}, dense {b:.6g} (allowed {tol:.3g})")
    for p in dense.pins:
        q = fast.pin(p.name)
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            a, b = getattr(q, k), getattr(p, k)
            if (a is None) != (b is None) or (b is not None and not abs(a - b) <= REL * abs(b)):
                bad.append(f"{p.name} {k}: fast {a}, dense {b}")
        for k in ("rise_capacitance_range", "fall_capacitance_range"):
            a, b = getattr(q, k), getattr(p, k)
            if (a is None) != (b is None):
                bad.append(f"{p.name} {k}: fast {a}, dense {b}")
            elif b is not None:
                bad += [f"{p.name} {k} {end}: fast {x}, dense {y}" for end, x, y in zip(("min", "max"), a, b)
                        if not abs(x - y) <= REL * abs(y)]
    if not abs(fast.cell_leakage_power - dense.cell_leakage_power) <= REL * abs(dense.cell_leakage_power):
        bad.append(f"cell_leakage_power: fast {fast.cell_leakage_power}, dense {dense.cell_leakage_power}")
    fl = {s.when: s.value for s in fast.leakage}
    for s in dense.leakage:
        if s.when not in fl or not abs(fl[s.when] - s.value) <= REL * abs(s.value):
            bad.append(f"leakage when {s.when}: fast {fl.get(s.when)}, dense {s.value}")
    # constraints and pulse widths: the search records, within the dense bracket + 1 ps
    fc = {(c.spec.timing_type, c.spec.table, c.pin_slew, c.rel_slew): c for c in fast_log.cons}
    dc = {(c.spec.timing_type, c.spec.table, c.pin_slew, c.rel_slew): c for c in dense_log.cons}
    fm = {(m.spec.pin, m.spec.table, m.slew): m for m in fast_log.mpw}
    dm = {(m.spec.pin, m.spec.table, m.slew): m for m in dense_log.mpw}
    for what, fr, dr in (("constraint", fc, dc), ("pulse width", fm, dm)):
        if set(fr) != set(dr):
            bad.append(f"{what} points differ: fast {sorted(fr)}, dense {sorted(dr)}")
        for key in sorted(set(fr) & set(dr), key=str):
            a, b = fr[key].value, dr[key].value
            width = abs(dr[key].bracket[1] - dr[key].bracket[0])
            tol = (width if math.isfinite(width) else 0.0) + CONS_EXTRA
            if not (math.isfinite(a) and math.isfinite(b) and abs(a - b) <= tol):
                bad.append(f"{what} {key}: fast {a:.5f}, dense {b:.5f} ns (allowed {tol * 1e3:.2f} ps)")
    return bad


# ---------------------------------------------------------------------------
# the runs (one per cell, corner, plan, method); the dense reference is committed
# ---------------------------------------------------------------------------
# the cases CI runs (cell, corner, points); the others of the module doc are GAPS.md rows (targets.json,
# release tests: one worker's 7 to over 20 minutes each)
CASES = [("dice_lat_x1", TYP, "corners"), ("dice_lat_x1", TYP, "anchor"), ("dice_lat_x1", SLOW, "anchor"),
         ("sg13g2_dlhq_1", TYP, "anchor"), ("sg13g2_dlhq_1", SLOW, "anchor")]
# the code of the characterizer: what the dense reference depends on besides its netlist, models and plan
METHOD_CODE = ("char/*.py", "sim/netlist.py", "sim/ngspice.py", "views/liberty.py", "corners.py", "cells.py")


def _netlist(kit: Kit, name: str, tmp: Path, request) -> tuple[Path, object, bool]:
    if name.startswith("sg13g2_"):
        return kit_schematic(kit, name, tmp / "netlist"), get_kit_cell(name, kit), True
    return request.getfixturevalue("extracted"), get_cell(name), False


def _run(kit, netlist, spec, corner, plan, run_dir, schematic):
    lc = characterize(kit, netlist, spec, corner, run_dir, jobs=2, plan=plan, area=1.0,
                      allow_schematic=schematic)
    return lc, lc.char_log


def record(cell: L.Cell, log, corner: str) -> dict:
    """What a committed dense reference keeps: its Liberty cell as text, the
    search records of its constraints and pulse widths, its cost."""
    from itsel.char import make_library

    return {"liberty": L.liberty_text(make_library([cell], corner)),
            "cons": [{"timing_type": c.spec.timing_type, "table": c.spec.table, "pin_slew": c.pin_slew,
                      "rel_slew": c.rel_slew, "value": c.value, "bracket": list(c.bracket)} for c in log.cons],
            "mpw": [{"pin": m.spec.pin, "table": m.spec.table, "slew": m.slew, "value": m.value,
                     "bracket": list(m.bracket)} for m in log.mpw],
            "cost": log.cost}


def from_record(rec: dict):
    """(Liberty cell, run log) of a committed reference, in the shape :func:`disagreements` reads."""
    from types import SimpleNamespace as NS

    lib = L.parse_liberty(rec["liberty"])
    cons = [NS(spec=NS(timing_type=c["timing_type"], table=c["table"]), pin_slew=c["pin_slew"],
               rel_slew=c["rel_slew"], value=c["value"], bracket=tuple(c["bracket"])) for c in rec["cons"]]
    mpw = [NS(spec=NS(pin=m["pin"], table=m["table"]), slew=m["slew"], value=m["value"],
              bracket=tuple(m["bracket"])) for m in rec["mpw"]]
    return lib.cells[0], NS(cons=cons, mpw=mpw, cost=rec["cost"])


def dense_reference(kit, name, corner, points, netlist, spec, schematic, run_dir, request):
    """The dense method's result on this case: committed (tests/reference.py),
    bound to the netlist, the cell's data, the corner's models, the plan and the
    characterizer's code."""
    pts = CORNERS_PLAN if points == "corners" else ANCHOR_PLAN
    plan = CharPlan.dense(**pts)
    inputs = {"netlist": reference.netlist(netlist), "cell": reference.cell_data(spec), "models": reference.models(kit, corner),
              "corner": corner, "plan": asdict(plan), "code": reference.code(*METHOD_CODE)}

    def make():
        return record(*_run(kit, netlist, spec, corner, plan, run_dir, schematic), corner)

    return from_record(reference.reference(request, f"char_dense-{name}-{corner}-{points}", inputs, make))


@pytest.mark.parametrize("name,corner,points", CASES, ids=[f"{c}-{k.split('_')[0]}-{p}" for c, k, p in CASES])
def test_fast_agrees_with_dense(kit, name, corner, points, tmp_path, request):
    netlist, spec, schematic = _netlist(kit, name, tmp_path, request)
    pts = CORNERS_PLAN if points == "corners" else ANCHOR_PLAN
    dense, dlog = dense_reference(kit, name, corner, points, netlist, spec, schematic, tmp_path / "dense", request)
    fast, flog = _run(kit, netlist, spec, corner, CharPlan(**pts), tmp_path / "fast", schematic)
    assert flog.cost and dlog.cost
    bad = disagreements(fast, dense, flog, dlog)
    assert not bad, f"{name} {corner} ({points}): fast and dense disagree:\n  " + "\n  ".join(bad)
    # the planted faults on the fast result must each be found (on the corner points: at the anchor
    # alone a table has one point and a capacitance range one slew, so a swap there changes nothing)
    if points != "corners":
        return
    faults = load_case("faults/char_fast.py")
    for fault in faults.FAULTS:
        cell, log = fault(fast, flog, dlog)
        assert disagreements(cell, dense, log, dlog), f"{fault.__name__} was not found"
