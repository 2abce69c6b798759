"""GAPS.md's release-1 rows (targets.json's release section, itsel.release): a row for every
release-1 item whose probe finds it missing, none for an item that exists,
checked on the repository as it stands and on canned data; a probe that
cannot run is an error, never "present"."""
from __future__ import annotations

import copy
import json
from pathlib import Path

import pytest

from conftest import REPO

from itsel import corners
from itsel.errors import ItselError
from itsel.release import (RELEASE_HEAD, Item, evaluate, gaps_problems, items, load_release, parse_release_rows,
                           probe, release_rows)
from itsel.report import figure_reason_lines, gaps_text

NO_TARGETS = {"compare_with": {}, "targets": []}  # figures left out: the release rows alone


def _release_section(text: str) -> list[str]:
    lines = text.splitlines()
    i = lines.index(RELEASE_HEAD)
    return lines[i - 1:]


def _figure_rows(text: str) -> list[str]:
    lines = text.splitlines()
    end = lines.index(RELEASE_HEAD) if RELEASE_HEAD in lines else len(lines)
    return [ln for ln in lines[:end] if ln.startswith("| ") and not ln.startswith("| figure |")]


# ---------------------------------------------------------------------------
# the data: every item of release 1
# ---------------------------------------------------------------------------
def test_release_data_holds_every_kind_of_item():
    rel = load_release()
    its = items(rel)
    assert {i.kind for i in its} == {"cell", "view", "corner", "command", "fault", "proof", "budget"}
    assert {c["cell"] for c in rel["cells"]} == {"dice_lat_x1", "dice_dffr_x1", "clkbuf_x4", "tapcap_x1", "reg4c",
                                                  "ms_dffr_x1"}
    for c in rel["cells"]:
        assert tuple(c["corners"]) == corners.names(), c["cell"]  # every cell at every corner of the table
        labels = {rel["views"][v]["label"].split(" ")[0] for v in c["views"]}
        assert labels == {"CDL", "layout", "LEF", "Verilog", "Liberty", "datasheet"}, c["cell"]
        for cn, gates in c["corners"].items():  # the upset gates where the corner table runs them
            if "upset" in gates:
                assert corners.get(cn).upset, (c["cell"], cn)
    argv = [i.probes[0]["argv"] for i in its if i.kind == "command"]
    assert {a[0] for a in argv} == {"tech", "build", "size", "slice", "chain", "report"}
    assert ["size", "dice_dffr_x1", "--objective", "fmax", "--qcrit-min", "0.9", "--area-max", "1.3"] in argv
    assert ["slice", "reg4c", "--bits", "4"] in argv
    assert ["chain", "dice_lat_x1", "--stages", "8", "--corner", "slow"] in argv
    assert all(i.reason.strip() for i in its)


# ---------------------------------------------------------------------------
# the repository as it stands: both directions
# ---------------------------------------------------------------------------
def test_committed_gaps_rows_are_the_probes(dice_build, tapcap_build):
    """Every release row of the committed GAPS.md names an item whose probe
    finds it missing, with the release data's reason; every missing item has its row."""
    text = (REPO / "GAPS.md").read_text()
    found = evaluate(dice_build.parent)
    assert gaps_problems(text, found) == []


def test_committed_gaps_is_the_generated_one(dice_build, kit):
    """GAPS.md as `itsel report --gaps` writes it from this build and
    repository: the release section line for line, and every line but the
    figure rows and the targets met (their measured values are compared to
    display rounding in tests/test_build_outputs.py)."""
    shown = (REPO / "GAPS.md").read_text()
    built = gaps_text(dice_build.parent, kit)
    assert _release_section(shown) == _release_section(built)
    keep = lambda t: [ln for ln in t.splitlines()  # noqa: E731
                      if ln not in _figure_rows(t) and not ln.startswith("Targets met by this build")]
    assert keep(shown) == keep(built)


def test_every_characterizer_row_states_why_it_stays(dice_build, kit):
    """The kit-reproduction rows of GAPS.md each carry their reason (targets.json release figure_reasons)."""
    text = (REPO / "GAPS.md").read_text()
    rows = [r.split(" | ")[0].lstrip("| ") for r in _figure_rows(text) if r.startswith("| characterizer on the kit")]
    assert rows
    rel = load_release()
    for fig in rows:
        assert f"- {fig}: {rel['figure_reasons'][fig]}" in text.splitlines(), fig


