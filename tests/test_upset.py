"""Upset benches: plan from the cell's data, pulse, charge check, bisections,
the hold gate and its damage cases.

Intact DICE: a 50 fC double-exponential pulse (5/50 ps) on any storage node,
either stored value, flips nothing at typ and slow.  One interlock wire cut
(the gate of X3's NMOS, normally X0, left open) must flip.  The kit's
sg13g2_dlhq_1 (schematic) flips at about 8.57 fC on qint holding 1 (typ;
6.77 fC slow): the gate passes just below its bracket and fails just above.
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import pytest

from conftest import CASES, REPO, load_case
from itsel.cells import get_cell, get_kit_cell, load_spec
from itsel.errors import ItselError
from itsel.sim.qcrit import Qcrit, bisect_many, min_figure, pairs_of, same_value
from itsel.sim.strike import (CHARGE_TOL, Outcome, Probe, Strike, StrikeSession, plan_cell, pulse_amplitude)
from itsel.sim.upset import check_upsets, qcrit_search
from itsel.sim.window import closing_window_dense, window_points

CELL = "dice_lat_x1"
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
STEP = 200.0 / 2 ** 8  # the figures' bisection step


def kit_spice(kit) -> Path:
    return kit.stdcell / "spice" / "sg13g2_stdcell.spice"


open_gate = load_case("faults/netlist.py").open_gate  # a planted netlist fault


def cut_interlock(src, dst):
    """X3's NMOS (gate X0) with its gate wire cut."""
    return open_gate(src, dst, "sg13_lv_nmos", drain="X3", gate="X0", cut_net="X3G_CUT")


# ---------------------------------------------------------------------------
# plan, pulse and deck (no simulation)
# ---------------------------------------------------------------------------
def test_plan_from_roles(kit):
    dice = plan_cell(get_cell(CELL))
    (lp,) = dice.latches
    assert (lp.control_role, lp.close_dir, lp.lead_ns) == ("enable", "fall", 0.0)
    assert lp.control_wave(0.5) == ((0.0, 1), (0.5, 0))
    assert dice.expected(1) == {"X0": 1, "X1": 0, "X2": 1, "X3": 0, "Q": 1}
    flop = plan_cell(get_kit_cell("sg13g2_dfrbp_1", kit))
    master, slave = flop.latches
    assert (master.name, master.close_dir, master.lead_ns) == ("master", "rise", 0.0)
    assert (slave.name, slave.close_dir) == ("slave", "fall") and slave.lead_ns > 0
    # the slave is written at a rising edge before it closes at the falling one
    assert slave.control_wave(2.0) == ((0.0, 0), (2.0 - slave.lead_ns, 1), (2.0, 0))
    assert flop.clear_pin and dict(flop.outputs) == {"Q": 1, "Q_N": 0}
    # a hold strike waits for the latch that opens at the same edge
    assert master.hold_after_ns > lp.hold_after_ns and slave.hold_after_ns == master.hold_after_ns
    assert flop.expected(0)["Q_N"] == 1
    # at a slow corner the waits for the other latch stretch by the characterizer's time scale;
    # a latch cell's stimulus does not move
    ts = 1.8
    m2, s2 = plan_cell(get_kit_cell("sg13g2_dfrbp_1", kit), ts).latches
    assert m2.hold_after_ns - lp.hold_after_ns == pytest.approx(ts * (master.hold_after_ns - lp.hold_after_ns))
    assert s2.lead_ns == pytest.approx(ts * slave.lead_ns) and m2.lead_ns == 0.0
    assert plan_cell(get_cell(CELL), ts).latches == dice.latches


def test_plan_refuses_what_it_cannot_drive(tmp_path):
    d = json.loads((REPO / "cells" / CELL / "cell.json").read_text())
    d["storage"]["latches"][0]["holds_when"] = {"enable": 1}
    (tmp_path / "c").mkdir()
    (tmp_path / "c" / "cell.json").write_text(json.dumps(d))
    with pytest.raises(ItselError, match="transparent high"):
        plan_cell(load_spec(tmp_path / "c" / "cell.json"))
    with pytest.raises(ItselError, match="latch or flop"):
        plan_cell(get_cell("tapcap_x1"))


