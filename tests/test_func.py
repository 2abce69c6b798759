"""Function check: ngspice on the cell netlist vs the Verilog model in Icarus,
one stimulus per cell kind, written on pin roles.  Development runs on
schematics; the gate runs on the extracted netlist of the main job's build
(build/dice_lat_x1/pex) at every corner of itsel.corners.  Fairness: the kit's
own latch and flop (kit SPICE netlist, kit Verilog) meet the same stimuli."""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import pytest

from itsel import corners
from itsel.cells import get_cell, get_kit_cell
from itsel.errors import ItselError
from itsel.sim.func import (FLOP_STIMULUS, LATCH_STIMULUS, bench_net, check_function, driven_input, dut_line,
                            logic, run_verilog, spice_deck, stimulus_for, verilog_testbench)
from itsel.sim.netlist import DRIVER_NAME, prepare_netlist

from conftest import load_case

swap_nets = load_case("faults/netlist.py").swap_nets  # a planted netlist fault

CELL = "dice_lat_x1"
KIT_LATCH, KIT_FLOP = "sg13g2_dlhq_1", "sg13g2_dfrbp_1"
CASES = Path(__file__).resolve().parent / "cases" / "sim"
TYP = corners.TYP
ALL = corners.names()


def kit_spice(kit) -> Path:
    return kit.stdcell / "spice" / "sg13g2_stdcell.spice"


def kit_verilog(kit) -> list[Path]:
    v = kit.stdcell / "verilog"
    return [v / "sg13g2_stdcell.v", v / "sg13g2_udp.v"]


# ---------------------------------------------------------------------------
# the stimuli as data
# ---------------------------------------------------------------------------
def _movers_ok(st, movers, gap):
    for t, _ in st.checks:
        assert all(t - te >= gap - 1e-9 for te in movers if te <= t), (t, movers)


def _flop_q(st, t_end):
    """q of an ideal rising-edge flop with active-low clear at ``t_end``."""
    q = None
    for t, role, v in sorted(st.events + tuple((0.0, r, v) for r, v in st.initial)):
        if t > t_end:
            break
        if role == "clear" and v == 0:
            q = 0
        if role == "clock" and v == 1 and t > 0 and st.level("clear", t) == 1:
            q = st.level("data", t - 1e-6)
    return q


def _latch_q(st, t_end):
    return st.level("data", t_end) if st.level("enable", t_end) else \
        st.level("data", max(t for t, v in st.waveform("enable") if v == 0 and t <= t_end) - 1e-6)


def test_latch_stimulus_covers_transparent_and_hold_phases():
    st = LATCH_STIMULUS
    g_falls = [t for t, v in st.waveform("enable") if v == 0 and t > 0]
    d_edges = [(t, v) for t, r, v in st.events if r == "data"]
    # data rises and falls both while enable is high and while it is low
    for lvl in (0, 1):
        assert {v for t, v in d_edges if st.level("enable", t) == lvl} == {0, 1}
    assert [want for _, want in st.checks] == [_latch_q(st, t) for t, _ in st.checks]
    # both stored values are held (checks in hold with q=0 and q=1)
    assert {q for t, q in st.checks if st.level("enable", t) == 0} == {0, 1}
    # data edges near (<= 1 ns: beyond setup and hold at slow) but not at each fall, on both sides
    for tf in g_falls:
        near = [t - tf for t, _ in d_edges if abs(t - tf) <= 1.0]
        assert any(x < 0 for x in near) and any(x > 0 for x in near) and 0 not in near
    # every sample is >= 0.6 ns clear of any event that may move q (an enable
    # edge, or a data edge while enable is high)
    _movers_ok(st, [te for te, r, _ in st.events if r == "enable" or st.level("enable", te) == 1], 0.6)


