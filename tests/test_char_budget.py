"""Budgets by count: the ngspice runs and simulated time points of one
cell-corner's Liberty (drivers, arcs, constraints, pulse widths, pin
capacitance, leakage) and upset figures (probe, gate, hold, pair, window)
stay within targets.json "char_budgets" (set from the counts measured when
the fast method came in; CPU seconds are a benchmark, `itsel bench char`,
never a test).

The record is the build's own: build/<cell>/summary.json, figures.cost.<corner>
(itsel.build, from each run's ngspice log).  Every corner the budget names
must have a record; one over the budget by one run or one point, a stage
missing, a count that is not a number, or no record at all fails
(itsel.benchchar.budget_problems).
"""
from __future__ import annotations

import copy
import json

import pytest

from conftest import BUILD

from itsel import corners
from itsel.benchchar import LIBERTY_STAGES, UPSET_STAGES, budget_problems, load_budgets


def _cost(cell: str) -> dict:
    s = BUILD / cell / "summary.json"
    if not s.is_file():
        pytest.fail(f"{cell} is not built: run `make` before the tests", pytrace=False)
    return json.loads(s.read_text()).get("figures", {}).get("cost", {})


def test_budgets_name_built_cells_and_every_corner():
    budgets = load_budgets()
    assert {"dice_lat_x1", "dice_dffr_x1"} <= set(budgets)
    for cell, per in budgets.items():
        assert set(per) == set(corners.names()), f"{cell}: budgets for {sorted(per)}, corners {corners.names()}"


# cell -> the fixture of its build (the flip-flop's: the late phase)
BUILT = {"dice_lat_x1": "dice_build", "dice_dffr_x1": "flop_build"}
CELL_PARAMS = ["dice_lat_x1", pytest.param("dice_dffr_x1", marks=pytest.mark.late)]


@pytest.mark.parametrize("cell", CELL_PARAMS)
@pytest.mark.parametrize("corner", corners.names())
def test_built_cell_within_its_budget(cell, corner, request):
    request.getfixturevalue(BUILT[cell])
    budget = load_budgets()[cell][corner]
    cost = _cost(cell).get(corner)
    assert cost, f"build/{cell}/summary.json has no cost record at {corner}"
    assert not budget_problems(cost, budget, corner), budget_problems(cost, budget, corner)


# --- the rule on canned records: just past fails, at the limit passes ------------------------------
def _record(runs: int = 10, points: int = 1000) -> dict:
    return {s: {"runs": runs, "points": points, "cpu_s": 1.0} for s in LIBERTY_STAGES + UPSET_STAGES}


def _budget(rec: dict) -> dict:
    def tot(stages, k):
        return sum(rec[s][k] for s in stages)
    return {"liberty": {"runs": tot(LIBERTY_STAGES, "runs"), "points": tot(LIBERTY_STAGES, "points")},
            "upset": {"runs": tot(UPSET_STAGES, "runs"), "points": tot(UPSET_STAGES, "points")}}


def test_at_the_budget_passes():
    rec = _record()
    assert budget_problems(rec, _budget(rec), "x") == []


@pytest.mark.parametrize("stage", [LIBERTY_STAGES[1], UPSET_STAGES[-1]])
@pytest.mark.parametrize("count", ["runs", "points"])
def test_one_past_the_budget_fails(stage, count):
    rec = _record()
    budget = _budget(rec)
    bad = copy.deepcopy(rec)
    bad[stage][count] += 1  # one run or one time point more in one stage, the rest as budgeted
    probs = budget_problems(bad, budget, "x")
    group = "upset" if stage.startswith("upset_") else "liberty"
    assert len(probs) == 1 and f"{group} {count}" in probs[0] and "over the budget" in probs[0], probs


def test_missing_stage_garbled_count_or_no_record_fails():
    rec = _record()
    budget = _budget(rec)
    gone = copy.deepcopy(rec)
    del gone["constraints"]
    assert any("constraints" in p for p in budget_problems(gone, budget, "x"))
    garbled = copy.deepcopy(rec)
    garbled["upset_pair"]["points"] = "12k"
    assert any("not a count" in p for p in budget_problems(garbled, budget, "x"))
    assert budget_problems({}, budget, "x") == ["x: no cost record"]
    assert budget_problems(None, budget, "x") == ["x: no cost record"]
    # a run under a stage no budget group counts (the ledger's "other") would escape every budget
    stray = copy.deepcopy(rec)
    stray["other"] = {"runs": 1, "points": 10, "cpu_s": 0.1}
    assert any("other" in p and "no budget group" in p for p in budget_problems(stray, budget, "x"))


def test_bench_record_keeps_cpu_minutes_and_the_run(tmp_path):
    """`itsel bench char --write`: the committed record holds, per cell and corner, the CPU
    minutes of each group (the sum of its stages' CPU seconds / 60, not the other group's),
    the stages and the command with its commit."""
    from itsel.benchchar import _sum, bench_table, write_record

    stages = {"arcs": {"runs": 3, "points": 300, "cpu_s": 90.0}, "constraints": {"runs": 5, "points": 500,
                                                                             "cpu_s": 30.0},
              "upset_pair": {"runs": 2, "points": 20, "cpu_s": 12.0}}
    rec = {"cell": "c", "corner": "typ_1p20V_25C", "jobs": 2, "netlist": "n", "commit": "abc",
           "command": "itsel bench char c --corner typ_1p20V_25C --jobs 2", "stages": stages,
           "liberty": _sum(stages, lambda k: not k.startswith("upset_")),
           "upset": _sum(stages, lambda k: k.startswith("upset_"))}
    assert rec["liberty"] == {"runs": 8, "points": 800, "cpu_s": 120.0, "cpu_min": 2.0}
    assert rec["upset"] == {"runs": 2, "points": 20, "cpu_s": 12.0, "cpu_min": 0.2}
    path = tmp_path / "bench.json"
    write_record(rec, path)
    data = json.loads(path.read_text())
    row = data["c"]["typ_1p20V_25C"]
    assert row["liberty_cpu_min"] == 2.0 and row["upset_cpu_min"] == 0.2
    assert "commit abc" in row["run"] and row["stages"] == stages
    assert "= 2.00 CPU-minutes" in bench_table(rec) and "= 0.20 CPU-minutes" in bench_table(rec)


def test_the_dense_reference_is_over_the_typ_budget():
    """The dense reference's own counts at typ (a measured record, tests/cases/budget/) exceed
    the Liberty budget: a return to fixed steps throughout would fail the budget test."""
    from conftest import REPO

    rec = json.loads((REPO / "tests" / "cases" / "budget" / "dense_typ_liberty_cost.json").read_text())["cost"]
    budget = {"liberty": load_budgets()["dice_lat_x1"]["typ_1p20V_25C"]["liberty"]}
    probs = budget_problems(rec, budget, "dense typ")
    assert any("liberty points" in p and "over the budget" in p for p in probs), probs
