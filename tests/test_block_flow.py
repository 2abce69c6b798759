"""The block end to end on PLACEHOLDER cell views (tests/cases/block/placeholder.py):
the latch chain and its flip-flop read-out, OpenROAD place and route, merged
GDS, kit DRC, kit LVS, OpenSTA at every corner of itsel.corners (typ, slow,
fast) with setup, hold, recovery and removal.

One test, because every check below reads the same routed block (a second
flow run per check would cost CPU for nothing).  Each gate gets a case just
past its limit (must fail) and one just inside (must pass); the read-out's
recovery and removal each get a case where one corner alone fails.

The main job's own block run (build/block, made from the built cells by
`make`) is read by the last tests: it must be a run of the current spec --
the flip-flops in it -- with every gate passed and every check reported."""
from __future__ import annotations

import importlib.util
import json
import re
import shutil
import sys
from pathlib import Path

import pytest

from itsel import corners
from itsel.block import (CHECKS, DEFAULT_SPEC, GATES, check_block_netlist, check_constraints, compare_sdc,
                         flop_pins, liberty_cells, load_spec, parse_sdc, run_chain, run_sta, write_sdc)
from itsel.signoff import run_drc, run_lvs

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "block"


def _placeholder():
    spec = importlib.util.spec_from_file_location("block_placeholder", CASES / "placeholder.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod  # dataclasses look their module up there
    spec.loader.exec_module(mod)
    return mod


def _spec_copy(tmp: Path, name: str, edit) -> Path:
    raw = json.loads(DEFAULT_SPEC.read_text())
    raw["netlist"] = str((DEFAULT_SPEC.parent / raw["netlist"]).resolve())
    edit(raw)
    tmp.mkdir(parents=True, exist_ok=True)
    p = tmp / f"{name}.json"
    p.write_text(json.dumps(raw))
    return p


def _sta_with(res, tmp: Path, name: str, edit):
    """OpenSTA on the routed block with a spec copy changed by ``edit``."""
    spec = load_spec(_spec_copy(tmp, name, edit))
    sdc = tmp / f"{name}.sdc"
    sdc.write_text(write_sdc(spec))
    libs = {c.liberty: [res.views_used[cell]["lib"][c.liberty] for cell in liberty_cells(spec)]
            for c in spec.corners}
    return run_sta(spec, libs, res.pnr.netlist, sdc, res.pnr.spef, tmp / name)


def _one_corner_past(slacks: dict) -> tuple[str, float]:
    """(the worst corner, the shift that puts it alone below zero): half way
    between its slack and the next worst corner's."""
    order = sorted(slacks, key=slacks.get)
    worst, second = order[0], order[1]
    assert slacks[second] - slacks[worst] > 0.002, slacks  # room for a shift between them
    return worst, round((slacks[worst] + slacks[second]) / 2, 6)


def _check_flop_checks(res, tmp: Path):
    """The read-out's recovery and removal at one corner alone: the clear's
    max input delay moved so that recovery fails at the worst corner only
    (every other corner's recovery, and every setup, hold and removal, pass
    and are unchanged), then its min input delay so that removal does."""
    spec, sta = res.spec, res.sta
    clr = spec.io_delay(spec.clear_in)
    for check, key, sign in (("recovery", "max", +1), ("removal", "min", -1)):
        worst, shift = _one_corner_past(sta.slacks(check))

        def move(raw, key=key, v=round(getattr(clr, key) + sign * shift, 6)):
            raw["input_delays"][spec.clear_in][key] = v

        r = _sta_with(res, tmp, f"one_{check}", move)
        assert not r.ok, r.summary()
        assert r.failures() == [f"{worst} {check}: slack {r.slacks(check)[worst]} ns"], r.failures()
        assert r.slacks(check)[worst] < 0
        for c in spec.corners:
            if c.name != worst:
                assert r.slacks(check)[c.name] >= 0, (check, c.name, r.slacks(check))
            assert abs(r.slacks(check)[c.name] - (sta.slacks(check)[c.name] - shift)) < 0.0006
        for other in CHECKS:
            if other != check:
                assert r.slacks(other) == sta.slacks(other), (other, r.slacks(other), sta.slacks(other))
        assert r.endpoints[worst][check].split("/")[-1] == flop_pins(spec).clear


def _check_timing_edges(res, tmp: Path):
    """The clock uncertainty raised to just past / just short of the worst
    slack of the max checks (setup and recovery: OpenSTA applies the setup
    uncertainty to both), then of the min checks (hold and removal)."""
    spec = res.spec
    sta = res.sta

    def worst(r, checks):
        return min(v for k in checks for v in r.slacks(k).values())

    S, H = worst(sta, ("setup", "recovery")), worst(sta, ("hold", "removal"))
    for d, ok in ((+0.001, False), (-0.001, True)):
        def unc_setup(raw, d=d):
            raw["clock_uncertainty"]["setup"] = round(spec.uncertainty_setup + S + d, 6)

        r = _sta_with(res, tmp, f"setup{'_fail' if not ok else '_pass'}", unc_setup)
        assert r.ok is ok, (d, r.summary())
        assert abs(worst(r, ("setup", "recovery")) + d) < 0.0006, (r.setup, r.recovery)

        def unc_hold(raw, d=d):
            raw["clock_uncertainty"]["hold"] = round(spec.uncertainty_hold + H + d, 6)

        r = _sta_with(res, tmp, f"hold{'_fail' if not ok else '_pass'}", unc_hold)
        assert r.ok is ok, (d, r.summary())
        assert abs(worst(r, ("hold", "removal")) + d) < 0.0006, (r.hold, r.removal)
    # the largest net capacitance / slew: with a 1e-6 limit everything
    # violates and the worst row is the largest value (Liberty pin limits
    # can make another pin the worst under the spec's limit)
    def tiny(raw):
        raw["max_capacitance"] = 1e-6
        raw["max_transition"] = 1e-6

    probe = _sta_with(res, tmp, "probe", tiny)
    cap = max(v[2] for v in probe.cap.values())
    slew = max(v[2] for v in probe.slew.values())
    for d, ok in ((-1e-5, False), (+1e-5, True)):
        def lim_cap(raw, d=d):
            raw["max_capacitance"] = round(cap + d, 6)

        assert _sta_with(res, tmp, f"cap{int(ok)}", lim_cap).ok is ok

        def lim_slew(raw, d=d):
            raw["max_transition"] = round(slew + d, 6)

        assert _sta_with(res, tmp, f"slew{int(ok)}", lim_slew).ok is ok


def _check_constraint_copies(res, tmp: Path):
    """Copies of the SDC and of the OpenROAD/OpenSTA scripts in use: unchanged
    copies pass, one value changed in any of them fails."""
    d = tmp / "constraints"
    d.mkdir()
    sdc = d / res.sdc.name
    shutil.copy(res.sdc, sdc)
    pnr = d / "pnr.tcl"
    sta = d / "sta.tcl"
    for src, dst in ((res.pnr.script, pnr), (res.sta.script, sta)):
        dst.write_text(re.sub(r"^read_sdc \S+$", f"read_sdc {sdc}", src.read_text(), flags=re.M))
    assert check_constraints(res.spec, sdc, pnr, sta) == []
    # Liberty copies for the fast corner: the typ file under the fast name
    # (wrong voltage/temperature), and the fast file with Q's max_capacitance
    # just below the spec's limit (fails) or at it (passes)
    fast = res.spec.corner("fast").liberty
    lib_fast = res.views_used[res.spec.latch]["lib"][fast]
    flop_libs = res.views_used[res.spec.flop]["lib"]
    wrong = d / "wrong" / lib_fast.name
    wrong.parent.mkdir()
    shutil.copy(res.views_used[res.spec.latch]["lib"][corners.TYP], wrong)
    tight = {}
    for tag, cap in (("below", res.spec.max_capacitance - 1e-4), ("at", res.spec.max_capacitance)):
        tight[tag] = d / tag / lib_fast.name
        tight[tag].parent.mkdir()
        tight[tag].write_text(re.sub(r"max_capacitance : [0-9.]+;", f"max_capacitance : {cap:.6g};",
                                     lib_fast.read_text()))
    at = re.sub(rf"^(read_liberty -corner fast )\S*/{re.escape(lib_fast.name)}$", rf"\g<1>{tight['at']}",
                sta.read_text(), flags=re.M)
    assert at != sta.read_text()
    good_sta = sta.read_text()
    sta.write_text(at)
    assert check_constraints(res.spec, sdc, pnr, sta) == []  # a Liberty limit at the spec's limit: passes
    sta.write_text(good_sta)
    edits = [
        (sdc, r"(set_timing_derate -late )[0-9.]+", r"\g<1>1.051"),
        (sdc, r"(create_clock -name PHI2 -period 4 -waveform \{)2 ", r"\g<1>2.01 "),
        (sdc, r"(set_max_capacitance )[0-9.]+", r"\g<1>0.0501"),
        (sta, r"(read_liberty -corner typ \S+)typ_1p20V_25C", r"\1slow_1p08V_125C"),
        (sta, r"read_spef -corner slow (\S+)_slow.spef", r"read_spef -corner slow \1_hand.spef"),
        (pnr, r"define_process_corner -ext_model_index 0", "define_process_corner -ext_model_index 1"),
        (pnr, r"(adjust_rc -res_factor )1( .*\nwrite_spef \S+_slow.spef)", r"\g<1>1.1\2"),
        (pnr, r"^(read_liberty -corner slow \S+)slow_1p08V_125C", r"\1typ_1p20V_25C"),
        (sta, r"^(read_sdc .*)$", r"\1\nset_timing_derate -late 1.2"),
        # the fast corner: each pair handed over is the spec's
        (sta, r"^define_corners typ slow fast$", "define_corners typ slow"),
        (sta, r"^(read_liberty -corner fast \S+)fast_1p32V_m40C", r"\1typ_1p20V_25C"),
        (sta, r"^read_liberty -corner fast \S+$", f"read_liberty -corner fast {wrong}"),
        (sta, r"^read_liberty -corner fast \S+$", f"read_liberty -corner fast {tight['below']}"),
        (sta, r"^read_spef -corner fast \S+\n", ""),
        (sta, r"read_spef -corner fast (\S+)_fast.spef", r"read_spef -corner fast \1_typ.spef"),
        (pnr, r"(adjust_rc -res_factor 1 -cc_factor )1( .*\nwrite_spef \S+_fast.spef)", r"\g<1>0.9\2"),
        (pnr, r"^(read_liberty -corner fast \S+)fast_1p32V_m40C", r"\1slow_1p08V_125C"),
        (pnr, r"^read_liberty -corner fast \S+\n", ""),
        (pnr, r"^# corner fast: RC setting rcx_nominal$", "# corner fast: RC setting rcx_hot"),
        # the flop's Liberty, the read-out's constraints
        (sta, rf"^(read_liberty -corner fast )\S+/{re.escape(flop_libs[fast].name)}$",
         rf"\g<1>{flop_libs[corners.TYP]}"),
        (sta, rf"^read_liberty -corner slow \S+/{re.escape(flop_libs[res.spec.corner('slow').liberty].name)}\n", ""),
        (pnr, rf"^read_liberty -corner typ \S+/{re.escape(flop_libs[corners.TYP].name)}\n", ""),
        (sdc, r" -clock_fall( -max 1 \[get_ports RST_N\])", r"\1"),
        (sdc, r"(create_clock -name RCLK -period 4 -waveform \{0 )2\}", r"\g<1>1.9}"),
        (sdc, r"(set_output_delay -clock )RCLK", r"\1PHI1"),
    ]
    for path, pat, rep in edits:
        good = path.read_text()
        bad = re.sub(pat, rep, good, count=1, flags=re.M)
        assert bad != good, pat
        path.write_text(bad)
        assert check_constraints(res.spec, sdc, pnr, sta), f"{path.name}: {pat!r} went unnoticed"
        path.write_text(good)
    # an RC model the platform's rules file lacks: refused even where the
    # script and the spec agree on it (the platform has one OpenRCX model)
    def model1(raw):
        raw["rc"]["rcx_nominal"]["model_index"] = 1

    spec1 = load_spec(_spec_copy(tmp, "model1", model1))
    good = pnr.read_text()
    pnr.write_text(good.replace("define_process_corner -ext_model_index 0 ", "define_process_corner -ext_model_index 1 "))
    bad = check_constraints(spec1, sdc, pnr, sta)
    assert bad and all("has no model 1" in b for b in bad), bad
    pnr.write_text(good)


def _check_lvs_damage(kit, res, tmp: Path):
    """A latch on the wrong phase; a flop with its clock and clear swapped."""
    text = res.lvs_cdl.read_text()
    for name, pat, rep in (("latch", r"^(Xl3 q2 )PHI2( q3)", r"\1PHI1\2"),
                           ("flop", r"^(Xf1 )RCLK( r0 DOUT )RST_N", r"\1RST_N\2RCLK")):
        bad = re.sub(pat, rep, text, count=1, flags=re.M)
        assert bad != text, pat
        cdl = tmp / f"damaged_{name}_lvs.cdl"
        cdl.write_text(bad)
        r = run_lvs(kit, res.gds, cdl, res.spec.design, tmp / f"lvs_damaged_{name}")
        assert not r.match, r.summary()


def _check_drc_damage(kit, res, tmp: Path):
    """Two Metal2 pairs in the empty die margin: 0.21 um apart (M2.b, just
    inside) and 0.20 um apart (just past): exactly one M2.b."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(res.gds))
    top = ly.cell(res.spec.design)
    m2 = ly.layer(10, 0)
    um = lambda v: round(v / ly.dbu)  # noqa: E731
    # an empty window of the die margin (no Metal2 and no pin within 2 um)
    m2_all = db.Region(top.begin_shapes_rec(m2))
    y0 = None
    for y in [2.0 + 3.0 * k for k in range(5)]:
        for x0 in (2.0, 6.0):
            win = db.Region(db.Box(um(x0 - 2), um(y - 2), um(x0 + 7.5), um(y + 4)))
            if (m2_all & win).is_empty():
                y0 = y
                break
        if y0 is not None:
            break
    assert y0 is not None, "no empty Metal2 window in the die margin"
    for x, gap in ((x0, 0.21), (x0 + 4.0, 0.20)):
        top.shapes(m2).insert(db.Box(um(x), um(y0), um(x + 0.3), um(y0 + 2.0)))
        top.shapes(m2).insert(db.Box(um(x + 0.3 + gap), um(y0), um(x + 0.6 + gap), um(y0 + 2.0)))
    gds = tmp / f"{res.spec.design}_damaged.gds"
    ly.write(str(gds))
    r = run_drc(kit, gds, res.spec.design, tmp / "drc_damaged")
    assert r.counts == {"M2.b": 1}, r.summary()


def test_chain_on_placeholder_cells(kit, tmp_path):
    views = _placeholder().write_views(tmp_path / "views")
    res = run_chain(kit, views, tmp_path / "run", DEFAULT_SPEC, threads=2)
    summary = res.summary()
    assert res.ok, json.dumps(summary, indent=1)
    assert res.check() is res
    assert set(summary["gates"]) == set(GATES)
    assert json.loads((tmp_path / "run" / "summary.json").read_text())["ok"] is True
    assert res.pnr.metrics["latches"] == 8 and res.pnr.metrics["tapcaps"] > 0
    assert res.pnr.metrics["flops"] == res.spec.n_flops
    # OpenROAD read the routing abstracts (no Metal1 OBS) of the cells with such OBS, the merge their GDS
    script = res.pnr.script.read_text()
    for cell in (res.spec.latch, res.spec.flop):
        assert res.pnr.metrics["obs_dropped"][cell] == ["Metal1"]
        abstract = res.pnr.out_dir / f"{cell}.lef"
        assert f"read_lef {abstract}\n" in script and f"read_lef {views[cell]['lef'].resolve()}\n" not in script
        assert "LAYER Metal1" not in abstract.read_text().split("  OBS", 1)[-1]
    assert res.pnr.metrics["obs_dropped"][res.spec.tapcap] == []
    for check in CHECKS:  # every check at every corner, in the summary
        assert set(res.sta.slacks(check)) == {corners.short(n) for n in corners.names()}, check
        assert summary["sta"][f"{check}_ns"] == res.sta.slacks(check)
    assert summary["corners"] == {c.name: {"liberty": c.liberty, "rc": c.rc.name} for c in res.spec.corners}

    _check_timing_edges(res, tmp_path / "sta_cases")
    _check_flop_checks(res, tmp_path / "flop_cases")
    _check_constraint_copies(res, tmp_path)
    _check_lvs_damage(kit, res, tmp_path)
    _check_drc_damage(kit, res, tmp_path)


def test_chain_rows_mode_on_placeholder_cells(kit, tmp_path):
    """The other placement mode of the spec ('rows': abutted runs of latches
    between tapcaps, placed by place_inst) passes the same gates."""
    views = _placeholder().write_views(tmp_path / "views")
    raw = json.loads(DEFAULT_SPEC.read_text())
    other = "rows" if raw["place"]["mode"] == "global" else "global"

    def mode(r):
        r["place"]["mode"] = other

    spec = _spec_copy(tmp_path, "spec", mode)
    res = run_chain(kit, views, tmp_path / "run", spec, threads=2)
    assert res.ok, json.dumps(res.summary(), indent=1)
    script = res.pnr.script.read_text()
    assert ("place_inst -name l0 " in script) is (other == "rows")
    assert ("place_inst -name f0 " in script) is (other == "rows")
    assert ("tapcell -distance" in script) is (other == "global")
    assert res.pnr.metrics["flops"] == res.spec.n_flops


# ---------------------------------------------------------------------------
# the main job's block run (build/block): the built cells, the current spec
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def block_run(dice_build, flop_build, tapcap_build) -> Path:
    """build/block of the main job (read only), made from the built cells
    (the latch, the flop, the tapcap) with the current spec: a run from
    before the read-out (no flop in it) fails here, it does not pass."""
    d = REPO / "build" / "block"
    s = d / "summary.json"
    if not s.is_file():
        pytest.fail("the block is not built: run `make` (itsel block) before the tests", pytrace=False)
    summary = json.loads(s.read_text())
    spec = load_spec()
    flops = ((summary.get("pnr") or {}).get("metrics") or {}).get("flops")
    if flops != spec.n_flops:
        pytest.fail(f"build/block holds {flops} {spec.flop} (spec: {spec.n_flops}): a run from before the "
                    "read-out; run `make block` (itsel block) again", pytrace=False)
    return d


def test_block_run_passes_with_the_flops(block_run):
    """Every gate of the main job's run passed; its routed netlist is the
    block (chain and read-out) of the spec; the flops' clear pins are what
    the recovery / removal checks end on, at every corner; every check has
    a slack >= 0 at every corner, in summary.json."""
    spec = load_spec()
    s = json.loads((block_run / "summary.json").read_text())
    assert s["ok"] and all(s["gates"].values()) and set(s["gates"]) == set(GATES), s["gates"]
    assert s["pnr"]["metrics"]["latches"] == spec.n_latches and s["pnr"]["route_violations"] == 0
    assert s["drc"]["clean"] and s["drc"]["total"] == 0 and s["lvs"]["match"]
    assert check_block_netlist(spec, (block_run / "pnr" / f"{spec.design}.v").read_text(), supplies=True) == []
    names = {c.name for c in spec.corners}
    for check in CHECKS:
        got = s["sta"][f"{check}_ns"]
        assert set(got) == names, (check, got)
        assert all(v >= 0 for v in got.values()), (check, got)
    clear = flop_pins(spec).clear
    for c in names:
        for check in ("recovery", "removal"):
            inst, pin = s["sta"]["endpoints"][c][check].split("/")
            assert pin == clear, (c, check, inst, pin)
    assert s["sta"]["failures"] == []


def test_block_run_sdc_is_the_spec(block_run):
    """The SDC the main job's run used is the one written from the spec file,
    its new values (the flop clock, the clear's delays, the output's clock)
    the spec file's own; the scripts' corner / Liberty / RC lines agree
    (the constraints gate, read again here)."""
    spec = load_spec()
    sdc = block_run / f"{spec.design}.sdc"
    assert sdc.read_text() == write_sdc(spec)
    assert compare_sdc(spec, sdc.read_text()) == []
    raw = json.loads(DEFAULT_SPEC.read_text())
    got = parse_sdc(sdc.read_text())
    fc, clr, out = raw["flop_clock"], raw["ports"]["clear"], raw["ports"]["data_out"]
    assert got["clocks"][fc]["period"] == raw["clocks"][fc]["period"]
    assert got["clocks"][fc]["waveform"] == raw["clocks"][fc]["waveform"]
    for kind, port in (("input_delays", clr), ("output_delays", out)):
        want = raw[kind][port]
        assert got[kind][port] == {"clock": want["clock"], "edge": want.get("edge", "rise"), "max": want["max"],
                                   "min": want["min"]}, (kind, port)
    assert check_constraints(spec, sdc, block_run / "pnr" / "pnr.tcl", block_run / "sta" / "sta.tcl") == []
    sta = (block_run / "sta" / "sta.tcl").read_text()
    for c in spec.corners:  # the flop's own Liberty of each corner, read for that corner
        lib = Path(re.search(rf"^read_liberty -corner {c.name} (\S+/{spec.flop}_{c.liberty}\.lib)$", sta,
                             re.M).group(1))
        assert lib.parent.name == spec.flop and lib.is_file()


def test_block_run_one_corner_of_the_clear_fails(block_run, tmp_path):
    """OpenSTA again on the main job's routed block with the built Liberty of
    the latch and the flop: the same slacks as its summary; then the clear's
    delays moved so that recovery, then removal, fails at its worst corner
    alone while every other corner and every other check pass."""
    from types import SimpleNamespace

    from itsel.block import cell_views_from_build

    spec = load_spec()
    s = json.loads((block_run / "summary.json").read_text())
    views = cell_views_from_build(block_run.parent, spec)
    pnr = SimpleNamespace(netlist=block_run / "pnr" / f"{spec.design}.v",
                          spef={c.name: block_run / "pnr" / f"{spec.design}_{c.name}.spef" for c in spec.corners})
    res = SimpleNamespace(spec=spec, views_used=views, pnr=pnr)
    res.sta = _sta_with(res, tmp_path, "again", lambda raw: None)
    assert res.sta.ok, res.sta.summary()
    for check in CHECKS:
        assert res.sta.slacks(check) == s["sta"][f"{check}_ns"], check
    _check_flop_checks(res, tmp_path / "flop_cases")