def test_pulse_charge_and_sign(kit, tmp_path):
    i0 = pulse_amplitude(50.0, 5.0, 50.0)
    n, dt = 200000, 0.01e-12
    q = sum(i0 * (math.exp(-k * dt / 50e-12) - math.exp(-k * dt / 5e-12)) for k in range(n)) * dt
    assert q == pytest.approx(50e-15, rel=2e-3)
    with pytest.raises(ItselError):
        pulse_amplitude(50.0, 50.0, 5.0)
    cell = get_cell(CELL)
    sess = StrikeSession(kit, cell.cdl, cell, TYP, tmp_path, allow_schematic=True)
    deck = sess.deck([Strike("main", 1, 0.1, 0.5, (("X0", 50.0),)), Strike("main", 1, 0.1, 0.5, (("X1", 50.0),))])
    assert "\nIhit0_0 c0_n_X0 0 EXP(0 " in deck  # charge removed from a node holding 1
    assert "\nIhit1_0 0 c1_n_X1 EXP(0 " in deck  # charge added to a node holding 0
    assert "num_threads=1" in deck and " 0 5p\n" in deck  # largest step 5 ps


def test_charge_check_limits():
    """ngspice's integral must lie in [Q, Q (1 + CHARGE_TOL)]: a case just past each side fails."""
    s = Strike("main", 1, 0.1, 0.5, (("X0", 50.0),))

    def short(q):
        return Outcome(s, False, {}, {}, {"X0": q}).short_hits()
    assert short(50.0) == [] and short(50.0 * (1 + CHARGE_TOL)) == []
    assert short(49.999) and short(50.0 * (1 + CHARGE_TOL) + 0.001)


def test_pairs_from_data(kit):
    cell = get_cell(CELL)
    dice = plan_cell(cell)
    pairs = pairs_of(dice, "main")
    listed = [tuple(p) for p in cell.storage[0].pairs]  # the data's pairs first, in their order
    assert pairs[:len(listed)] == listed and len(pairs) == 6 and len(set(map(frozenset, pairs))) == 6
    assert sorted(p for p in pairs if same_value(dice, *p)) == [("X0", "X2"), ("X1", "X3")]
    dlhq = plan_cell(get_kit_cell("sg13g2_dlhq_1", kit))
    assert pairs_of(dlhq, "main") == [("qint", "qint_b")] and not same_value(dlhq, "qint", "qint_b")


def test_no_cell_or_pin_name_in_the_upset_modules():
    names = set()
    for f in list((REPO / "cells").glob("*/cell.json")) + list((REPO / "kitcells").glob("*.json")):
        d = json.loads(f.read_text())
        names |= {d["name"]} | {p["name"] for p in d["pins"]}
        for lt in (d.get("storage") or {}).get("latches", []):
            names |= set(lt["nodes"])
    for mod in ("strike", "qcrit", "window", "upset"):
        text = (REPO / "src" / "itsel" / "sim" / f"{mod}.py").read_text()
        quoted = set(re.findall(r"[\"']([A-Za-z_][\w]*)[\"']", text))
        assert not quoted & names, (mod, quoted & names)


# ---------------------------------------------------------------------------
# bisections against a made-up monotone cell (no simulation)
# ---------------------------------------------------------------------------
class FakeSession:
    """Flips when the charge on every hit reaches the threshold of the strike's tag."""

    def __init__(self, plan, thresholds):
        self.plan, self.thresholds, self.calls = plan, thresholds, []
        self.cell = plan.cell

    def run(self, strikes, tag):
        self.calls.append((tag, [s.tag for s in strikes]))
        # a closing-edge strike tagged "<node>/<stored>@<t ps>" carries the edge it was timed from
        return [Outcome(s, min(q for _, q in s.hits) >= self.thresholds[s.tag], {}, {},
                        edge_ns=s.t_ns - float(s.tag.split("@")[1]) * 1e-3 if "@" in s.tag else None)
                for s in strikes]


def _maker(key):
    return lambda q: Strike("main", 0, 0.1, 0.5, (("X0", q),), key)