def test_the_check_fails_on_the_committed_file_with_a_row_dropped_or_planted(dice_build):
    """The check above catches a committed GAPS.md that drops a missing item's
    row or holds a row for an item that exists."""
    text = (REPO / "GAPS.md").read_text()
    found = evaluate(dice_build.parent)
    missing = [f for f in found if not f.present]
    present = [f for f in found if f.present]
    assert missing and present
    dropped = "\n".join(ln for ln in text.splitlines() if ln != missing[-1].row())
    assert any("has no row" in p for p in gaps_problems(dropped, found))
    lines = text.splitlines()
    i = lines.index(RELEASE_HEAD) + 2
    planted = "\n".join(lines[:i] + [f"| {present[0].item.id} | {present[0].item.kind} | x | "
                                     f"{present[0].item.reason} |"] + lines[i:])
    assert any("the item exists" in p for p in gaps_problems(planted, found))


# ---------------------------------------------------------------------------
# canned data: a small repository and build in tmp_path
# ---------------------------------------------------------------------------
CANNED = {
    "cell_probes": [{"type": "cell_data"}, {"type": "built"}],
    "views": {
        "lef": {"label": "LEF", "probes": [{"type": "built"}, {"type": "files", "paths": ["{build}/{cell}/{cell}.lef"]}]},
        "verilog": {"label": "Verilog with specify",
                    "probes": [{"type": "files", "paths": ["{build}/{cell}/{cell}.v"], "contains": "specify"}]},
        "liberty": {"label": "Liberty at every corner",
                    "probes": [{"type": "files", "paths": ["{build}/{cell}/{cell}_{corner}.lib"]}]},
    },
    "corner": {"label": "at {corner}", "probes": [{"type": "gates"}]},
    "cells": [
        {"cell": "alpha", "views": ["lef", "verilog", "liberty"],
         "corners": {corners.TYP: ["function"], corners.names()[1]: ["function", "upset"]},
         "reason": "alpha's reason"},
        {"cell": "beta", "views": ["lef"], "corners": {corners.TYP: []}, "reason": "beta is not drawn",
         "reasons": {"lef": "beta has no LEF writer"}},
    ],
    "commands": [{"argv": ["report", "--gaps"], "reason": "r1"},
                 {"argv": ["chain", "alpha", "--corner", "typ", "--phases", "3"], "reason": "no --phases"}],
    "tests": [{"id": "present case", "kind": "fault", "node": "tests/test_x.py::test_here", "reason": "r2"},
              {"id": "class case", "kind": "fault", "node": "tests/test_x.py::TestK::test_in_class", "reason": "r3"},
              {"id": "missing case", "kind": "fault", "node": "tests/test_x.py::test_not_here", "reason": "r4"},
              {"id": "no file", "kind": "proof", "node": "tests/test_none.py::test_a", "reason": "r5"}],
}


@pytest.fixture
def canned(tmp_path):
    """A repository with cells/alpha (built, every gate passed) and a test
    file; beta has neither cell data nor a build."""
    repo, build = tmp_path / "repo", tmp_path / "repo" / "build"
    (repo / "cells" / "alpha").mkdir(parents=True)
    (repo / "cells" / "alpha" / "cell.json").write_text("{}")
    (repo / "tests").mkdir()
    (repo / "tests" / "test_x.py").write_text(
        "def test_here():\n    pass\n\n\nclass TestK:\n    def test_in_class(self):\n        pass\n")
    d = build / "alpha"
    d.mkdir(parents=True)
    gates = [{"gate": f"function_{c}", "ok": True} for c in corners.names()[:2]] + \
            [{"gate": f"upset_{corners.names()[1]}", "ok": True}]
    (d / "summary.json").write_text(json.dumps({"status": "pass", "gates": gates}))
    (d / "alpha.lef").write_text("MACRO alpha\n")
    (d / "alpha.v").write_text("module alpha;\n  specify\n  endspecify\nendmodule\n")
    for c in corners.names()[:2]:
        (d / f"alpha_{c}.lib").write_text("library (x) {}\n")
    return repo, build


