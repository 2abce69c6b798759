"""The main job's build (build/, made by `make` before the tests): every gate
passed in order, the summary says what it must, the committed views are the
regenerated ones, and the damage cases made from this fresh build are caught
by their gates (damaged copies in tmp_path, never in build/)."""
from __future__ import annotations

import json
import re
import shutil
import sys
from pathlib import Path

import pytest

from conftest import REPO, load_case

from itsel.cells import get_cell
from itsel.pex import run_pex
from itsel.signoff import run_lvs
from itsel.sim.upset import check_upsets
from itsel.views.lef import compare_lef

sys.path.insert(0, str(REPO / "benches"))
from bench import upset_bench  # noqa: E402  (the separate upset bench)

from itsel import corners

TYP, SLOW = corners.TYP, corners.upset_names()[1]
ALL = corners.names()
LATCH_GATES = (["layout", "kit_xor", "ring_closure", "kit_drc", "kit_lvs", "netgen_lvs", "extraction",
                "parasitics"] + [f"function_{c}" for c in ALL] + [f"upset_{c}" for c in corners.upset_names()]
               + [f"characterization_{c}" for c in ALL] + ["lef_vs_gds"])
TAPCAP_GATES = ["layout", "kit_xor", "ring_closure", "kit_drc", "kit_lvs", "lef_vs_gds"]


def _summary(d: Path) -> dict:
    return json.loads((d / "summary.json").read_text())


BUILDS = {"dice_lat_x1": "dice_build", "dice_dffr_x1": "flop_build", "tapcap_x1": "tapcap_build",
          "ms_dffr_x1": "ms_build"}


def _build(request, name: str) -> Path:
    """The main job's build of ``name`` (its fixture: fails when not built)."""
    return request.getfixturevalue(BUILDS[name])


@pytest.mark.parametrize("name,gates", [("dice_lat_x1", LATCH_GATES), ("dice_dffr_x1", LATCH_GATES),
                                        ("ms_dffr_x1", LATCH_GATES), ("tapcap_x1", TAPCAP_GATES)])
def test_summary_every_gate_in_order(name, gates, request):
    d = _build(request, name)
    s = _summary(d)
    assert s["status"] == "pass" and s["failed_gate"] is None
    assert [g["gate"] for g in s["gates"]] == gates
    assert all(g["ok"] for g in s["gates"])
    assert all(isinstance(g.get("time_s"), (int, float)) for g in s["gates"])  # each gate's wall time
    assert s["generator"] == "klayout.db"
    for k in ("gds", "cdl", "lef", "verilog"):  # every cell ships these
        assert Path(s["paths"][k]).is_file(), k
    assert "lclayout" in s and "ran" in s["lclayout"]
    drc = next(g for g in s["gates"] if g["gate"] == "kit_drc")
    assert all(c == {} for c in drc["violations"].values())
    assert set(drc["violations"]) >= {"single", "array", "mixed"}
    ring = next(g for g in s["gates"] if g["gate"] == "ring_closure")
    # the single, array and mixed contexts, and a storage cell alone (cell.json rings_close_alone)
    assert len(ring["islands"]) == (3 if name == "tapcap_x1" else 4) and ring["islands"] == ring["expected_islands"]


def test_summary_paths_and_figures(dice_build):
    s = _summary(dice_build)
    p = s["paths"]
    for k in ("gds", "cdl", "pex", "lef", "verilog", "datasheet", "context_single", "context_array"):
        assert Path(p[k]).is_file(), k
    assert set(p["lib"]) == set(ALL) and all(Path(x).is_file() for x in p["lib"].values())
    f = s["figures"]
    assert f["height_um"] == 5.04
    assert abs(f["width_um"] / 0.48 - round(f["width_um"] / 0.48)) < 1e-9
    assert f["area_um2"] == pytest.approx(f["width_um"] * f["height_um"], abs=1e-3)
    assert set(f["upset"]) == set(corners.upset_names())
    for c, u in f["upset"].items():
        assert u["tau_r_ps"] == 5.0 and u["tau_f_ps"] == 50.0 and u["gate_ok"]
        assert {"hold", "pair", "window"} <= set(u)
    assert set(f["char"]) == set(ALL)
    lc = s["lclayout"]
    # lclayout's verdict, from the committed record (cells/dice_lat_x1/lclayout.json): its placer's
    # set-up did not end on the 26 transistors, so no layout of its own; not used
    assert lc["ran"] and not lc["ok"] and not lc["routed"] and lc["gates"] == {}
    assert "Initialize placer" in lc["failure"] and not lc["used"] and "no routed layout" in lc["why_not_used"]
    up = next(g for g in s["gates"] if g["gate"] == f"upset_{TYP}")
    assert up["charge_fc"] >= 50.0


