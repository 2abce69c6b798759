"""The toggle-rate bench (itsel.chain): N extracted cells in series.

ngspice runs per test (each one process, one thread; the search with a fixed
step count: 2 + steps runs, the check 2), measured on an 8-core machine
shared with other builds:

* test_kit_flop_chain_rate_and_check: the kit's sg13g2_dfrbp_1 extracted
  from the kit's GDS, 3 stages at typ, 6 steps: 8 runs + 2 check runs
  (about 30 s);
* test_open_clock_pin_finds_no_period: 1 run, the generous period, which
  fails (about 5 s);
* test_open_clock_pin_fails_on_every_cell: the same fault on each ITSEL
  storage cell's 8-stage chain at typ, 1 run each (the flip-flops' late);
* the main job's chains (make, target chains; late): test_chain_record reads
  each record (the search and its separate check ran in `make`), the README's
  table is compared with the records, and the latch chain's passing waveform
  shows the phases apart at the pins;
* the others run no ngspice (refusals, synthetic waveforms, deck text).

Each run is one single-threaded ngspice process and the runs of a test go
one after the other (the check's two side by side), so a test's CPU time is
about its time: about 1.5 CPU-minutes for the file beside the main job's
chains.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import REPO, load_case
from itsel.cells import get_kit_cell
from itsel.errors import ItselError
from itsel.kitcell import kit_schematic
from itsel.kitfigures import load_targets
from itsel import chain as ch

TYP = "typ_1p20V_25C"
KIT_FLOP = "sg13g2_dfrbp_1"
faults = load_case("chain/faults.py")


def _runs(path) -> int:
    """ngspice runs under a folder (one chain.sp per run)."""
    return len(list(path.rglob("chain.sp")))


def _bracket_seen(res) -> None:
    """Both ends of the result's bracket were simulated by the search, with the verdicts they stand for."""
    by = {round(t.period * 1e15): t for t in res.trials}
    assert by[round(res.period * 1e15)].ok
    assert not by[round(res.failing * 1e15)].ok
    assert res.failing < res.period < ch.GENEROUS_NS * 1e-9


# ---------------------------------------------------------------------------
# the kit's flip-flop: the anchor
# ---------------------------------------------------------------------------
def test_kit_flop_chain_rate_and_check(kit, tmp_path):
    steps = 6
    res = ch.run_chain(kit, KIT_FLOP, 3, TYP, build_root=tmp_path / "build", run_dir=tmp_path / "runs",
                       steps=steps, jobs=1)
    assert res.source == "kit" and res.kind == "flop" and res.stages == 3 and res.corner == TYP
    assert len(res.trials) == 2 + steps == _runs(tmp_path / "runs") == res.cost["runs"]
    _bracket_seen(res)
    # a kit flip-flop at typ shifts at a few GHz (clk->Q + setup about 0.4 ns in its Liberty)
    assert 0.2e-9 < res.period < 1.0e-9, res.text()
    assert res.rate == pytest.approx(1 / res.period)
    assert res.netlist_rel == f"build/kit/{KIT_FLOP}/chain/{KIT_FLOP}.pex.spice"
    text = res.text()
    assert "GHz" in text or "MHz" in text
    assert f"{res.period * 1e12:.3f} ps" in text and f"{res.failing * 1e12:.3f} ps" in text
    d = json.loads(json.dumps(res.as_dict()))
    assert d["bracket_ps"] == {"fail": round(res.failing * 1e12, 3), "pass": round(res.period * 1e12, 3)}
    assert d["parasitics"]["C"] > 0

    chk = ch.check_chain(res, tmp_path / "check", jobs=2)
    assert _runs(tmp_path / "check") == 2
    assert chk.pass_side.judge == chk.fail_side.judge == "meas"
    assert chk.pass_side.period > res.period and chk.fail_side.period < res.failing
    assert chk.pass_side.ok, chk.text()
    assert not chk.fail_side.ok, chk.text()
    assert chk.ok