def _state(found) -> dict[str, bool]:
    return {f.item.id: f.present for f in found}


def test_canned_probes(canned):
    repo, build = canned
    st = _state(evaluate(build, CANNED, repo))
    assert st == {
        "alpha": True, "alpha LEF": True, "alpha Verilog with specify": True, "alpha Liberty at every corner": True,
        f"alpha at {corners.TYP}": True, f"alpha at {corners.names()[1]}": True,
        "beta": False, "beta LEF": False, f"beta at {corners.TYP}": False,
        "itsel report --gaps": True, "itsel chain alpha --corner typ --phases 3": False,
        "present case": True, "class case": True, "missing case": False, "no file": False}


@pytest.mark.parametrize("damage,item,missing", [
    (lambda d: (d / "alpha.v").write_text("module alpha;\nendmodule\n"), "alpha Verilog with specify",
     "no 'specify' in build/alpha/alpha.v"),
    (lambda d: (d / f"alpha_{corners.TYP}.lib").unlink(), "alpha Liberty at every corner",
     f"build/alpha/alpha_{corners.TYP}.lib absent"),
    (lambda d: (d / "summary.json").write_text(json.dumps(
        {"status": "pass", "gates": [{"gate": f"function_{corners.TYP}", "ok": False}]})),
     f"alpha at {corners.TYP}", f"gate(s) function_{corners.TYP} not passed in build/alpha/summary.json"),
    (lambda d: (d / "summary.json").write_text(json.dumps({"status": "fail", "failed_gate": "kit_drc"})),
     "alpha LEF", "build/alpha/summary.json status 'fail' (failed gate kit_drc)"),
])
def test_each_probe_finds_what_is_missing(canned, damage, item, missing):
    repo, build = canned
    damage(build / "alpha")
    f = {x.item.id: x for x in evaluate(build, CANNED, repo)}[item]
    assert not f.present and f.missing[0] == missing


def test_canned_gaps_rows_both_directions(canned):
    """The rows written are exactly the missing items; a row planted for an
    item whose probe finds it, or a missing item's row dropped, fails the check."""
    repo, build = canned
    found = evaluate(build, CANNED, repo)
    text = gaps_text(build, None, targets=NO_TARGETS, release=CANNED, repo=repo)
    rows = parse_release_rows(text)
    assert [r[0] for r in rows] == ["beta", "beta LEF", f"beta at {corners.TYP}", "itsel chain alpha --corner typ --phases 3",
                                    "missing case", "no file"]
    assert gaps_problems(text, found) == []
    assert rows[1][3] == "beta has no LEF writer" and rows[2][3] == "as for the cell beta: its row says why"
    assert rows[3][2].startswith("the itsel parser refuses it: ") and "--phases" in rows[3][2]
    assert rows[4][2] == "no test test_not_here in tests/test_x.py" and rows[5][2] == "tests/test_none.py absent"
    assert "Release-1 items present: 9 of 15." in text

    # an item whose probe says present, yet a row: caught
    planted = text.replace(RELEASE_HEAD + "\n|---|---|---|---|\n",
                           RELEASE_HEAD + "\n|---|---|---|---|\n| present case | fault | x | r2 |\n")
    assert gaps_problems(planted, found) == ["row 'present case': the item exists (its probe finds it), yet it has a row"]
    # an item missing without a row: caught
    (miss,) = [f for f in found if f.item.id == "missing case"]
    dropped = text.replace(miss.row() + "\n", "")
    assert gaps_problems(dropped, found) == [
        "'missing case' is missing (no test test_not_here in tests/test_x.py) but has no row"]
    # a row for an item the release data does not hold, a row twice, another reason: caught
    odd = text.replace(miss.row(), miss.row() + "\n| no such item | fault | x | y |\n" + miss.row())
    assert gaps_problems(odd, found) == ["row 'no such item': no such release-1 item in targets.json release",
                                         "row 'missing case': twice"]
    assert gaps_problems(text.replace("| r4 |", "| another |"), found) == [
        "row 'missing case': reason is not the release data's"]