@pytest.mark.parametrize("name", list(BUILDS))
def test_committed_lef_is_the_regenerated_one(name, request):
    d = _build(request, name)
    r = compare_lef(REPO / "lib" / f"{name}.lef", d / f"{name}.lef")
    assert r.ok, r.problems


@pytest.mark.parametrize("dy", [0.005, -0.005])
def test_committed_lef_that_differs_fails(dice_build, tmp_path, dy):
    """A committed LEF with one pin rectangle 5 nm off is not the regenerated one."""
    text = (REPO / "lib" / "dice_lat_x1.lef").read_text()
    m = re.search(r"(PIN Q\b.*?RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", text, re.S)
    y1, y2 = float(m.group(3)) + dy, float(m.group(5)) + dy
    bad = text[:m.start(3)] + f"{y1:.3f} {m.group(4)} {y2:.3f}" + text[m.end(5):]
    (tmp_path / "dice_lat_x1.lef").write_text(bad)
    r = compare_lef(tmp_path / "dice_lat_x1.lef", dice_build / "dice_lat_x1.lef")
    assert not r.ok


@pytest.fixture(scope="module")
def interlock_cut(dice_build, kit, tech, tmp_path_factory):
    """One DICE interlock wire cut in a copy of the built layout, extracted
    (tests/cases/faults/layout.py finds the wire in the cell's layout plan):
    X3's wire to the gate of MN2, X2's pull-down, which leaves that gate
    floating and the latch holding both values until a node is struck (the
    first wire the plan lists, X0's to MN3, leaves it without a stable 1,
    which the upset benches' probe refuses as an error)."""
    faults = load_case("faults/layout.py")
    root = tmp_path_factory.mktemp("interlock_cut")
    gds = root / "dice_lat_x1.gds"
    desc = faults.cut_interlock(dice_build / "dice_lat_x1.gds", "dice_lat_x1", gds, name="X3-MN2.gate", tech=tech)
    pex = run_pex(kit, gds, "dice_lat_x1", root / "pex")
    return {"gds": gds, "desc": desc, "netlist": pex.netlist, "root": root}


def test_interlock_cut_fails_lvs(interlock_cut, kit):
    r = run_lvs(kit, interlock_cut["gds"], get_cell("dice_lat_x1").cdl, "dice_lat_x1",
                interlock_cut["root"] / "lvs")
    assert not r.match, interlock_cut["desc"]


def test_interlock_cut_now_flips_with_the_same_pulse(interlock_cut, dice_build, kit, tmp_path):
    """The 50 fC (5/50 ps) pulse that the intact cell survives flips the cut one."""
    cell = get_cell("dice_lat_x1")
    intact = check_upsets(kit, dice_build / "pex" / "dice_lat_x1.pex.spice", cell, TYP,
                          tmp_path / "intact", charge_fc=50.0, workers=4)
    cut = check_upsets(kit, interlock_cut["netlist"], cell, TYP, tmp_path / "cut", charge_fc=50.0, workers=4)
    assert intact.ok, intact.problems
    assert not cut.problems, cut.problems
    assert not cut.ok and any(r.flipped for r in cut.rows)


