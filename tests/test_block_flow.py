"""The block end to end on PLACEHOLDER cell views (tests/cases/block/placeholder.py):
OpenROAD place and route, merged GDS, kit DRC, kit LVS, OpenSTA at every corner
of itsel.corners (typ, slow, fast).

One test, because every check below reads the same routed block (a second
flow run per check would cost CPU for nothing).  Each gate gets a case just
past its limit (must fail) and one just inside (must pass)."""
from __future__ import annotations

import importlib.util
import json
import re
import shutil
import sys
from pathlib import Path

from itsel import corners
from itsel.block import DEFAULT_SPEC, GATES, check_constraints, load_spec, run_chain, run_sta, write_sdc
from itsel.signoff import run_drc, run_lvs

CASES = Path(__file__).resolve().parent / "cases" / "block"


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
    libs = res.views_used[spec.latch]["lib"]
    return run_sta(spec, libs, res.pnr.netlist, sdc, res.pnr.spef, tmp / name)


def _check_timing_edges(res, tmp: Path):
    spec = res.spec
    sta = res.sta
    S, H = min(sta.setup.values()), min(sta.hold.values())
    for d, ok in ((+0.001, False), (-0.001, True)):
        def unc_setup(raw, d=d):
            raw["clock_uncertainty"]["setup"] = round(spec.uncertainty_setup + S + d, 6)

        r = _sta_with(res, tmp, f"setup{'_fail' if not ok else '_pass'}", unc_setup)
        assert r.ok is ok, (d, r.summary())
        assert abs(min(r.setup.values()) + d) < 0.0006, r.setup

        def unc_hold(raw, d=d):
            raw["clock_uncertainty"]["hold"] = round(spec.uncertainty_hold + H + d, 6)

        r = _sta_with(res, tmp, f"hold{'_fail' if not ok else '_pass'}", unc_hold)
        assert r.ok is ok, (d, r.summary())
        assert abs(min(r.hold.values()) + d) < 0.0006, r.hold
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
    wrong = d / "wrong" / lib_fast.name
    wrong.parent.mkdir()
    shutil.copy(res.views_used[res.spec.latch]["lib"][corners.TYP], wrong)
    tight = {}
    for tag, cap in (("below", res.spec.max_capacitance - 1e-4), ("at", res.spec.max_capacitance)):
        tight[tag] = d / tag / lib_fast.name
        tight[tag].parent.mkdir()
        tight[tag].write_text(re.sub(r"max_capacitance : [0-9.]+;", f"max_capacitance : {cap:.6g};",
                                     lib_fast.read_text()))
    at = re.sub(rf"^(read_liberty -corner fast )\S+$", rf"\g<1>{tight['at']}", sta.read_text(), flags=re.M)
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
    text = res.lvs_cdl.read_text()
    bad = re.sub(r"^(Xl3 q2 )PHI2( q3)", r"\1PHI1\2", text, count=1, flags=re.M)
    assert bad != text
    cdl = tmp / "damaged_lvs.cdl"
    cdl.write_text(bad)
    r = run_lvs(kit, res.gds, cdl, res.spec.design, tmp / "lvs_damaged")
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
    assert set(res.sta.setup) == set(res.sta.hold) == {corners.short(n) for n in corners.names()}
    assert summary["corners"] == {c.name: {"liberty": c.liberty, "rc": c.rc.name} for c in res.spec.corners}

    _check_timing_edges(res, tmp_path / "sta_cases")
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
    assert ("tapcell -distance" in script) is (other == "global")