def test_the_state_moves_with_the_repository(canned):
    """The test that was missing is added, the cell beta is drawn and built:
    their rows go, and the old text fails the check until it is written again."""
    repo, build = canned
    old = gaps_text(build, None, targets=NO_TARGETS, release=CANNED, repo=repo)
    (repo / "tests" / "test_x.py").write_text((repo / "tests" / "test_x.py").read_text()
                                              + "\n\ndef test_not_here():\n    pass\n")
    (repo / "cells" / "beta").mkdir()
    (repo / "cells" / "beta" / "cell.json").write_text("{}")
    (build / "beta").mkdir()
    (build / "beta" / "summary.json").write_text(json.dumps({"status": "pass", "gates": []}))
    (build / "beta" / "beta.lef").write_text("MACRO beta\n")
    found = evaluate(build, CANNED, repo)
    assert {p.split(":")[0] for p in gaps_problems(old, found)} == {
        "row 'beta'", "row 'beta LEF'", f"row 'beta at {corners.TYP}'", "row 'missing case'"}
    new = gaps_text(build, None, targets=NO_TARGETS, release=CANNED, repo=repo)
    assert gaps_problems(new, found) == []
    assert [r[0] for r in parse_release_rows(new)] == ["itsel chain alpha --corner typ --phases 3", "no file"]


def test_no_missing_item_says_so(canned):
    repo, build = canned
    rel = {**CANNED, "cells": CANNED["cells"][:1], "commands": CANNED["commands"][:1],
           "tests": CANNED["tests"][:2]}
    text = gaps_text(build, None, targets=NO_TARGETS, release=rel, repo=repo)
    assert parse_release_rows(text) == [] and "(No row: every release-1 item of targets.json's release section exists.)" in text


def test_an_argv_probe_parses_and_never_runs(canned, monkeypatch):
    import itsel.kitcheck

    def boom(*a, **k):
        raise AssertionError("the probe ran the command")

    monkeypatch.setattr(itsel.kitcheck, "run_kitcheck", boom)
    repo, build = canned
    it = Item("itsel kitcheck", "command", ({"type": "argv", "argv": ["kitcheck", "--jobs", "2"]},), "r")
    assert probe(it, build, repo).present
    it = Item("x", "command", ({"type": "argv", "argv": ["kitcheck", "--jobs", "two"]},), "r")
    f = probe(it, build, repo)
    assert not f.present and "invalid int value" in f.missing[0]


# ---------------------------------------------------------------------------
# a probe that cannot run is an error, never "present"
# ---------------------------------------------------------------------------
def _with(path: list, value):
    d = copy.deepcopy(CANNED)
    tgt = d
    for k in path[:-1]:
        tgt = tgt[k]
    if value is _DROP:
        del tgt[path[-1]]
    else:
        tgt[path[-1]] = value
    return d


_DROP = object()
MALFORMED = {
    "unknown probe type": (["views", "lef", "probes"], [{"type": "exists"}], "unknown probe type 'exists'"),
    "no probes": (["views", "lef", "probes"], [], "non-empty list of probes"),
    "cell without reason": (["cells", 1, "reason"], _DROP, "'reason'"),
    "unknown view": (["cells", 1, "views"], ["gds"], "unknown view 'gds'"),
    "unknown corner": (["cells", 1, "corners"], {"typ": []}, "unknown corner 'typ'"),
    "command without argv": (["commands", 0, "argv"], [], "argv"),
    "command asking for help": (["commands", 0, "argv"], ["report", "--help"], "asks for help"),
    "test of another kind": (["tests", 0, "kind"], "case", "kind 'case'"),
    "test without reason": (["tests", 0, "reason"], "  ", "'reason'"),
    "two items, one id": (["tests", 1, "id"], "present case", "two items with this id"),
}


@pytest.mark.parametrize("name", list(MALFORMED))
def test_a_malformed_entry_is_an_error(canned, name):
    path, value, msg = MALFORMED[name]
    repo, build = canned
    bad = _with(path, value)
    with pytest.raises(ItselError, match=msg):
        evaluate(build, bad, repo)
    with pytest.raises(ItselError, match=msg):
        gaps_text(build, None, targets=NO_TARGETS, release=bad, repo=repo)