@pytest.fixture(scope="module")
def driver_cut(dice_build, kit, tech, tmp_path_factory):
    """X0's write driver's PMOS cut off its write net DB0 in a copy of the
    built layout (tests/cases/faults/layout.py, a deliberate test bug),
    extracted."""
    faults = load_case("faults/layout.py")
    root = tmp_path_factory.mktemp("driver_cut")
    gds = root / "dice_lat_x1.gds"
    desc = faults.disconnect_driver_pmos(dice_build / "dice_lat_x1.gds", "dice_lat_x1", gds, "DB0", tech=tech)
    pex = run_pex(kit, gds, "dice_lat_x1", root / "pex")
    return {"gds": gds, "desc": desc, "netlist": pex.netlist, "root": root}


def test_write_driver_disconnected_fails_lvs(driver_cut, kit):
    r = run_lvs(kit, driver_cut["gds"], get_cell("dice_lat_x1").cdl, "dice_lat_x1", driver_cut["root"] / "lvs")
    assert not r.match, driver_cut["desc"]


# cases of this file that do not catch yet (targets.json listed_misses, GAPS.md), with the reason
DRIVER_CUT_MISSES = {
    "upset gate": "X0's write driver with its PMOS cut off DB0 (the kit LVS catches it) changes nothing in hold, "
                  "where the pass gates are off and the DICE holds its nodes itself: 50 fC on every node, both "
                  "values, flips nothing at typ or slow (nor does the function gate see it: X0 is still written "
                  "high through the DICE's own PMOS; nor, in a run of the fast closing-edge window at slow "
                  "on the same netlist not kept as a command, any strike on a node or write net up to 200 fC)",
}


def test_write_driver_disconnected_upset_gate(driver_cut, kit, tmp_path):
    """A listed miss: the upset gate (50 fC on every storage node in hold)
    on the damaged netlist still passes at typ and slow; this test fails
    once it catches the fault (then the row goes)."""
    cell = get_cell("dice_lat_x1")
    for corner in (TYP, SLOW):
        r = check_upsets(kit, driver_cut["netlist"], cell, corner, tmp_path / corner, charge_fc=50.0, workers=2)
        assert r.rows and r.ok, f"the upset gate now catches it at {corner}: {DRIVER_CUT_MISSES['upset gate']}"


def test_listed_misses_are_the_gaps_rows():
    """Every case this file lets miss is a row of targets.json's
    listed_misses with the same reason, and no row of this file's tests is
    listed there without a case here."""
    from itsel.kitfigures import load_targets

    t = "tests/test_build_outputs.py::test_write_driver_disconnected_upset_gate"
    here = {(t, k, w) for k, w in DRIVER_CUT_MISSES.items()}
    rows = {(x["test"], x["case"], x["why"]) for x in load_targets()["listed_misses"]["rows"]
            if x["test"].startswith("tests/test_build_outputs.py::")}
    assert rows == here, rows ^ here


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_upset_gate_against_separate_bench(dice_build, kit, tmp_path, corner):
    """The reported hold figures re-measured by benches/upset.sp on the built
    netlist: no flip at the 50 fC gate charge; where the hold Qcrit is
    reported as no flip up to the bisection's top, none at the top either;
    where it is a number, no flip one resolution step below it and a flip at it;
    where it is a bracket, a flip at its top and none at its bottom."""
    s = _summary(dice_build)
    assert next(g for g in s["gates"] if g["gate"] == f"upset_{corner}")["ok"]
    hold = s["figures"]["upset"][corner]["hold"]
    netlist = dice_build / "pex" / "dice_lat_x1.pex.spice"
    cell = get_cell("dice_lat_x1")
    for node, stored in (("X1", 0), ("X1", 1), ("X2", 1), ("X3", 0)):
        q = hold["qcrit_fc"][f"{node}/{stored}"]
        trials = [(50.0, False)]
        if q is None:
            trials.append((hold["top_fc"], False))
        elif isinstance(q, (int, float)) and not isinstance(q, bool):
            trials += [(q, True), (q - hold["resolution_fc"], False)]
        elif isinstance(q, list) and len(q) == 2 and all(isinstance(x, (int, float)) for x in q):
            trials += [(q[1], True), (q[0], False)]  # a bracket: a flip at its top, none at its bottom
        else:
            pytest.fail(f"hold Qcrit of {node}/{stored} at {corner} is {q!r}: not a number, a bracket or none")
        for charge, flips in trials:
            r = upset_bench(kit, netlist, cell, corner, tmp_path / f"{node}{stored}_{charge:g}", node, stored,
                            charge)
            assert r["charge_fc"] >= charge
            assert r["flipped"] == flips, (node, stored, charge, r)


