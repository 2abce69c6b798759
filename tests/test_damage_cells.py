"""Damage cases of the reference flip-flop ms_dffr_x1, each made from a COPY
of the main job's build (build/ms_dffr_x1, read only) by a deliberate test bug
in tests/cases/ (faults/dffr_damage.py for the layout, benches/flop_faults.py
for the Liberty), and each put to the product check named for it:

1. one feedback wire of the master's storage pair cut in the layout (the
   Metal1 from X0's node to the gate of MN15, X1's pull-down): the kit LVS
   (itsel.signoff.run_lvs) must fail, where it matches the intact build;
2. the setup tables of the typ Liberty halved (an optimistic setup): the
   re-simulation by the separate benches (itsel.libcheck.crosscheck against
   the committed bench figures of the build's extraction,
   tests/cases/refs/bench_ms_dffr_x1-typ_1p20V_25C.json) must add a failing
   setup row that the intact Liberty does not have.
"""
from __future__ import annotations

from conftest import load_case
from itsel import corners
from itsel.cells import get_cell
from itsel.libcheck import crosscheck
from itsel.signoff import run_lvs

layout_faults = load_case("faults/dffr_damage.py")
lib_faults = load_case("benches/flop_faults.py")
figs = load_case("benches/figures.py")

CELL = "ms_dffr_x1"
TYP = corners.TYP
MASTER = "master"
FEEDBACK_WIRE = "X0-MN15.gate"  # X1's pull-down takes its gate from X0


def test_ms_dffr_x1_damage_cases_caught(kit, tech, ms_build, request, tmp_path_factory, tmp_path):
    cell = get_cell(CELL)
    gds, cdl = ms_build / f"{CELL}.gds", ms_build / f"{CELL}.cdl"

    # 1. a feedback wire cut: the kit LVS, which matches the intact layout, must fail
    intact = run_lvs(kit, gds, cdl, CELL, tmp_path / "lvs_intact")
    assert intact.match, intact.mismatches
    wires = [w["name"] for w in layout_faults.latch_interlock_wires(cell, MASTER, tech)]
    assert FEEDBACK_WIRE in wires, wires
    cut = tmp_path / "cut" / f"{CELL}.gds"
    desc = layout_faults.cut_latch_interlock(gds, CELL, cut, cell, MASTER, FEEDBACK_WIRE, tech)
    lvs = run_lvs(kit, cut, cdl, CELL, tmp_path / "lvs_cut")
    assert not lvs.match, (desc, "kit LVS matched the cut layout")

    # 2. the setup halved: the re-simulation must add a failing setup row
    bench = figs.figures(request, kit, ms_build / "pex" / f"{CELL}.pex.spice", cell, TYP,
                         lambda: tmp_path_factory.mktemp("ms_flop_typ"), jobs=figs.JOBS)
    lib = ms_build / f"{CELL}_{TYP}.lib"
    base = {x.entry for x in crosscheck(kit, lib, None, cell, TYP, None, bench=bench).failed}
    p = {r: cell.pin_by_role(r) for r in ("data", "clock", "clear", "q")}
    bad = tmp_path / "setup_halved.lib"
    bad.write_text(lib_faults.setup_halved(lib.read_text(), CELL, p))
    new = [x for x in crosscheck(kit, bad, None, cell, TYP, None, bench=bench).failed if x.entry not in base]
    key = f"{p['data']}<-{p['clock']}.setup_rising"
    assert any(key in x.entry for x in new), (
        "setup halved not caught: no new failing row names " + key + "; new rows: "
        + "; ".join(f"{x.entry}: {x.lib} vs {x.bench}" for x in new))