UNRUNNABLE = {
    "unknown type": ({"type": "glob"}, "unknown probe type 'glob'"),
    "files without paths": ({"type": "files"}, "needs 'paths'"),
    "path out of the repository": ({"type": "files", "paths": ["../outside.txt"]}, "must stay inside"),
    "absolute path": ({"type": "files", "paths": ["/etc/hostname"]}, "must stay inside"),
    "unknown placeholder": ({"type": "files", "paths": ["cells/{cel}/x"]}, "placeholder"),
    "empty contains": ({"type": "files", "paths": ["cells/alpha/cell.json"], "contains": ""}, "contains"),
    "gates without a list outside a corner": ({"type": "gates"}, "needs its list of gates"),
    "node without a function": ({"type": "test", "node": "tests/test_x.py"}, "is not tests/"),
    "node outside tests/": ({"type": "test", "node": "src/x.py::test_a"}, "is not tests/"),
    "node with a parameter id": ({"type": "test", "node": "tests/test_x.py::test_here[a]"}, "is not tests/"),
    "node naming no test": ({"type": "test", "node": "tests/test_x.py::helper"}, "not a test function"),
    "argv not a list": ({"type": "argv", "argv": "report --gaps"}, "argv"),
    "argv exiting without error": ({"type": "argv", "argv": ["report", "-h"]}, "exited without an error"),
    "record_max without max": ({"type": "record_max", "file": "rec.json", "key": "seconds"}, "needs 'max'"),
    "record_max without key": ({"type": "record_max", "file": "rec.json", "max": 1}, "needs 'file' and 'key'"),
}


@pytest.mark.parametrize("name", list(UNRUNNABLE))
def test_a_probe_that_cannot_run_is_an_error(canned, name):
    p, msg = UNRUNNABLE[name]
    repo, build = canned
    it = Item("alpha thing", "view", (p,), "r", cell="alpha", corners=(corners.TYP,))
    with pytest.raises(ItselError, match=msg):
        probe(it, build, repo)


def test_an_unreadable_input_is_an_error_not_a_verdict(canned):
    """A test file that does not parse, a summary that is not JSON: errors."""
    repo, build = canned
    (repo / "tests" / "test_x.py").write_text("def test_here(:\n")
    with pytest.raises(ItselError, match="does not parse"):
        evaluate(build, CANNED, repo)
    (repo / "tests" / "test_x.py").write_text("def test_here():\n    pass\n")
    (build / "alpha" / "summary.json").write_text("{status")
    with pytest.raises(ItselError, match="summary.json is not readable JSON"):
        evaluate(build, CANNED, repo)


def test_a_malformed_probe_after_a_miss_is_still_an_error(canned):
    """Every probe of an item runs: a bad one behind one that already missed is found."""
    repo, build = canned
    it = Item("beta thing", "view", ({"type": "built"}, {"type": "nope"}), "r", cell="beta")
    with pytest.raises(ItselError, match="unknown probe type 'nope'"):
        probe(it, build, repo)


def test_load_release_refuses_what_is_not_release_data(tmp_path):
    with pytest.raises(ItselError, match="unreadable targets"):
        load_release(tmp_path / "none.json")
    (tmp_path / "r.json").write_text("{")
    with pytest.raises(ItselError, match="unreadable targets"):
        load_release(tmp_path / "r.json")
    shape = {"compare_with": {}, "targets": []}
    (tmp_path / "r.json").write_text(json.dumps(shape))
    with pytest.raises(ItselError, match="no release section"):
        load_release(tmp_path / "r.json")
    (tmp_path / "r.json").write_text(json.dumps({**shape, "release": {"views": {}, "corner": {},
                                                                      "cell_probes": [{"type": "built"}]}}))
    with pytest.raises(ItselError, match="no item"):
        load_release(tmp_path / "r.json")


def test_figure_reasons_only_for_rows_that_are_there():
    from itsel.report import GapRow

    rows = [GapRow("f1", "t", "m", "w"), GapRow("f2", "t", "m", "w", met=True)]
    rel = {"figure_reasons": {"f1": "why one", "f2": "why two", "f3": "why three"}}
    assert figure_reason_lines(rows, rel) == ["Why these rows stay open:", "", "- f1: why one"]
    assert figure_reason_lines(rows, {}) == []
    with pytest.raises(ItselError, match="figure_reasons"):
        figure_reason_lines(rows, {"figure_reasons": ["f1"]})