def test_separate_bench_sees_the_cut_flip(interlock_cut, kit, tmp_path):
    """The bench is not blind: on the cut cell (MN2's gate, X3, floating) a
    50 fC hit on X2 holding 0 (stored D=0) flips it."""
    r = upset_bench(kit, interlock_cut["netlist"], get_cell("dice_lat_x1"), TYP, tmp_path / "cut", "X2", 0, 50.0)
    assert r["pre"]["X2"] == 0
    assert r["flipped"], r


# ---------------------------------------------------------------------------
# the routed block of the main job (build/block)
# ---------------------------------------------------------------------------
@pytest.fixture(scope="session")
def block_build(dice_build, tapcap_build) -> Path:
    d = REPO / "build" / "block"
    if not (d / "summary.json").is_file():
        pytest.fail("the block is not built: run `make` (itsel block) before the tests", pytrace=False)
    return d


def test_block_every_gate_passed(block_build):
    s = _summary(block_build)
    assert s["ok"] and all(s["gates"].values()), s["gates"]
    assert set(s["gates"]) == {"netlist", "constraints", "route", "drc", "lvs", "sta"}
    assert s["drc"]["clean"] and s["drc"]["total"] == 0
    assert s["lvs"]["match"]
    assert s["pnr"]["metrics"]["latches"] >= 8 and s["pnr"]["route_violations"] == 0


def test_block_latches_under_a_strap_beside_its_via_stacks(block_build, tech):
    """No keep-out around the PDN straps: latches sit under a strap in the
    routed block (whose DRC is clean: test_block_every_gate_passed), and the
    via stacks' pads on the layers a cell draws reach no further into a row
    than the tech's RAIL_VIA_REACH, the figure the cells' clock pins keep
    clear of (CLOCK_END_Y)."""
    import klayout.db as db

    from itsel.block import load_spec, pdn_straps

    s = _summary(block_build)
    assert s["pnr"]["metrics"]["latches_under_straps"], s["pnr"]["metrics"]
    spec = load_spec()
    ly = db.Layout()
    ly.read(str(block_build / "itsel_chain8.gds"))
    top = ly.top_cell()
    h = float(tech.CELL_HEIGHT)
    y0, y1 = spec.core_area[1], spec.core_area[3]
    for x0, x1 in pdn_straps(spec):
        for layer, reach in tech.RAIL_VIA_REACH.items():
            li = ly.find_layer(*tech.layers[layer])
            reg = db.Region(top.begin_shapes_rec(li)) & db.Region(db.Box(int(x0 / ly.dbu), int(y0 / ly.dbu),
                                                                        int(x1 / ly.dbu), int(y1 / ly.dbu)))
            seen = 0.0
            for k in range(1, int(round((y1 - y0) / h))):  # the rails between rows
                yr = y0 + k * h
                band = reg & db.Region(db.Box(int(x0 / ly.dbu), int((yr - h / 4) / ly.dbu),
                                              int(x1 / ly.dbu), int((yr + h / 4) / ly.dbu)))
                for p in band.each():
                    b = p.bbox()
                    if b.bottom * ly.dbu < yr < b.top * ly.dbu and b.height() * ly.dbu < 1.0:  # a pad on the rail
                        seen = max(seen, yr - b.bottom * ly.dbu, b.top * ly.dbu - yr)
            assert 0 < seen <= reach + 1e-6, (layer, seen, reach)


def test_block_constraints_in_use_are_the_spec(block_build):
    """The SDC, derates, limits and corner/RC pairs given to OpenROAD and
    OpenSTA in the main job's run are the spec file's values."""
    from itsel.block import DEFAULT_SPEC, check_constraints, load_spec

    spec = load_spec(DEFAULT_SPEC)
    assert check_constraints(spec, block_build / "itsel_chain8.sdc", block_build / "pnr" / "pnr.tcl",
                             block_build / "sta" / "sta.tcl") == []


