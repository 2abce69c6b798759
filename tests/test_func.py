"""Function check: ngspice on the cell netlist vs the Verilog model in Icarus,
one stimulus.  Development runs on the schematic CDL; the gate runs on the
extracted netlist of the main job's build (build/dice_lat_x1/pex)."""
from __future__ import annotations

from pathlib import Path

import pytest

from conftest import kit_dlhq
from itsel.cells import get_cell
from itsel.errors import ItselError
from itsel.sim.func import LATCH_STIMULUS, check_function, logic, run_verilog, spice_deck
from itsel.sim.netlist import DRIVER_NAME, prepare_netlist, swap_nets

CELL = "dice_lat_x1"
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
CASES = Path(__file__).resolve().parent / "cases" / "sim"
DLHQ = kit_dlhq()


def test_stimulus_covers_transparent_and_hold_phases():
    st = LATCH_STIMULUS
    g = st.waveform("G")
    g_falls = [t for t, v in g if v == 0 and t > 0]
    g_level = lambda t: [v for tt, v in g if tt <= t][-1]  # noqa: E731
    d_edges = [(t, v) for t, r, v in st.events if r == "D"]
    # D rises and falls both while G is high and while G is low
    for lvl in (0, 1):
        assert {v for t, v in d_edges if g_level(t) == lvl} == {0, 1}
    # both stored values are held (checks in hold with Q=0 and Q=1)
    assert {q for t, q in st.checks if g_level(t) == 0} == {0, 1}
    # D edges near (<= 1 ns: beyond setup and hold at slow) but not at each G fall, on both sides
    for tf in g_falls:
        near = [t - tf for t, _ in d_edges if abs(t - tf) <= 1.0]
        assert any(x < 0 for x in near) and any(x > 0 for x in near) and 0 not in near
    # every sample is >= 0.6 ns clear of any event that may move Q (a G edge,
    # or a D edge while G is high); D edges in hold may come closer
    for t, _ in st.checks:
        movers = [te for te, r, _ in st.events if r == "G" or g_level(te) == 1]
        assert all(t - te >= 0.6 for te in movers if te <= t)


def test_verilog_model_agrees_with_stimulus(tmp_path):
    got = run_verilog(get_cell(CELL), LATCH_STIMULUS, tmp_path)
    assert [q for _, q in got] == [str(q) for _, q in LATCH_STIMULUS.checks]


def test_logic_thresholds():
    assert logic(0.81, 1.0) == "1" and logic(0.79, 1.0) == "x"
    assert logic(0.19, 1.0) == "0" and logic(0.21, 1.0) == "x"


def test_bench_drives_inputs_through_a_real_gate(kit):
    cell = get_cell(CELL)
    deck = spice_deck(kit, prepare_netlist(cell.cdl, cell), cell, TYP, LATCH_STIMULUS)
    drivers = [ln for ln in deck.splitlines() if ln.startswith("Xdrv_") and ln.endswith(f" {DRIVER_NAME}")]
    assert len(drivers) == 2  # D and G each through two kit-model inverters
    assert "num_threads=1" in deck


def test_schematic_function_typ(kit, tmp_path):
    cell = get_cell(CELL)
    r = check_function(kit, cell.cdl, cell, TYP, tmp_path, allow_schematic=True)
    assert r.schematic
    assert r.ok, r.mismatches
    assert len(r.checks) == len(LATCH_STIMULUS.checks)


def test_schematic_swapped_d_g_fails(kit, tmp_path):
    cell = get_cell(CELL)
    bad = swap_nets(cell.cdl, tmp_path / "swapped.cdl", "D", "G")
    r = check_function(kit, bad, cell, TYP, tmp_path / "run", allow_schematic=True)
    assert not r.ok and r.mismatches


def test_function_refuses_netlist_without_parasitics(kit, tmp_path):
    cell = get_cell(CELL)
    with pytest.raises(ItselError, match="no parasitic element"):
        check_function(kit, cell.cdl, cell, TYP, tmp_path)


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_extracted_function(kit, extracted, corner, tmp_path):
    cell = get_cell(CELL)
    r = check_function(kit, extracted, cell, corner, tmp_path)
    assert not r.schematic and r.parasitics[0] > 0
    assert r.ok, r.mismatches


def test_extracted_swapped_d_g_fails(kit, extracted, tmp_path):
    cell = get_cell(CELL)
    bad = swap_nets(extracted, tmp_path / "swapped.pex.spice", "D", "G")
    r = check_function(kit, bad, cell, TYP, tmp_path / "run")
    assert not r.ok and r.mismatches


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_stimulus_is_fair_kit_latch_passes(kit, corner, tmp_path):
    """The kit's own transparent-high latch (schematic, kit port names, pins
    connected by name) meets the same stimulus at typ and slow."""
    r = check_function(kit, kit.stdcell_cdl, DLHQ, corner, tmp_path, allow_schematic=True,
                       verilog=CASES / "sg13g2_dlhq_1_func.v")
    assert r.ok, r.mismatches
