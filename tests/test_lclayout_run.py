"""run_lclayout: bounded, repeatable, honest about what it found.

The DICE runs here are bounded: placement-only (~2 s) and a route stopped after
2 router iterations (~15 s).  A full DICE route (~2-5 min) is not run in tests.
The DICE is the 20-transistor latch ITSEL drew before each storage node got
its own write driver (tests/cases/lclayout/dice_lat_shared_write.cdl): on the
present 26-transistor dice_lat_x1, lclayout's placer set-up did not end in
1756 s (cells/dice_lat_x1/lclayout.json).
"""
from __future__ import annotations

from pathlib import Path

import pytest

import itsel.lclayout_run as lr
from itsel.cdl import load_cell_cdl
from itsel.cells import CellSpec
from itsel.errors import ItselError
from itsel.lclayout_run import run_lclayout, write_lclayout_netlist
from itsel.tech import load_tech

REPO = Path(__file__).resolve().parents[1]
TECH = REPO / "tech" / "sg13g2_slice.py"
DICE_CDL = REPO / "tests" / "cases" / "lclayout" / "dice_lat_shared_write.cdl"
DICE = CellSpec("dice_lat_shared_write", "latch", ())


def test_netlist_uses_nmos_pmos_models(tmp_path):
    out = write_lclayout_netlist(DICE_CDL, DICE.name, tmp_path / "d.sp")
    lines = [ln for ln in out.read_text().splitlines() if ln.startswith("M")]
    sub = load_cell_cdl(DICE_CDL, DICE.name)
    assert len(lines) == len(sub.devices) >= 18
    for ln, d in zip(lines, sub.devices):
        tok = ln.split()
        assert tok[0] == d.name and tok[5] == ("NMOS" if d.is_nmos else "PMOS")
        assert tok[1:5] == [d.d, d.g, d.s, d.b]


def _check_placement(res):
    sub = load_cell_cdl(DICE_CDL, DICE.name)
    pl = res.placement
    assert pl is not None
    by = pl.by_name()
    assert set(by) == {d.name for d in sub.devices}
    for d in sub.devices:
        t = by[d.name]
        assert t.channel == ("nmos" if d.is_nmos else "pmos")
        assert pl.rows[t.channel][t.column] == d.name
        assert t.gate == d.g and {t.source, t.drain} == {d.s, d.d}
        assert t.w == pytest.approx(d.w * 1e6)
    pitch = load_tech(TECH).GATE_PITCH
    assert pl.pitch == pitch and pl.cell_width == pytest.approx((pl.columns + 1) * pitch)
    return [(t.name, t.row, t.column, t.source, t.drain) for t in pl.transistors]


def test_dice_default_run_is_placement_only_and_repeatable(tmp_path, monkeypatch):
    res = run_lclayout(DICE, TECH, tmp_path / "a", cdl=DICE_CDL)
    assert res.ok and res.placement_only and res.gds is None and res.failure is None
    first = _check_placement(res)
    # the same placement again, even with address randomisation left on (the patches do it)
    monkeypatch.setattr(lr, "_no_aslr_prefix", lambda: [])
    res2 = run_lclayout(DICE, TECH, tmp_path / "a_much_longer_directory_name", cdl=DICE_CDL)
    assert not res2.repeatable and _check_placement(res2) == first


def test_dice_route_is_bounded_by_iterations_and_keeps_placement(tmp_path):
    res = run_lclayout(DICE, TECH, tmp_path, max_router_iterations=2, placement_only=False, cdl=DICE_CDL)
    assert not res.ok and res.gds is None
    assert res.stage == "route" and res.router_iterations == 2
    assert "within 2 router iteration(s)" in res.failure
    _check_placement(res)  # the placement it chose is reported although routing failed


def test_bad_arguments(tmp_path):
    with pytest.raises(ItselError, match="max_router_iterations"):
        run_lclayout(DICE, TECH, tmp_path, max_router_iterations=0, cdl=DICE_CDL)
    with pytest.raises(ItselError, match="tech file not found"):
        run_lclayout(DICE, tmp_path / "none.py", tmp_path, cdl=DICE_CDL)
    with pytest.raises(ItselError, match="CDL file not found"):
        run_lclayout(CellSpec("nocell", "latch", ()), TECH, tmp_path, cdl=tmp_path / "none.cdl")


def test_every_patch_is_applied_and_none_can_be_left_off(tmp_path):
    """The product runs lclayout with all of itsel.lclayout_patches and has no
    option to leave one off (that run lives in tests/cases/faults/lclayout.py)."""
    import inspect

    from itsel.lclayout_patches import PATCHES

    assert "patches" not in inspect.signature(run_lclayout).parameters
    res = run_lclayout(DICE, TECH, tmp_path, cdl=DICE_CDL)
    assert res.ok and res.patches == list(PATCHES)


def test_worker_past_its_memory_is_a_recorded_failure(tmp_path):
    """The worker's data segment is bounded (WORKER_MEMORY_BYTES); a run past
    the bound ends with its failure recorded, never ok and never a silent
    empty verdict.  Here the bound is made small enough that the latch's
    placement passes it."""
    import json

    job = lr.prepare_job(DICE, TECH, tmp_path / "small", placement_only=True, cdl=DICE_CDL)
    d = json.loads(job.job_file.read_text())
    assert d["memory_bytes"] == lr.WORKER_MEMORY_BYTES
    d["memory_bytes"] = 150 << 20
    job.job_file.write_text(json.dumps(d))
    r = lr.run_job(job, ["-m", "itsel.lclayout_run", str(job.job_file)])
    assert not r.ok and r.failure and ("MemoryError" in r.failure or "exited" in r.failure), r.failure


def test_worker_ended_without_a_failure_is_named(tmp_path):
    """A worker that ends (killed, say) after writing a result with no failure
    in it is reported as such, with its exit status and stage."""
    job = lr.prepare_job(DICE, TECH, tmp_path / "killed", placement_only=True, cdl=DICE_CDL)
    script = tmp_path / "die.py"
    script.write_text("import json, os, sys\n"
                      f"open({str(job.out_dir / 'result.json')!r}, 'w').write(json.dumps("
                      "{'ok': False, 'stage': 'place', 'routed': False, 'failure': None}))\n"
                      "os._exit(137)\n")
    r = lr.run_job(job, [str(script)])
    assert not r.ok and "exited 137 in stage 'place'" in r.failure, r.failure