def test_flop_stimulus_covers_edges_data_and_clear():
    st = FLOP_STIMULUS
    clk = st.waveform("clock")
    rises = [t for t, v in clk if v == 1 and t > 0]
    d_edges = [(t, v) for t, r, v in st.events if r == "data"]
    clr = [(t, v) for t, r, v in st.events if r == "clear"]
    # both data values are captured on rising edges with clear released
    captured = {st.level("data", t) for t in rises if st.level("clear", t) == 1}
    assert captured == {0, 1}
    # data changes while the clock is high and while it is low
    for lvl in (0, 1):
        assert {v for t, v in d_edges if st.level("clock", t) == lvl} == {0, 1}
    # data edges 0 < |dt| <= 1 ns on both sides of capturing edges
    near = [t - tr for tr in rises for t, _ in d_edges if abs(t - tr) <= 1.0]
    assert any(x < 0 for x in near) and any(x > 0 for x in near) and 0 not in near
    # clear asserted once in each clock phase, and a rising edge with data 1 while asserted
    asserts = [t for t, v in clr if v == 0]
    assert {st.level("clock", t) for t in asserts} == {0, 1}
    assert any(st.level("clear", t) == 0 and st.level("data", t) == 1 for t in rises)
    # releases outside recovery/removal: >= 1 ns from every rising edge (kit slow: 0.40 / <0 ns)
    for t, v in clr:
        if v == 1:
            assert min(abs(t - tr) for tr in rises) >= 1.0
    # the stated q values are those of a rising-edge flop with active-low clear
    assert [want for _, want in st.checks] == [_flop_q(st, t) for t, _ in st.checks]
    # every sample >= 1.2 ns after a rising edge or clear edge
    _movers_ok(st, rises + [t for t, _ in clr], 1.2)


def test_stimulus_is_chosen_by_kind(kit):
    assert stimulus_for(get_cell(CELL)) is LATCH_STIMULUS
    assert stimulus_for(get_kit_cell(KIT_FLOP, kit)) is FLOP_STIMULUS
    assert stimulus_for(get_kit_cell(KIT_LATCH, kit)) is LATCH_STIMULUS
    with pytest.raises(ItselError, match="no function stimulus for kind 'tapcap'"):
        stimulus_for(get_cell("tapcap_x1"))


def test_stimulus_of_another_kind_is_refused(kit, tmp_path):
    cell = get_cell(CELL)
    with pytest.raises(ItselError, match="written for a flop"):
        check_function(kit, cell.cdl, cell, TYP, tmp_path, stimulus=FLOP_STIMULUS, allow_schematic=True)
    # a flop stimulus relabelled as a latch one: the cell has no clock or clear
    with pytest.raises(ItselError, match="no pin with role clock, clear"):
        check_function(kit, cell.cdl, cell, TYP, tmp_path, allow_schematic=True,
                       stimulus=replace(FLOP_STIMULUS, kind="latch"))


def test_bench_nets_are_role_names():
    assert bench_net("data") == "data_pin" and bench_net("clear") == "clear_pin"
    assert bench_net("power") == "vdd" and bench_net("ground") == "0"


def test_testbench_uses_the_cells_pins(kit):
    flop = get_kit_cell(KIT_FLOP, kit)
    tb = verilog_testbench(flop, FLOP_STIMULUS)
    r = flop.roles
    for role in ("data", "clock", "clear", "q", "qn"):
        assert f".{r[role]}({r[role]})" in tb


def test_verilog_model_agrees_with_stimulus(tmp_path):
    cell = get_cell(CELL)
    got = run_verilog(cell, LATCH_STIMULUS, tmp_path)
    q = cell.pin_by_role("q")
    assert [v[q] for _, v in got] == [str(x) for _, x in LATCH_STIMULUS.checks]


def test_kit_flop_verilog_agrees_with_stimulus(kit, tmp_path):
    flop = get_kit_cell(KIT_FLOP, kit)
    got = run_verilog(flop, FLOP_STIMULUS, tmp_path, model=kit_verilog(kit))
    q, qn = flop.pin_by_role("q"), flop.pin_by_role("qn")
    assert [v[q] for _, v in got] == [str(x) for _, x in FLOP_STIMULUS.checks]
    assert [v[qn] for _, v in got] == [str(1 - x) for _, x in FLOP_STIMULUS.checks]


def test_logic_thresholds():
    assert logic(0.81, 1.0) == "1" and logic(0.79, 1.0) == "x"
    assert logic(0.19, 1.0) == "0" and logic(0.21, 1.0) == "x"


def test_bench_drives_inputs_through_a_real_gate(kit):
    cell = get_cell(CELL)
    deck = spice_deck(kit, prepare_netlist(cell.cdl, cell), cell, TYP, LATCH_STIMULUS)
    drivers = [ln for ln in deck.splitlines() if ln.startswith("Xdrv_") and ln.endswith(f" {DRIVER_NAME}")]
    assert len(drivers) == 2  # data and enable each through two kit-model inverters
    assert "num_threads=1" in deck
    flop = get_kit_cell(KIT_FLOP, kit)
    deck = spice_deck(kit, prepare_netlist(kit_spice(kit), flop), flop, TYP, FLOP_STIMULUS)
    drivers = [ln for ln in deck.splitlines() if ln.startswith("Xdrv_") and ln.endswith(f" {DRIVER_NAME}")]
    assert len(drivers) == 3  # data, clock, clear
    assert sum(ln.startswith("Cload_") for ln in deck.splitlines()) == 2  # q and qn loaded