# ---------------------------------------------------------------------------
# refusals (no ngspice run)
# ---------------------------------------------------------------------------
def test_kit_cell_the_kit_lacks_is_an_error(kit, tmp_path):
    with pytest.raises(ItselError, match="the kit has no cell 'nokit'"):
        ch.run_chain(kit, "nokit", 4, TYP, build_root=tmp_path / "build", run_dir=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_netlist_without_parasitics_is_refused(kit, tmp_path):
    sch = kit_schematic(kit, KIT_FLOP, tmp_path / "sch")
    with pytest.raises(ItselError, match="no parasitic element"):
        ch.chain_netlist(kit, get_kit_cell(KIT_FLOP, kit), sch, 4, TYP, tmp_path / "runs")
    assert _runs(tmp_path) == 0


def test_unknown_corner_and_stage_counts_are_errors(kit, tmp_path):
    with pytest.raises(ItselError, match="unknown corner"):
        ch.run_chain(kit, KIT_FLOP, 4, "typ", build_root=tmp_path, run_dir=tmp_path / "runs")
    for n in (1, ch.MAX_STAGES + 1):
        with pytest.raises(ItselError, match="stages"):
            ch.ChainPlan("flop", n, 1e-9, True)


def test_unbuilt_cell_is_an_error(kit, tmp_path):
    with pytest.raises(ItselError, match="build dice_lat_x1 first"):
        ch.run_chain(kit, "dice_lat_x1", 4, TYP, build_root=tmp_path / "empty", run_dir=tmp_path / "runs")


# ---------------------------------------------------------------------------
# the planted fault: one stage's clock pin open
# ---------------------------------------------------------------------------
def test_open_clock_pin_finds_no_period(kit, tmp_path):
    spec, net = ch.resolve(kit, KIT_FLOP, tmp_path / "build")
    bench = faults.open_clock_pin(ch.ChainBench(kit, spec, net, 3, TYP), 2)
    deck = bench.deck(1e-9)
    assert f" open_ck_2 " in deck and deck.count(f" {bench.ck_net(2)} ") == 1  # only its leaf drives ck_2
    with pytest.raises(ItselError, match=r"fails at the generous period .*: stage 2,") as e:
        ch.search(bench, tmp_path / "runs", steps=6)
    assert _runs(tmp_path / "runs") == 1
    assert "failing stages 2" in str(e.value)  # stage 1, before the open pin, still carries the pattern


# ---------------------------------------------------------------------------
# the pattern checker on synthetic waveforms (no ngspice)
# ---------------------------------------------------------------------------
VDD = 1.2


def _synthetic(plan: ch.ChainPlan, delay: float = 0.1e-9):
    """Waveforms that carry the expected pattern: every clock pin is its
    phase's source delayed by ``delay``; every stage's q holds, from just
    after one sample to just after the next, the value the next sample expects."""
    t = np.arange(0.0, plan.end, 1e-12)
    waves = {}
    for k in range(2, plan.stages + 2):
        pts = plan.clock_sources(VDD)[plan.phase(k)]
        waves[f"v(ck_{k})"] = np.interp(t - delay, [p[0] for p in pts], [p[1] for p in pts])
    samples = plan.samples()
    for k in range(1, plan.stages + 1):
        mine = [s for s in samples if s.stage == k]
        ts = np.array([s.src + delay + ch.EDGE_PS * 0.5e-12 - ch.SAMPLE_BEFORE * plan.period for s in mine])
        vals = np.array([s.expect * VDD for s in mine] + [mine[-1].expect * VDD])
        waves[f"v(q_{k})"] = vals[np.searchsorted(ts + 0.2 * plan.period, t)]
    return t, waves, samples


def _judge(plan, t, waves, samples):
    return ch.wave_judge(plan, samples, t, waves, ch.ChainBench.q_net, ch.ChainBench.ck_net, VDD)


@pytest.mark.parametrize("kind,clear", [("flop", True), ("latch", False)])
def test_checker_passes_the_pattern(kind, clear):
    plan = ch.ChainPlan(kind, 5, 1e-9, clear)
    t, waves, samples = _synthetic(plan)
    v = _judge(plan, t, waves, samples)
    assert v.ok and not v.failures and v.samples == len(samples)
    # every stage carries both values at least twice after it fills
    for k in range(1, 6):
        bits = [s.expect for s in samples if s.stage == k and s.bit >= 0]
        assert bits.count(0) >= 2 and bits.count(1) >= 2


@pytest.mark.parametrize("kind,clear", [("flop", True), ("latch", False)])
def test_checker_names_the_one_wrong_stage(kind, clear):
    plan = ch.ChainPlan(kind, 5, 1e-9, clear)
    t, waves, samples = _synthetic(plan)
    waves["v(q_3)"] = VDD - waves["v(q_3)"]  # stage 3 carries the complement; the others are right
    v = _judge(plan, t, waves, samples)
    assert not v.ok
    assert v.stages == [3] and v.first_stage == 3
    assert all(f.startswith("stage 3 ") for f in v.failures)
    assert len(v.failures) == sum(1 for s in samples if s.stage == 3)


def test_checker_fails_a_half_rail_sample():
    plan = ch.ChainPlan("flop", 4, 1e-9, True)
    t, waves, samples = _synthetic(plan)
    s = next(s for s in samples if s.stage == 2 and s.bit == 2)
    at = s.src + 0.1e-9 - ch.SAMPLE_BEFORE * plan.period
    q = waves["v(q_2)"].copy()
    q[np.abs(t - at) < 30e-12] = 0.5 * VDD
    waves["v(q_2)"] = q
    v = _judge(plan, t, waves, samples)
    assert not v.ok and v.stages == [2] and v.first_bit == 2
    assert len(v.failures) == 1 and "between 0.2 and 0.8 VDD" in v.failures[0]


def test_checker_fails_a_missing_clock_edge():
    plan = ch.ChainPlan("flop", 4, 1e-9, True)
    t, waves, samples = _synthetic(plan)
    waves["v(ck_3)"] = np.zeros_like(t)  # stage 3's clock pin never moves
    v = _judge(plan, t, waves, samples)
    assert not v.ok and v.stages == [3] and "capturing edge" in v.first


def test_meas_judge_agrees_and_refuses_a_lost_value():
    plan = ch.ChainPlan("latch", 4, 1e-9, False)
    t, waves, samples = _synthetic(plan)
    meas = {}
    for s in samples:
        c = ch.crossings(t, waves[f"v(ck_{s.pin})"], 0.5 * VDD, plan.rising)
        meas[s.edge_name] = c[s.n - 1]
        meas[s.name] = float(np.interp(c[s.n - 1] - ch.SAMPLE_BEFORE * plan.period, t, waves[f"v(q_{s.stage})"]))
    assert ch.meas_judge(plan, samples, meas, [], VDD).ok
    wrong = dict(meas, **{samples[3].name: VDD - meas[samples[3].name]})
    v = ch.meas_judge(plan, samples, wrong, [], VDD)
    assert not v.ok and v.stages == [samples[3].stage]
    lost = {k: x for k, x in meas.items() if k != samples[3].name}
    with pytest.raises(ItselError, match="no value"):
        ch.meas_judge(plan, samples, lost, [], VDD)
    with pytest.raises(ItselError, match="neither a value nor a failure"):
        ch.meas_judge(plan, samples, {k: x for k, x in meas.items() if k != samples[0].edge_name}, [], VDD)
    # an edge ngspice reported as failed is a missing edge: a failure, not an error
    gone = {k: x for k, x in meas.items() if k != samples[0].edge_name}
    v = ch.meas_judge(plan, samples, gone, [samples[0].edge_name], VDD)
    assert not v.ok and v.first_stage == samples[0].pin


def test_wave_without_a_vector_is_an_error():
    plan = ch.ChainPlan("flop", 4, 1e-9, True)
    t, waves, samples = _synthetic(plan)
    del waves["v(q_4)"]
    with pytest.raises(ItselError, match="no v\\(q_4\\)"):
        _judge(plan, t, waves, samples)


# ---------------------------------------------------------------------------
# decks (no ngspice)
# ---------------------------------------------------------------------------
def test_decks_repeat_and_wire_by_role(kit, tmp_path):
    spec, net = ch.resolve(kit, KIT_FLOP, tmp_path / "build")
    b = ch.ChainBench(kit, spec, net, 4, TYP)
    a1, a2 = b.deck(0.4321e-9), ch.ChainBench(kit, spec, net, 4, TYP).deck(0.4321e-9)
    assert a1 == a2
    assert "set num_threads=1" in a1 and "wrdata" in a1 and "meas tran" not in a1
    m = b.deck(0.4321e-9, measure=True)
    assert "wrdata" not in m and m.count("find v(q_") == len(b.plan(0.4321e-9).samples())
    # the kit's buffers come from the kit's schematic netlist; every stage and the load copy has a leaf
    assert ".subckt sg13g2_buf_1 " in a1 and sum(ln.startswith("Xleaf_") for ln in a1.splitlines()) == 5
    # the load copy takes stage 4's q; no stage's q is left unloaded but the load copy's
    assert sum(ln.split()[0] == "Xload" for ln in a1.splitlines()) == 1
    for k in range(1, 5):
        assert sum(f" q_{k} " in f" {ln} " for ln in a1.splitlines() if ln.startswith(("Xs", "Xload"))) == 2


# ---------------------------------------------------------------------------
# the main job's chains (make, target chains): every storage cell and the anchor
# ---------------------------------------------------------------------------
CHAINS = load_targets()["chains"]
BUILD = REPO / "build"
# cell -> the fixture of its build (the kit's flip-flop needs none: extracted from the kit's GDS)
BUILT = {"dice_lat_x1": "dice_build", "dice_dffr_x1": "flop_build", "ms_dffr_x1": "ms_build"}


def _record(cell: str, corner: str) -> tuple[dict, Path]:
    from itsel.report import chain_record_path

    p = chain_record_path(BUILD, cell, corner, CHAINS["stages"])
    if not p.is_file():
        pytest.fail(f"no chain record {p.relative_to(REPO)}: run `make chains` (itsel chain {cell} --stages "
                    f"{CHAINS['stages']} --corner {corner})", pytrace=False)
    return json.loads(p.read_text()), p.parent


def test_makefile_runs_the_chains_of_targets():
    """The Makefile's chains (CHAIN_CELLS x CHAIN_CORNERS, 8 stages) are targets.json's chains section."""
    text = (REPO / "Makefile").read_text()
    mk = {k: v.split() for k, v in re.findall(r"^(CHAIN_CELLS|CHAIN_CORNERS)\s*:=\s*(.*)$", text, re.M)}
    assert mk == {"CHAIN_CELLS": CHAINS["cells"], "CHAIN_CORNERS": CHAINS["corners"]}, mk
    assert CHAINS["stages"] == 8 and "--stages 8" in text
    assert CHAINS["cells"][-1] == KIT_FLOP and set(CHAINS["cells"][:-1]) == set(BUILT)


@pytest.mark.late
@pytest.mark.parametrize("corner", CHAINS["corners"])
@pytest.mark.parametrize("cell", CHAINS["cells"])
def test_chain_record(cell, corner):
    """The main job's record: the search's bracket simulated at both ends with
    the verdicts they stand for, the rate the inverse of the passing period,
    and the separate check (ngspice meas, 5 % outside each end) consistent."""
    rec, where = _record(cell, corner)
    assert (rec["cell"], rec["corner"], rec["stages"], rec["steps"]) == (cell, corner, CHAINS["stages"], 8)
    assert rec["source"] == ("kit" if cell == KIT_FLOP else "itsel")
    assert rec["netlist"] == (f"build/kit/{cell}/chain/{cell}.pex.spice" if cell == KIT_FLOP
                              else f"build/{cell}/pex/{cell}.pex.spice")
    assert rec["parasitics"]["C"] > 0
    p, f = rec["bracket_ps"]["pass"], rec["bracket_ps"]["fail"]
    assert f < p == rec["period_ps"] < ch.GENEROUS_NS * 1e3
    assert rec["rate_mhz"] == pytest.approx(1e6 / p, rel=1e-4) and rec["rate_hz"] == pytest.approx(1e12 / p, rel=1e-4)
    trials = {t["period_ps"]: t for t in rec["trials"]}
    assert len(rec["trials"]) == 2 + rec["steps"] and trials[p]["ok"] and not trials[f]["ok"]
    assert all((where / t["run"] / "chain.sp").is_file() for t in rec["trials"])
    chk = rec["check"]
    assert chk["ok"] and chk["pass_side"]["ok"] and not chk["fail_side"]["ok"], chk
    assert chk["pass_side"]["period_ps"] > p and chk["fail_side"]["period_ps"] < f
    assert chk["pass_side"]["judge"] == chk["fail_side"]["judge"] == "meas"
    assert rec["command"] == f"itsel chain {cell} --stages {CHAINS['stages']} --corner {corner}"


STEP = 64 ** (1 / 256)  # one bisection step of the search's bracket (8 ns / 0.125 ns, 8 steps): 1.6 %


def table_differences(shown: str, built: str, rel: float = STEP ** 2 - 1 + 0.002) -> list[str]:
    """Cells of two chain tables that differ: text exactly, numbers beyond
    ``rel``, two bisection steps (a chain run again on a new extraction, whose
    capacitors Magic writes in another order, may move its bracket by one; a
    ratio of two rates by one step of each)."""
    def rows(t):
        return [[c.strip() for c in ln.strip().strip("|").split("|")] for ln in t.strip().splitlines()]

    a, b = rows(shown), rows(built)
    if len(a) != len(b) or any(len(x) != len(y) for x, y in zip(a, b)):
        return [f"the tables' shapes differ: {len(a)} and {len(b)} rows"]
    out = []
    for x, y in zip(a, b):
        for u, v in zip(x, y):
            nu, nv = re.findall(r"-?\d+\.?\d*", u), re.findall(r"-?\d+\.?\d*", v)
            if re.sub(r"-?\d+\.?\d*", "#", u) != re.sub(r"-?\d+\.?\d*", "#", v) or any(
                    abs(float(p) - float(q)) > rel * max(abs(float(p)), abs(float(q))) for p, q in zip(nu, nv)):
                out.append(f"{x[0]}: README {u!r}, build {v!r}")
    return out


@pytest.mark.late
def test_readme_chain_table_is_the_builds():
    """The README's toggle-rate table is itsel report --chain-table of the main
    job's records, every figure within two bisection steps."""
    from itsel.report import CHAIN_BEGIN, CHAIN_END, chain_table

    text = (REPO / "README.md").read_text()
    shown = text.split(CHAIN_BEGIN, 1)[1].split(CHAIN_END, 1)[0].strip()
    diff = table_differences(shown, chain_table(BUILD))
    assert not diff, ("README's chain table differs from the build (itsel report --chain-table --write): "
                      + "; ".join(diff))


@pytest.mark.parametrize("factor,caught", [(2.0, True), (0.5, True), (1.04, True), (0.96, True), (1.02, False)])
def test_chain_table_check_catches_a_changed_rate(factor, caught):
    """The comparison above on a made-up table: a rate off by a factor of 2 or
    by 4 % (past two bisection steps) is a difference, 2 % is not."""
    built = "| cell | typ: rate (MHz) |\n|---|---:|\n| a | 1000 |\n| b | 500 |"
    shown = built.replace("| 500 |", f"| {500 * factor:.0f} |")
    assert bool(table_differences(shown, built)) == caught
    assert table_differences(built.replace("| a |", "| c |"), built)  # a name differs


@pytest.mark.late
def test_latch_phases_do_not_overlap_at_the_pins():
    """At the passing period of the main job's latch chain (typ) the two
    phases do not overlap at the pins (stage 2 on phase 2, stage 3 on phase 1)."""
    rec, where = _record("dice_lat_x1", TYP)
    run = next(t["run"] for t in rec["trials"] if t["ok"] and t["period_ps"] == rec["period_ps"])
    t, w = ch.read_wrdata(where / run / "wave.txt")
    assert np.max(np.minimum(w["v(ck_2)"], w["v(ck_3)"])) < ch.LOW_FRACTION * 1.2


@pytest.mark.parametrize("cell", [pytest.param(c, marks=pytest.mark.late) if c != "dice_lat_x1" else c
                                  for c in BUILT])
def test_open_clock_pin_fails_on_every_cell(kit, cell, request, tmp_path):
    """The planted fault on each ITSEL storage cell's 8-stage chain at typ:
    stage 4's clock pin open; the generous period fails, naming stage 4."""
    build = request.getfixturevalue(BUILT[cell])
    spec, net = ch.resolve(kit, cell, build.parent)
    bench = faults.open_clock_pin(ch.ChainBench(kit, spec, net, CHAINS["stages"], TYP), 4)
    with pytest.raises(ItselError, match=r"fails at the generous period .*: stage 4,"):
        ch.search(bench, tmp_path / "runs", steps=6)
    assert _runs(tmp_path / "runs") == 1