@pytest.mark.parametrize("pat,rep", [(r"-late 1\.05\b", "-late 1.06"), (r"set_max_capacitance (\S+)", "set_max_capacitance 0.2")])
def test_block_constraints_one_value_changed_fails(block_build, tmp_path, pat, rep):
    from itsel.block import DEFAULT_SPEC, check_constraints, load_spec

    text = (block_build / "itsel_chain8.sdc").read_text()
    bad, n = re.subn(pat, rep, text, count=1)
    assert n == 1, pat
    sdc = tmp_path / "itsel_chain8.sdc"
    sdc.write_text(bad)
    pnr = (block_build / "pnr" / "pnr.tcl").read_text().replace(str((block_build / "itsel_chain8.sdc").resolve()), str(sdc.resolve()))
    sta = (block_build / "sta" / "sta.tcl").read_text().replace(str((block_build / "itsel_chain8.sdc").resolve()), str(sdc.resolve()))
    (tmp_path / "pnr.tcl").write_text(pnr)
    (tmp_path / "sta.tcl").write_text(sta)
    assert check_constraints(load_spec(DEFAULT_SPEC), sdc, tmp_path / "pnr.tcl", tmp_path / "sta.tcl")


def test_itsel_report_lists_gates_and_lclayout(dice_build, flop_build, tapcap_build):
    import subprocess

    p = subprocess.run([sys.executable, "-m", "itsel.cli", "report", "--build", str(dice_build.parent)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "dice_lat_x1: pass" in p.stdout and "tapcap_x1: pass" in p.stdout and "dice_dffr_x1: pass" in p.stdout
    assert "drawn by klayout.db; lclayout:" in p.stdout
    for g in LATCH_GATES:
        assert g in p.stdout


def test_built_verilog_specify_is_the_built_liberty(dice_build, tmp_path):
    """The shipped Verilog's path delays are the built Liberty's at the kit
    anchor (min:typ:max = fast:typ:slow), and Icarus compiles it with the
    specify block."""
    import subprocess

    from itsel.views.liberty import read_liberty

    text = (dice_build / "dice_lat_x1.v").read_text()
    m = re.search(r"\(posedge G => \(Q \+: D\)\) = \(([\d.]+):([\d.]+):([\d.]+), ([\d.]+):([\d.]+):([\d.]+)\);", text)
    assert m, "no G->Q path in the specify block"
    vals = [float(x) for x in m.groups()]
    fast = next(c for c in ALL if c not in (TYP, SLOW))
    lib = {c: read_liberty(dice_build / f"dice_lat_x1_{c}.lib").cell("dice_lat_x1") for c in ALL}
    arc = {c: lib[c].pin("Q").timing("G", "rising_edge") for c in ALL}
    look = lambda c, k: arc[c].tables[k].lookup(0.0966, 0.0234)  # noqa: E731
    for k, c in enumerate((fast, TYP, SLOW)):
        assert vals[k] == pytest.approx(look(c, "cell_rise"), abs=1e-4)
        assert vals[3 + k] == pytest.approx(look(c, "cell_fall"), abs=1e-4)
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "v"),
                        str(dice_build / "dice_lat_x1.v")], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr


@pytest.mark.parametrize("name", list(BUILDS))
def test_metal1_stays_inside_the_cell(name, request, tech):
    """Metal1 apart from the rails lies inside the cell, at least half an M1.b
    from the left and right edges (abutted cells never meet in Metal1 but on
    the rails); the rails run the full width and stop at the boundary."""
    import klayout.db as db

    d = _build(request, name)
    ly = db.Layout()
    ly.read(str(d / f"{name}.gds"))
    top = ly.cell(name)
    bnd = db.Region(top.begin_shapes_rec(ly.layer(*tech.layers["prBoundary"]))).bbox()
    m1 = db.Region(top.begin_shapes_rec(ly.layer(*tech.layers["Metal1"]))).merged()
    half = round(tech.rule("M1.b") * 1000 / 2)
    rail_half = round(tech.RAIL_WIDTH * 1000 / 2)
    for p in m1.each():
        b = p.bbox()
        if b.left == bnd.left and b.right == bnd.right:  # a rail (with what hangs on it)
            assert b.bottom == bnd.bottom - rail_half or b.top == bnd.top + rail_half, b
            continue
        assert b.left >= bnd.left + half and b.right <= bnd.right - half, f"Metal1 {b} near/over the edge"
        assert b.bottom >= bnd.bottom and b.top <= bnd.top, f"Metal1 {b} leaves the cell"