# ---------------------------------------------------------------------------
# a budget: a measured figure kept in a committed record, at most its limit
# ---------------------------------------------------------------------------
BUDGET = {"type": "record_max", "file": "rec.json", "key": "seconds", "max": 1800}


@pytest.mark.parametrize("seconds,present", [(1800, True), (1800.5, False), (1200, True), (2372, False)])
def test_a_budget_just_inside_and_just_past_its_limit(canned, seconds, present):
    repo, build = canned
    (repo / "rec.json").write_text(json.dumps({"seconds": seconds, "run": "clean clone of abc"}))
    f = probe(Item("ci time", "budget", (BUDGET,), "r"), build, repo)
    assert f.present is present
    if not present:
        assert f.missing == [f"seconds {seconds:g} > 1800 in rec.json (clean clone of abc)"]


@pytest.mark.parametrize("text,msg", [(None, None), ("{not json", "not readable JSON"),
                                      ('{"seconds": "fast"}', "no number 'seconds'"),
                                      ('{"run": "x"}', "no number 'seconds'")])
def test_a_budget_record_removed_or_garbled(canned, text, msg):
    """No record: the budget is missing (a row); a record that does not read or
    holds no number: an error, never 'present'."""
    repo, build = canned
    it = Item("ci time", "budget", (BUDGET,), "r")
    if text is None:
        f = probe(it, build, repo)
        assert not f.present and f.missing == ["rec.json absent"]
        return
    (repo / "rec.json").write_text(text)
    with pytest.raises(ItselError, match=msg):
        probe(it, build, repo)


def test_the_ci_time_budget_reads_the_committed_record():
    """The release data's budget item reads ci_time.json at the repository root,
    and ci_time.json names the run that measured it."""
    rel = load_release()
    b = rel["budgets"][0]
    assert b["probes"][0]["file"] == "ci_time.json" and b["probes"][0]["max"] == 1200  # 20 minutes
    rec = json.loads((REPO / "ci_time.json").read_text())
    assert isinstance(rec["seconds"], (int, float)) and rec["run"] and rec["commit"] and rec["cores"] == 8


NESTED = {"type": "record_max", "file": "bench.json", "key": "dice_lat_x1/typ_1p20V_25C/liberty_cpu_min", "max": 3}


@pytest.mark.parametrize("value,present", [(3, True), (3.01, False)])
def test_a_nested_budget_key_just_inside_and_just_past(canned, value, present):
    """A budget read under a path of keys (the bench record of `itsel bench char --write`):
    at the limit present; just past it missing, with the run written beside the number."""
    repo, build = canned
    rec = {"dice_lat_x1": {"typ_1p20V_25C": {"liberty_cpu_min": value, "run": "itsel bench char x (commit abc)"},
                           "slow_1p08V_125C": {"liberty_cpu_min": 1.0, "run": "y"}}}
    (repo / "bench.json").write_text(json.dumps(rec))
    f = probe(Item("bench", "budget", (NESTED,), "r"), build, repo)
    assert f.present is present
    if not present:
        assert f.missing == [f"dice_lat_x1/typ_1p20V_25C/liberty_cpu_min {value:g} > 3 in bench.json "
                             "(itsel bench char x (commit abc))"]


def test_a_nested_budget_key_not_measured_or_garbled(canned):
    """A cell-corner not measured yet is missing (a row); a value that is not a number is an error."""
    repo, build = canned
    it = Item("bench", "budget", (NESTED,), "r")
    (repo / "bench.json").write_text(json.dumps({"dice_lat_x1": {"slow_1p08V_125C": {"liberty_cpu_min": 1.0}}}))
    f = probe(it, build, repo)
    assert not f.present and f.missing == ["no 'dice_lat_x1/typ_1p20V_25C/liberty_cpu_min' in bench.json"]
    (repo / "bench.json").write_text(json.dumps({"dice_lat_x1": {"typ_1p20V_25C": {"liberty_cpu_min": "2.1"}}}))
    with pytest.raises(ItselError, match="no number"):
        probe(it, build, repo)
