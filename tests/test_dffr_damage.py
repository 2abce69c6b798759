"""Damage cases of the DICE flip-flop dice_dffr_x1, each made from a COPY of
the main job's build (build/dice_dffr_x1, read only) by a deliberate test bug
in tests/cases/faults/dffr_damage.py, and each put to the product gate named
for it:

1. one interlock wire of the slave DICE cut in the layout: the kit LVS
   (itsel.signoff.run_lvs) must fail; the Magic extraction of the cut layout
   (itsel.pex.extract_cell) must differ from the build's in that one gate,
   and the build's upset gate (itsel.sim.upset.check_upsets, 50 fC 5/50 ps
   in hold, both values, typ), which holds on every node of the intact
   extraction (test_intact_build_passes[upset]), must flip it when it strikes
   the slave's nodes;
2. the clear disconnected from one storage node (the source/drain of the
   slave's Y1 clear transistor moved onto a net of its own in a copy of the
   build's extraction): the function check (itsel.sim.func.check_function
   against the Verilog model, clear asserted in each clock phase, typ) and
   the upset gate pass it (the interlock completes the clear, later); the
   re-simulation of the clear arc against the build's Liberty must fail;
3. D and RESET_B labels swapped in the layout: the kit LVS, which checks pin
   and net names, must fail;
4. the clock's Metal3 drawn out to the top and bottom row edges, over the
   Metal3 pads of the platform's rail via stacks: the build's kit DRC gate
   (itsel.build.kit_drc_runs: the cell between end-caps, as it is and under
   a PDN strap, extra rules on) must fail, on the short it is there to catch;
5. the Activ of the ring's left-edge segment removed: the cell between
   end-caps still passes the ring judgement (the end-cap draws the same
   piece), the cell alone (itsel.build.ring_judgement, as the ring_closure
   gate judges it) must fail.

test_intact_build_passes runs the same four checks on the intact build, so
that a failure above is the damage's.  Each ngspice and DRC call here uses
one process (workers=1, jobs=1): under `pytest -n 2` at most two run at once.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from conftest import load_case
from itsel import corners
from itsel.build import STRAP_SHORT, UPSET, kit_drc_runs
from itsel.cells import get_cell
from itsel.pex import extract_cell
from itsel.sim.func import check_function
from itsel.sim.netlist import element_nodes
from itsel.sim.upset import check_upsets
from itsel.signoff import run_lvs

faults = load_case("faults/dffr_damage.py")  # the planted faults (tests/cases/faults/)

CELL = "dice_dffr_x1"
TYP = corners.TYP
SLAVE = "slave"
# Y0's pull-down NMOS MN28 takes its gate from Y1; this wire runs from that gate
# contact to a Via1 pad of Y1.  (Cutting Y0-MN31.gate instead leaves the Y0
# label on the cut-off gate side: Magic then names the storage node a_...#.)
SLAVE_WIRE = "Y1-MN28.gate"
CLEAR_NODE = "Y1"  # the slave node Q is driven from (Q = !Y1)


def _upset(kit, netlist: Path, run_dir: Path, nodes=None):
    """The build's upset gate at typ (its charge and pulse shape, itsel.build.UPSET)
    on every storage node, or on ``nodes`` only."""
    return check_upsets(kit, netlist, get_cell(CELL), TYP, run_dir, charge_fc=UPSET["charge_fc"],
                        tau_r_ps=UPSET["tau_r_ps"], tau_f_ps=UPSET["tau_f_ps"], nodes=nodes, workers=1)


@pytest.fixture(scope="module")
def build(flop_build) -> dict:
    """Paths of the main job's build (read only)."""
    single = sorted((flop_build / "context" / "single").glob("*.gds"))
    assert len(single) == 1, single
    return {"gds": flop_build / f"{CELL}.gds", "cdl": flop_build / f"{CELL}.cdl",
            "pex": flop_build / "pex" / f"{CELL}.pex.spice", "single": single[0]}