def _numbers(text: str) -> list[float]:
    return [float(x) for x in re.findall(r"-?\d+\.\d+|-?\d+", text)]


def _table_differences(shown: list[str], built: list[str]) -> list[str]:
    """Rows of the README table that are not the build's: labels and layout
    exact, numbers to display rounding or the 1 % the regeneration check allows."""
    bad = []
    def labels(rows):  # a cell's table after another's: a blank line between them
        return [r.split("|")[1].strip() if "|" in r else r.strip() for r in rows]

    if labels(shown) != labels(built):
        return ["the rows differ"]
    for a, b in zip(shown[2:], built[2:]):
        na, nb = _numbers(a), _numbers(b)
        if (len(na) != len(nb) or re.sub(r"[-\d.]+", "#", a) != re.sub(r"[-\d.]+", "#", b)
                or any(abs(x - y) > max(0.01 * abs(y), 0.0015) for x, y in zip(na, nb))):
            bad.append(f"README: {a}\nbuild:  {b}")
    return bad


def test_readme_figures_are_the_builds(dice_build, kit):
    """The README's table (every figure reported beside the kit's latch) is the
    one `itsel report --readme-table` writes from this build's Liberty and
    summary (whose entries the separate benches re-measure)."""
    from itsel.report import TABLE_BEGIN, TABLE_END, readme_table

    readme = (REPO / "README.md").read_text()
    shown = readme.split(TABLE_BEGIN, 1)[1].split(TABLE_END, 1)[0].strip().splitlines()
    assert _table_differences(shown, readme_table(dice_build.parent, kit).splitlines()) == []


@pytest.mark.parametrize("factor,caught", [(1.02, True), (0.98, True), (1.004, False)])
def test_readme_check_catches_a_changed_figure(dice_build, kit, factor, caught):
    """A README G->Q delay 2 % off either way is caught; 0.4 % (rounding) is not."""
    from itsel.report import readme_table

    built = readme_table(dice_build.parent, kit).splitlines()
    i = next(k for k, r in enumerate(built) if r.startswith("| G->Q"))
    x = _numbers(built[i])[0]
    shown = list(built)
    shown[i] = built[i].replace(f"{x:.3f}", f"{x * factor:.3f}", 1)
    assert bool(_table_differences(shown, built)) == caught


def test_readme_block_figures_are_the_builds(block_build):
    s = _summary(block_build)["sta"]
    readme = (REPO / "README.md").read_text()
    for label, keys in (("worst setup slack (ns)", ("setup_ns",)), ("worst hold slack (ns)", ("hold_ns",)),
                        ("worst recovery / removal slack (ns)", ("recovery_ns", "removal_ns"))):
        row = next(r for r in readme.splitlines() if r.startswith(f"| {label} |"))
        shown = _numbers(row.split("|", 2)[2])
        assert len(shown) == len(ALL) * len(keys), row
        want = [s[k][corners.short(c)] for c in ALL for k in keys]
        for v, w in zip(shown, want):
            assert abs(v - w) <= 0.01, (row, v, w)


def _gap_lines(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if ln.startswith("| ") and not ln.startswith("| figure |")]