def test_bisection_exact_to_the_step_and_brackets(kit):
    plan = plan_cell(get_cell(CELL))
    fake = FakeSession(plan, {"a": 17.3, "b": 250.0, "c": 3.1})
    r = bisect_many(fake, {k: _maker(k) for k in "abc"}, "t", top_fc=200.0, steps=8)
    assert 0 <= r["a"].hi_fc - 17.3 < STEP and r["a"].lo_fc < 17.3 and r["a"].figure == r["a"].hi_fc
    assert r["b"].figure is None  # no flip up to the top
    assert min_figure(list(r.values())) == r["c"].figure
    few = bisect_many(fake, {"a": _maker("a")}, "t", top_fc=200.0, steps=2)["a"]
    assert few.figure == [0.0, 50.0]  # too few steps to resolve: the bracket, never a number
    # known outcomes are not simulated again
    fake.calls.clear()
    bisect_many(fake, {"a": _maker("a")}, "t", top_fc=200.0, steps=8, known={"a": {50.0: True}})
    assert not any(t.endswith("_top") for t, _ in fake.calls) and len(fake.calls) == 6


def test_window_search_restricted_and_exact(kit):
    plan = plan_cell(get_cell(CELL))
    pts = window_points(plan, "main")
    qc = {f"{n}/{s}@{t}": (30.0 + abs(t + 130) * 0.5 + (7 if n in ("X1", "X3") else 0)) for n, s, t in pts}
    fake = FakeSession(plan, qc)
    pr = Probe({("main", 0): 0.1, ("main", 1): 0.1}, {}, {})
    wf = closing_window_dense(fake, pr, "main")
    assert wf.flip_span_ps == [-170, -90] and 0 <= wf.qcrit_figure - 30.0 < STEP
    assert wf.at == ("X0", 0, -130)
    first = [len(t) for _, t in fake.calls]
    assert first[0] == len(pts) and all(n <= len(wf.flips) for n in first[1:])
    # nothing flips at 50 fC: the next charge is scanned over the whole window
    fake2 = FakeSession(plan, {k: v + 30.0 for k, v in qc.items()})
    wf2 = closing_window_dense(fake2, pr, "main")
    assert wf2.flip_span_ps is None and 0 <= wf2.qcrit_figure - 60.0 < STEP
    assert [len(t) for _, t in fake2.calls][:2] == [len(pts), len(pts)]


class ShiftedEdge(FakeSession):
    """Reports the control pin's edge ``err_ps`` later than the probe saw it."""

    def __init__(self, plan, err_ps):
        super().__init__(plan, {})
        self.err = err_ps

    def run(self, strikes, tag):
        out = []
        for s in strikes:
            t_ps = int(s.tag.split("@")[1])
            out.append(Outcome(s, False, {}, {}, edge_ns=s.t_ns - (t_ps + self.err) * 1e-3))
        return out


@pytest.mark.parametrize("err,ok", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False)])
def test_window_strikes_after_the_edge_land_where_stated(err, ok):
    """A hit after the closing edge must find the edge where the probe saw it (1 ps)."""
    plan = plan_cell(get_cell(CELL))
    pr = Probe({("main", 0): 0.1, ("main", 1): 0.1}, {}, {})
    if ok:
        wf = closing_window_dense(ShiftedEdge(plan, err), pr, "main", steps=0)
        assert wf.edge_error_ps == pytest.approx(abs(err), abs=1e-6) and wf.qcrit_figure is None
    else:
        with pytest.raises(ItselError, match="after the closing edge landed"):
            closing_window_dense(ShiftedEdge(plan, err), pr, "main", steps=0)


# ---------------------------------------------------------------------------
# the hold gate (ngspice)
# ---------------------------------------------------------------------------
def test_schematic_intact_holds_typ(kit, tmp_path):
    cell = get_cell(CELL)
    r = check_upsets(kit, cell.cdl, cell, TYP, tmp_path, workers=2, allow_schematic=True)
    assert r.ok, (r.problems, [x.as_dict() for x in r.flipped])
    assert len(r.rows) == 8 and r.tau_r_ps == 5.0 and r.tau_f_ps == 50.0 and r.charge_fc == 50.0
    assert all(50.0 <= x.injected_fc <= 50.0 * (1 + CHARGE_TOL) for x in r.rows)