# ---------------------------------------------------------------------------
# ITSEL latch: schematic (development) and extracted (the gate)
# ---------------------------------------------------------------------------
def test_schematic_function_typ(kit, tmp_path):
    cell = get_cell(CELL)
    r = check_function(kit, cell.cdl, cell, TYP, tmp_path, allow_schematic=True)
    assert r.schematic
    assert r.ok, r.mismatches
    assert len(r.checks) == len(LATCH_STIMULUS.checks)


def test_schematic_swapped_data_enable_fails(kit, tmp_path):
    cell = get_cell(CELL)
    bad = swap_nets(cell.cdl, tmp_path / "swapped.cdl", cell.pin_by_role("data"), cell.pin_by_role("enable"))
    r = check_function(kit, bad, cell, TYP, tmp_path / "run", allow_schematic=True)
    assert not r.ok and r.mismatches


def test_function_refuses_netlist_without_parasitics(kit, tmp_path):
    cell = get_cell(CELL)
    with pytest.raises(ItselError, match="no parasitic element"):
        check_function(kit, cell.cdl, cell, TYP, tmp_path)


@pytest.mark.parametrize("corner", ALL)
def test_extracted_function(kit, extracted, corner, tmp_path):
    cell = get_cell(CELL)
    r = check_function(kit, extracted, cell, corner, tmp_path)
    assert not r.schematic and r.parasitics[0] > 0
    assert r.ok, r.mismatches


def test_extracted_swapped_data_enable_fails(kit, extracted, tmp_path):
    cell = get_cell(CELL)
    bad = swap_nets(extracted, tmp_path / "swapped.pex.spice", cell.pin_by_role("data"),
                    cell.pin_by_role("enable"))
    r = check_function(kit, bad, cell, TYP, tmp_path / "run")
    assert not r.ok and r.mismatches


# ---------------------------------------------------------------------------
# fairness: the kit's latch and flop meet the same stimuli
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", [KIT_LATCH, KIT_FLOP])
@pytest.mark.parametrize("corner", ALL)
def test_stimulus_is_fair_kit_cells_pass(kit, name, corner, tmp_path):
    """The kit's own cells (kit SPICE netlist, kit port names connected by
    name, the kit's own Verilog) meet the stimulus of their kind."""
    cell = get_kit_cell(name, kit)
    r = check_function(kit, kit_spice(kit), cell, corner, tmp_path, allow_schematic=True,
                       verilog=kit_verilog(kit))
    assert r.schematic
    assert r.ok, r.mismatches
    assert len(r.checks) == len(stimulus_for(cell).checks) * len([p for p in cell.outputs])


def test_kit_flop_swapped_data_clock_fails(kit, tmp_path):
    flop = get_kit_cell(KIT_FLOP, kit)
    bad = swap_nets(kit_spice(kit), tmp_path / "swapped.spice", flop.pin_by_role("data"),
                    flop.pin_by_role("clock"))
    r = check_function(kit, bad, flop, TYP, tmp_path / "run", allow_schematic=True, verilog=kit_verilog(kit))
    assert not r.ok and any("netlist" in m for m in r.mismatches)


def test_flop_model_without_clear_fails(kit, tmp_path):
    """A Verilog model that ignores the clear disagrees with the stimulus."""
    flop = get_kit_cell(KIT_FLOP, kit)
    r = check_function(kit, kit_spice(kit), flop, TYP, tmp_path, allow_schematic=True,
                       verilog=CASES / "flop_no_clear.v")
    assert not r.ok
    assert any("Verilog model gives" in m for m in r.mismatches)


def test_driven_input_takes_roles_not_pins(kit):
    cell = get_cell(CELL)
    line = driven_input("enable", [(0.0, 1), (1.0, 0)], 1.2, 20.0, 2.0)
    assert f" {bench_net('enable')} vdd 0 {DRIVER_NAME}" in line
    with pytest.raises(ItselError, match="not a driven role"):
        driven_input(cell.pin_by_role("data"), [(0.0, 1)], 1.2, 20.0, 2.0)
    # the instance connects every pin to the bench net of its role
    dut = dut_line(cell).split()
    assert dut[1:-1] == [bench_net(cell.role_of(p)) for p in cell.pin_names]


def test_pin_without_role_is_refused():
    """A CellSpec whose pins carry no role cannot be benched (its pins would
    float on nets of their own names)."""
    cell = get_cell(CELL)
    bare = replace(cell, pins=tuple(replace(p, role="") for p in cell.pins))
    with pytest.raises(ItselError, match="have no role"):
        dut_line(bare)
