"""Single-node upset in hold and critical charge.

Intact DICE: a 50 fC double-exponential pulse (5/50 ps) on any storage node,
either stored value, flips nothing at typ and slow.  One interlock wire cut
(the gate of X3's NMOS, normally X0, left open) must flip.  Cross-check of the
bench: the kit's sg13g2_dlhq_1 (schematic) flips at about 8.55 fC on qint.
"""
from __future__ import annotations

import math

import pytest

from conftest import kit_dlhq
from itsel.cells import get_cell
from itsel.errors import ItselError
from itsel.sim.netlist import open_gate, prepare_netlist
from itsel.sim.upset import DICE_NODES, check_upsets, pulse_amplitude, qcrit_search, upset_deck

CELL = "dice_lat_x1"
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"

DLHQ = kit_dlhq()


def cut_interlock(src, dst):
    """X3's NMOS (gate X0) with its gate wire cut."""
    return open_gate(src, dst, "sg13_lv_nmos", drain="X3", gate="X0", cut_net="X3G_CUT")


def test_pulse_charge_and_sign(kit):
    i0 = pulse_amplitude(50.0, 5.0, 50.0)
    # integral of I0*(exp(-t/tf) - exp(-t/tr)) dt = I0*(tf - tr)
    n, dt = 200000, 0.01e-12
    q = sum(i0 * (math.exp(-k * dt / 50e-12) - math.exp(-k * dt / 5e-12)) for k in range(n)) * dt
    assert q == pytest.approx(50e-15, rel=2e-3)
    with pytest.raises(ItselError):
        pulse_amplitude(50.0, 50.0, 5.0)
    cell = get_cell(CELL)
    text = prepare_netlist(cell.cdl, cell, expose=DICE_NODES)
    d1 = upset_deck(kit, text, cell, TYP, DICE_NODES, 1, "X0", 1, 50.0)
    d0 = upset_deck(kit, text, cell, TYP, DICE_NODES, 1, "X1", 0, 50.0)
    assert "\nIupset n_X0 0 EXP(0 " in d1  # charge removed from a node holding 1
    assert "\nIupset 0 n_X1 EXP(0 " in d0  # charge added to a node holding 0


def test_schematic_intact_holds_typ(kit, tmp_path):
    cell = get_cell(CELL)
    r = check_upsets(kit, cell.cdl, cell, TYP, tmp_path, workers=2, allow_schematic=True)
    assert r.ok, (r.problems, [x.as_dict() for x in r.flipped])
    assert len(r.rows) == 8 and r.tau_r_ps == 5.0 and r.tau_f_ps == 50.0 and r.charge_fc >= 50.0


def test_schematic_interlock_cut_flips_typ(kit, tmp_path):
    cell = get_cell(CELL)
    bad = cut_interlock(cell.cdl, tmp_path / "cut.cdl")
    r = check_upsets(kit, bad, cell, TYP, tmp_path / "run", workers=2, allow_schematic=True)
    assert not r.problems, r.problems
    assert not r.ok and r.flipped


def test_upset_refuses_netlist_without_parasitics(kit, tmp_path):
    cell = get_cell(CELL)
    with pytest.raises(ItselError, match="no parasitic element"):
        check_upsets(kit, cell.cdl, cell, TYP, tmp_path)


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_extracted_intact_holds(kit, extracted, corner, tmp_path):
    cell = get_cell(CELL)
    r = check_upsets(kit, extracted, cell, corner, tmp_path, workers=2)
    assert not r.schematic and r.parasitics[0] > 0
    assert r.ok, (r.problems, [x.as_dict() for x in r.flipped])
    assert {(x.node, x.stored) for x in r.rows} == {(n, s) for n in DICE_NODES for s in (0, 1)}


def test_extracted_interlock_cut_flips(kit, extracted, tmp_path):
    cell = get_cell(CELL)
    bad = cut_interlock(extracted, tmp_path / "cut.pex.spice")
    r = check_upsets(kit, bad, cell, TYP, tmp_path / "run", workers=2)
    assert not r.problems, r.problems
    assert not r.ok and r.flipped


def test_qcrit_bench_crosscheck_kit_dlhq_1(kit, tmp_path):
    """The kit latch flips at 8.55 fC on qint holding 1 (tt, 5/50 ps): the
    bisection brackets it within 0.16 fC; just below does not flip, just above does."""
    r = qcrit_search(kit, kit.stdcell_cdl, DLHQ, TYP, "qint", 1, tmp_path, steps=5,
                     lo_fc=6.0, hi_fc=11.0, nodes=["qint", "qint_b"], allow_schematic=True)
    assert r.node_value == 1
    assert r.hi_fc - r.lo_fc <= 5.0 / 2 ** 5 + 1e-9
    assert 8.55 - 0.3 <= r.lo_fc < r.qcrit_fc <= 8.55 + 0.3