def test_gaps_file_is_the_builds(dice_build, kit):
    """GAPS.md holds exactly the targets this build misses (`itsel report
    --gaps` from targets.json), measured values to display rounding."""
    from itsel.report import gaps_text

    shown = _gap_lines((REPO / "GAPS.md").read_text())
    built = _gap_lines(gaps_text(dice_build.parent, kit))
    assert [r.split("|")[1] for r in shown] == [r.split("|")[1] for r in built], (shown, built)
    for a, b in zip(shown, built):
        # a toggle rate (itsel chain) is a bisection's bracket end: a chain run again on a new extraction
        # may move it by a step (1.6 %), and a target relative to the kit's rate with it; two steps allowed
        rate = "toggle rate" in a.split("|")[1]
        rel = 64 ** (2 / 256) - 1 + 0.002 if rate else 0.01
        ta, tb = a.split("|")[2], b.split("|")[2]
        num = r"-?\d+\.?\d*"
        assert (re.sub(num, "#", ta) == re.sub(num, "#", tb)) if rate else ta == tb, (a, b)
        for col in ((2, 3) if rate else (3,)):
            na, nb = _numbers(a.split("|")[col]), _numbers(b.split("|")[col])
            assert len(na) == len(nb) and all(abs(x - y) <= max(rel * abs(y), 0.0015) for x, y in zip(na, nb)), (a, b)


def test_gaps_check_catches_a_missing_row(dice_build, kit):
    """A GAPS.md with one row dropped (or none at all while the build misses a
    target) is not the build's."""
    from itsel.report import gaps_text

    built = _gap_lines(gaps_text(dice_build.parent, kit))
    assert built, "the build meets every target: this damage case needs a row to drop"
    shown = built[1:]
    assert [r.split("|")[1:3] for r in shown] != [r.split("|")[1:3] for r in built]


def test_lclayout_verdict_cached_by_content(dice_build, tech, tmp_path):
    """lclayout's verdict is cached by the content of the CDL (and the tech
    file and ITSEL's lclayout code): the main job's record names its key, a
    second build finds it in build/.cache, and a CDL that differs in one
    width has another key."""
    import dataclasses

    from itsel.build import _lclayout_key, _lclayout_verdict

    cell = get_cell("dice_lat_x1")
    rec = _summary(dice_build)["lclayout"]
    key = _lclayout_key(cell, tech)
    assert rec["cache_key"] == key
    cached = dice_build.parent / ".cache" / "lclayout" / f"dice_lat_x1_{key}.json"
    assert cached.is_file()
    again = _lclayout_verdict(cell, tech, None, tmp_path / "lcl", dice_build.parent / ".cache" / "lclayout")
    assert again["cached"] and again["cache_key"] == key and not (tmp_path / "lcl").exists()
    copy = tmp_path / "cells" / "dice_lat_x1"
    shutil.copytree(cell.dir, copy)
    cdl = copy / "dice_lat_x1.cdl"
    cdl.write_text(cdl.read_text().replace("MN0 X0 X1 VSS VSS sg13_lv_nmos w=0.55u", "MN0 X0 X1 VSS VSS sg13_lv_nmos w=0.60u"))
    other = dataclasses.replace(cell, base=copy.parent)
    assert other.cdl.read_text() != cell.cdl.read_text()
    assert _lclayout_key(other, tech) != key


@pytest.mark.parametrize("name", ["dice_lat_x1", "dice_dffr_x1", "ms_dffr_x1"])
def test_committed_lclayout_record_is_current(name, tech):
    """cells/<cell>/lclayout.json, the verdict the build uses instead of running
    lclayout again, carries the cell's current key (the CDL, the tech file,
    ITSEL's lclayout code) and names no path of this machine; a stale one
    would make every build run lclayout again."""
    from itsel.build import _lclayout_key, lclayout_record

    cell = get_cell(name)
    data = lclayout_record(cell)
    assert data is not None, f"cells/{name}/lclayout.json is missing"
    key = _lclayout_key(cell, tech)
    assert data["cache_key"] == key, (
        f"cells/{name}/lclayout.json is stale (key {data['cache_key']}, now {key}): replace its record with "
        f"build/.cache/lclayout/{name}_{key}.json of a build that ran lclayout")
    text = json.dumps(data)
    assert str(REPO) not in text and "/tmp/" not in text