def test_schematic_interlock_cut_flips_typ(kit, tmp_path):
    cell = get_cell(CELL)
    bad = cut_interlock(cell.cdl, tmp_path / "cut.cdl")
    r = check_upsets(kit, bad, cell, TYP, tmp_path / "run", workers=2, allow_schematic=True)
    assert not r.ok and r.flipped


def test_upset_refuses_netlist_without_parasitics(kit, tmp_path):
    cell = get_cell(CELL)
    with pytest.raises(ItselError, match="no parasitic element"):
        check_upsets(kit, cell.cdl, cell, TYP, tmp_path)
    with pytest.raises(ItselError, match="no parasitic element"):
        check_upsets(kit, kit_spice(kit), get_kit_cell("sg13g2_dlhq_1", kit), TYP, tmp_path)


def test_wrong_polarity_in_the_data_is_refused(kit, tmp_path):
    """A cell data file that gives X1 polarity 1 (it holds !D): the probe sees
    X1 at the other value and the bench refuses to go on."""
    bad = load_spec(CASES / "upset" / "bad_polarity" / "cell.json")
    with pytest.raises(ItselError, match=r"X1 is 0 \(expected 1, polarity 1 in the data\)"):
        check_upsets(kit, bad.cdl if bad.cdl.is_file() else get_cell(CELL).cdl, bad, TYP, tmp_path,
                     allow_schematic=True)


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_extracted_intact_holds(kit, extracted, corner, tmp_path):
    cell = get_cell(CELL)
    r = check_upsets(kit, extracted, cell, corner, tmp_path, workers=2)
    assert not r.schematic
    assert r.ok, [x.as_dict() for x in r.flipped]
    assert {(x.node, x.stored) for x in r.rows} == {(n, s) for n in cell.storage_nodes for s in (0, 1)}


def test_extracted_interlock_cut_flips(kit, extracted, tmp_path):
    cell = get_cell(CELL)
    bad = cut_interlock(extracted, tmp_path / "cut.pex.spice")
    r = check_upsets(kit, bad, cell, TYP, tmp_path / "run", workers=2)
    assert not r.ok and r.flipped


@pytest.mark.parametrize("corner,fact", [(TYP, 8.57), (SLOW, 6.77)])
def test_kit_dlhq_qint_qcrit_and_the_gate_on_each_side(kit, tmp_path, corner, fact):
    """Tool facts: sg13g2_dlhq_1 qint=1 flips at 8.57 fC typ / 6.77 fC slow in
    hold (kit spice netlist).  The bisection (top 200 fC, 8 steps) lands within
    one step; the gate at the bracket's lower end passes, at its upper end fails."""
    cell = get_kit_cell("sg13g2_dlhq_1", kit)
    r = qcrit_search(kit, kit_spice(kit), cell, corner, "qint", 1, tmp_path / "q", steps=8,
                     allow_schematic=True)
    assert r.node_value == 1 and r.hi_fc - r.lo_fc == pytest.approx(STEP)
    assert abs(r.qcrit_fc - fact) <= STEP
    inside = check_upsets(kit, kit_spice(kit), cell, corner, tmp_path / "in", charge_fc=r.lo_fc,
                          nodes=["qint"], allow_schematic=True)
    past = check_upsets(kit, kit_spice(kit), cell, corner, tmp_path / "past", charge_fc=r.hi_fc,
                        nodes=["qint"], allow_schematic=True)
    assert inside.ok
    assert not past.ok and {(x.node, x.stored) for x in past.flipped} == {("qint", 1)}


def test_qcrit_from_data_only(kit, tmp_path):
    with pytest.raises(ItselError, match="not among the storage nodes"):
        qcrit_search(kit, get_cell(CELL).cdl, get_cell(CELL), TYP, "DN", 1, tmp_path, allow_schematic=True)


def test_qcrit_record():
    q = Qcrit("X0/1", 10.0, 10.5, 200.0, 8)
    assert q.figure == 10.5 and Qcrit("X0/1", 10.0, 12.0, 200.0, 8).figure == [10.0, 12.0]
    assert Qcrit("X0/1", 200.0, None, 200.0, 8).figure is None