# ---------------------------------------------------------------------------
# the intact build passes every check the cases use
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("check", ["kit_lvs", "function", "upset", "resim", "drc_under_strap"])
def test_intact_build_passes(build, kit, tech, tmp_path, check):
    cell = get_cell(CELL)
    if check == "kit_lvs":
        r = run_lvs(kit, build["gds"], build["cdl"], CELL, tmp_path / "lvs")
        assert r.match, r.mismatches
    elif check == "function":
        r = check_function(kit, build["pex"], cell, TYP, tmp_path / "func")
        assert not r.schematic and r.ok, r.mismatches
    elif check == "upset":
        r = _upset(kit, build["pex"], tmp_path / "upset")
        assert not r.schematic and r.ok, [x.as_dict() for x in r.flipped]
        assert {(x.node, x.stored) for x in r.rows} == {(n, s) for n in cell.storage_nodes for s in (0, 1)}
    elif check == "resim":
        from itsel.libcheck import resim_arcs_check

        lib = build["pex"].parent.parent / f"{CELL}_{TYP}.lib"
        r = resim_arcs_check(kit, lib, build["pex"], cell, TYP, tmp_path / "resim")
        assert r.ok, r.table()
        clr, clk, q = cell.pin_by_role("clear"), cell.pin_by_role("clock"), cell.pin_by_role("q")
        assert {x.entry.split(" [")[0] for x in r.rows} == {
            f"{q}<-{clk}.cell_rise", f"{q}<-{clk}.rise_transition", f"{q}<-{clk}.cell_fall",
            f"{q}<-{clk}.fall_transition", f"{q}<-{clr}.cell_fall", f"{q}<-{clr}.fall_transition"}
    else:
        top = build["single"].stem
        dg = kit_drc_runs(kit, tech, (build["single"], top), tmp_path / "drc", jobs=1)
        assert set(dg.results) == {"single", "under_strap"} and dg.kit_runs == 1
        assert dg.ok, dg.counts


# ---------------------------------------------------------------------------
# 1. a slave interlock wire cut
# ---------------------------------------------------------------------------
def test_slave_interlock_cut_fails_lvs_and_flips(build, kit, tech, tmp_path):
    cell = get_cell(CELL)
    gds = tmp_path / "cut" / f"{CELL}.gds"
    desc = faults.cut_latch_interlock(build["gds"], CELL, gds, cell, SLAVE, SLAVE_WIRE, tech)
    assert desc.startswith("cut_interlock")

    lvs = run_lvs(kit, gds, build["cdl"], CELL, tmp_path / "lvs")
    assert not lvs.match, (desc, "kit LVS matched the cut layout")
    assert not lvs.terms["kit_outcome"], (desc, lvs.mismatches)

    # the cut layout's own extraction: one gate opened, nothing else changed
    pex = extract_cell(kit, gds, cell, tmp_path / "pex")
    changed = faults.opened_gates(build["pex"], pex.netlist, CELL)
    assert len(changed) == 1, changed
    (was, now), = changed
    node, device = SLAVE_WIRE.split("-")[0], SLAVE_WIRE.split("-")[1].split(".")[0]
    a, b = element_nodes(was), element_nodes(now)
    assert a[1] == node and b[1] != node and b[1] not in cell.storage_nodes + cell.pin_names, changed
    assert {a[0], a[2]} & (set(faults.latch_nodes(cell, SLAVE)) - {node}), changed  # a DICE core device
    assert (a[0], a[2], a[3]) == (b[0], b[2], b[3]), changed

    # the gate's pulse on the slave's nodes (both values): the intact extraction holds
    # it on every node (test_intact_build_passes[upset]); the cut one must flip
    slave = faults.latch_nodes(cell, SLAVE)
    cut = _upset(kit, pex.netlist, tmp_path / "upset", nodes=slave)
    assert {(x.node, x.stored) for x in cut.rows} == {(n, s) for n in slave for s in (0, 1)}
    assert not cut.schematic and not cut.ok, (desc, f"{device}'s gate opened: no strike flipped the cell")
    assert all(x.charge_fc == UPSET["charge_fc"] for x in cut.rows)