def test_a_stale_committed_lclayout_record_is_not_used(tech, tmp_path, monkeypatch):
    """A committed record whose key is not the cell's current one is not taken:
    lclayout runs (here a stand-in that records the call)."""
    import dataclasses

    from itsel import build

    cell = get_cell("dice_lat_x1")
    copy = tmp_path / "cells" / "dice_lat_x1"
    shutil.copytree(cell.dir, copy)
    rec = json.loads((copy / "lclayout.json").read_text())
    rec["cache_key"] = "0" * 20
    (copy / "lclayout.json").write_text(json.dumps(rec))
    other = dataclasses.replace(cell, base=copy.parent)
    calls = []
    monkeypatch.setattr(build, "_try_lclayout", lambda *a: calls.append(a) or {"ran": True, "ok": False})
    got = build._lclayout_verdict(other, tech, None, tmp_path / "lcl", tmp_path / "cache")
    assert calls and not got["cached"]
    # with the current key it is taken, and no run
    rec["cache_key"] = build._lclayout_key(other, tech)
    (copy / "lclayout.json").write_text(json.dumps(rec))
    calls.clear()
    got = build._lclayout_verdict(other, tech, None, tmp_path / "lcl2", tmp_path / "cache2")
    assert not calls and got["cached"] and got["record"] == "cells/dice_lat_x1/lclayout.json"


# ---------------------------------------------------------------------------
# the sensitive pairs of the cell data: the measured ones
# ---------------------------------------------------------------------------
def _pairs_below_single(fig: dict) -> dict[str, float]:
    """{"A+B": the lower pair Qcrit of the two stored values} of every pair
    that flips below the single-node figure (the weakest hold Qcrit, or the
    top charge when no single node flips)."""
    single = fig["hold"]["min_fc"] if fig["hold"]["min_fc"] is not None else fig["hold"]["top_fc"]
    out: dict[str, float] = {}
    for key, v in fig["pair"]["qcrit_fc"].items():
        ab = key.split("/")[0]
        if v is not None and v < single:
            out[ab] = min(v, out.get(ab, v))
    return out


@pytest.mark.parametrize("corner", corners.upset_names())
def test_sensitive_pairs_are_the_measured_ones(dice_build, corner):
    """dice_lat_x1's data list exactly the pairs whose pair Qcrit lies below
    the single-node figure in its build, at every upset corner, each with the
    build's value within one step of the charge lattice."""
    cell = get_cell("dice_lat_x1")
    fig = _summary(dice_build)["figures"]["upset"][corner]
    measured = _pairs_below_single(fig)
    step = fig["pair"]["top_fc"] / 2 ** fig["pair"]["steps"]
    (latch,) = cell.storage
    listed = {f"{a}+{b}" for a, b in latch.pairs}
    assert listed == set(measured), (sorted(listed), measured)
    data = {k: dict(v) for k, v in latch.pair_qcrit_fc}
    assert set(data) == listed
    for ab, v in measured.items():
        assert data[ab][corner] == pytest.approx(v, abs=step), (ab, corner, data[ab][corner], v)


def test_pairs_below_single_on_canned_figures():
    """The comparison's own edges: a pair at the single-node figure is not
    below it, one step under is; the lower of the two stored values counts
    (in either order); a pair that never flips is not listed."""
    fig = {"hold": {"min_fc": 40.0, "top_fc": 200.0},
           "pair": {"qcrit_fc": {"A+B/0": 40.0, "A+B/1": 60.0, "A+C/0": 39.2, "A+C/1": 20.0,
                                 "B+C/0": 30.0, "B+C/1": 12.0, "C+D/0": None, "C+D/1": None}}}
    assert _pairs_below_single(fig) == {"A+C": 20.0, "B+C": 12.0}
    fig["pair"]["qcrit_fc"].update({"B+C/0": 12.0, "B+C/1": 30.0})
    assert _pairs_below_single(fig)["B+C"] == 12.0
    fig["hold"]["min_fc"] = None  # no single node flips: below the top charge
    assert _pairs_below_single(fig) == {"A+B": 40.0, "A+C": 20.0, "B+C": 12.0}