# ---------------------------------------------------------------------------
# 2. the clear disconnected from one storage node
# ---------------------------------------------------------------------------
def test_clear_disconnected_from_one_node_caught(build, kit, tmp_path):
    """Neither the function check nor the upset gate sees this one: the other
    three cleared nodes of the DICE pull the fourth over through the
    interlock, so the clear still works, later (Q's clear arc about 100 ps
    slower at typ).  The re-simulation of the clear arc against the build's
    Liberty (itsel.libcheck.resim_arcs_check, 5 % or 2 ps) catches it; the
    function check and the upset gate are run too, and their passing is
    asserted, so that a change in what catches it shows here."""
    from itsel.libcheck import resim_arcs_check

    cell = get_cell(CELL)
    bad = tmp_path / "pex" / f"{CELL}.pex.spice"
    desc = faults.disconnect_clear(build["pex"], bad, CLEAR_NODE, cell.pin_by_role("clear"))
    fr = check_function(kit, bad, cell, TYP, tmp_path / "func")
    ur = _upset(kit, bad, tmp_path / "upset")
    assert fr.ok and ur.ok, (desc, "the function check or the upset gate now catches it: say so above")
    lib = build["pex"].parent.parent / f"{CELL}_{TYP}.lib"
    rs = resim_arcs_check(kit, lib, bad, cell, TYP, tmp_path / "resim")
    clr, q = cell.pin_by_role("clear"), cell.pin_by_role("q")
    assert not rs.ok and any(x.entry.startswith(f"{q}<-{clr}.cell_fall") for x in rs.failed), (desc, rs.table())


# ---------------------------------------------------------------------------
# 3. D and RESET_B labels swapped
# ---------------------------------------------------------------------------
def test_data_and_clear_labels_swapped_fail_lvs(build, kit, tmp_path):
    cell = get_cell(CELL)
    a, b = cell.pin_by_role("data"), cell.pin_by_role("clear")
    gds = tmp_path / "swap" / f"{CELL}.gds"
    desc = faults.swap_pin_labels(build["gds"], CELL, gds, a, b)
    lvs = run_lvs(kit, gds, build["cdl"], CELL, tmp_path / "lvs")
    assert not lvs.match, (desc, "kit LVS matched with the labels swapped")
    assert any(f"layout {a} paired with schematic {b}" in m for m in lvs.mismatches), lvs.mismatches


# ---------------------------------------------------------------------------
# 4. the clock pin drawn onto the rail via stacks
# ---------------------------------------------------------------------------
def test_clock_onto_rail_vias_fails_drc_under_strap(build, kit, tech, tmp_path):
    top = build["single"].stem
    gds = tmp_path / "pin" / build["single"].name
    desc = faults.clock_onto_rail_vias(build["single"], top, gds, tech)
    dg = kit_drc_runs(kit, tech, (gds, top), tmp_path / "drc", jobs=1)
    assert set(dg.results) == {"single", "under_strap"} and dg.kit_runs == 1
    assert not dg.ok, (
        f"{desc}: the kit DRC gate is clean ({dg.brief}): under the strap the clock's "
        f"{tech.CLOCK_LAYER} overlaps the rail via pads on that layer and merges with them (a short of the "
        f"clock to both rails), which no spacing rule sees")
    key = f"{STRAP_SHORT}.{tech.CLOCK_LAYER}"
    assert dg.results["under_strap"].counts.get(key, 0) >= 1, (
        f"{desc}: the gate fails ({dg.brief}) but not on the short it is meant to catch: no {key} under the strap")
    assert dg.results["single"].clean, f"{desc}: the cell alone is not clean ({dg.brief}): the case is not the short alone"


def test_left_ring_segment_lost_fails_ring_closure_alone(build, tech, tmp_path):
    """The Activ of the cell's left ring segment removed: between end-caps the
    ring still closes (the end-cap draws the same piece), so the contexts pass;
    judged alone (itsel.build.ring_judgement, the gate's own verdict) the cell
    fails, its islands no longer each in a closed ring."""
    from itsel.build import ring_judgement
    from itsel.layout import make_context

    cell = get_cell(CELL)
    gds = tmp_path / f"{CELL}.gds"
    desc = faults.left_ring_activ_removed(build["gds"], CELL, gds, tech)
    tap = build["gds"].parent / "context" / "tapcap_x1" / "tapcap_x1.gds"
    single = make_context("single", gds, CELL, tap, tech, tmp_path / "single")
    cap = get_cell("tapcap_x1")
    expected = {"single": cell.nmos_islands + 2 * cap.nmos_islands, "cell": cell.nmos_islands}
    ctx, _ = ring_judgement(tech, {"single": (single.gds, single.top)}, {"single": expected["single"]})
    assert not ctx, f"{desc}: the context already fails ({ctx}): the case is not the one the cell alone catches"
    alone, found = ring_judgement(tech, {"cell": (gds, CELL)}, {"cell": expected["cell"]})
    assert alone, f"{desc}: the cell alone passes the ring judgement ({found})"
    intact, _ = ring_judgement(tech, {"cell": (build["gds"], CELL)}, {"cell": expected["cell"]})
    assert not intact, intact
