"""The characterizer checked against the kit: run on the kit's own
cells at typ (targets.json "kit_reproduction"), it must reproduce the kit's
Liberty within 10 % on every entry type it writes for them.  The run is the
main job's (`itsel kitcheck` in `make`: build/kitcheck/summary.json and the
Liberty files beside it, itsel.kitcheck); a type not yet within tolerance is a
GAPS.md row (the one list of figures not met), not a skipped test.

  (a) the comparison rule on small synthetic Liberty cells: 10.5 % off fails,
      9.5 % passes, on each side; the absolute floors just past / just inside;
      the floors are exactly the documented ones (never widened);
  (b) the record: every kit cell and entry type of targets.json is there, made
      by the current code and kit (its key), its rows are the comparison of its
      own Liberty with the kit's, and each type is within tolerance or a
      GAPS.md row with the same worst figure -- a failing type without a row,
      or a passing type with one, fails;
  (c) one spot re-measurement: GATE->Q of the kit latch at the anchor on a
      fresh bench agrees with the record within 5 % (the same characterizer's
      code, itsel.char, run again: it shows the record is fresh, it is not a
      second method);
  and why the comparison runs on the schematic netlist (the kit cell extracted
  by Magic is slower than the kit's Liberty).
"""
from __future__ import annotations

import copy
import json
import re
from pathlib import Path

import pytest

from conftest import REPO

from itsel import corners
from itsel.cells import get_kit_cell
from itsel.kitcheck import (FLOORS, LABELS, TYPES, TypeRow, compare_cells, kit_types, record_key, section)
from itsel.kitfigures import kit_lib_cell, load_targets
from itsel.views import liberty as L

KIT_LATCH, KIT_FLOP = "sg13g2_dlhq_1", "sg13g2_dfrbp_1"
ANCHOR = (0.0966, 0.0234)


# ---------------------------------------------------------------------------
# (a) the comparison rule on synthetic cells
# ---------------------------------------------------------------------------
def _tab(v: float, two_d: bool = True) -> L.Table:
    return L.Table("t", [0.0966], [0.0234] if two_d else None, [[v]])


def _cell(delay=0.25, tran=0.05, setup=0.2, hold=0.02, mpw=0.2, cap=0.002, leak=30.0) -> L.Cell:
    q = L.Pin("Q", "output", timings=[L.Timing("GATE", "rising_edge", "non_unate",
                                               {"cell_rise": _tab(delay), "rise_transition": _tab(tran)})])
    d = L.Pin("D", "input", capacitance=cap, timings=[
        L.Timing("GATE", "setup_falling", None, {"rise_constraint": _tab(setup)}),
        L.Timing("GATE", "hold_falling", None, {"rise_constraint": _tab(hold)})])
    g = L.Pin("GATE", "input", capacitance=cap, timings=[
        L.Timing("GATE", "min_pulse_width", None, {"rise_constraint": _tab(mpw, False)})])
    return L.Cell("c", 1.0, leak, [L.LeakageState("!D&GATE", leak)], [d, g, q])


KIT = dict(delay=0.25, tran=0.05, setup=0.2, hold=0.02, mpw=0.2, cap=0.002, leak=30.0)
ARG = {"delay": "delay", "transition": "tran", "setup": "setup", "min_pulse_width": "mpw",
       "capacitance": "cap", "leak": "leak"}


def _rows(**ours) -> dict[str, TypeRow]:
    return {r.type: r for r in compare_cells(_cell(**{**KIT, **ours}), _cell(**KIT), None, 0.10, FLOORS)}


def test_floors_are_the_documented_ones():
    assert FLOORS == {"constraint": 0.010, "delay": 0.002, "transition": 0.002}
    assert set(_rows()) == {"delay", "transition", "setup", "hold", "min_pulse_width", "capacitance", "leak"}
    assert all(r.within and r.rel_pct == 0 for r in _rows().values())


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("etype", list(ARG))
def test_ten_percent_off_fails_nine_and_a_half_passes(etype, sign):
    k = ARG[etype]
    for f, ok in ((0.105, False), (0.095, True)):
        r = _rows(**{k: KIT[k] * (1 + sign * f)})
        assert r[etype].within is ok, (f, r[etype])
        assert r[etype].rel_pct == pytest.approx(f * 100)
        assert all(x.within for t, x in r.items() if t != etype)


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("etype,k,kit_value,floor", [
    ("hold", "hold", 0.02, 0.010),       # 10 % of 20 ps is 2 ps: the 10 ps floor rules
    ("setup", "setup", 0.004, 0.010),
    ("delay", "delay", 0.005, 0.002),    # 10 % of 5 ps: the 2 ps floor rules
    ("transition", "tran", 0.008, 0.002)])
def test_floor_just_past_fails_just_inside_passes(etype, k, kit_value, floor, sign):
    kitc = _cell(**{**KIT, k: kit_value})
    for off, ok in ((floor * 1.02, False), (floor * 0.98, True)):
        r = {x.type: x for x in compare_cells(_cell(**{**KIT, k: kit_value + sign * off}), kitc, None, 0.10, FLOORS)}
        assert r[etype].within is ok, (off, r[etype])
        assert r[etype].allowed == floor


def test_worst_entry_is_the_one_furthest_out_and_a_missing_type_fails():
    ours, kitc = _cell(), _cell()
    ours.pins[0].timings[1].tables["rise_constraint"] = _tab(0.02 + 0.009)  # hold: 45 %, inside its floor
    ours.pins[0].timings[0].tables["rise_constraint"] = _tab(0.2 * 1.2)  # setup 20 % out
    r = {x.type: x for x in compare_cells(ours, kitc, None, 0.10, FLOORS)}
    assert r["hold"].within and r["hold"].rel_pct == pytest.approx(45)
    assert not r["setup"].within and r["setup"].n_out == 1
    assert r["setup"].where == "D<-GATE setup_falling rise_constraint [0.0966, 0.0234]"
    del ours.pins[1].timings[0]  # no minimum pulse width written: a row, not within
    r = {x.type: x for x in compare_cells(ours, kitc, None, 0.10, FLOORS)}
    assert not r["min_pulse_width"].within and r["min_pulse_width"].measured() == "not written by the characterizer"


# ---------------------------------------------------------------------------
# (b) the main job's record
# ---------------------------------------------------------------------------
SEC = section(load_targets())
RECORD = REPO / "build" / "kitcheck" / "summary.json"


@pytest.fixture(scope="module")
def record(kit) -> dict:
    if not RECORD.is_file():
        pytest.fail(f"no {RECORD}: run `make` (itsel kitcheck) before the tests", pytrace=False)
    return json.loads(RECORD.read_text())


def _lib(record, name) -> L.Cell:
    return L.read_liberty(REPO / "build" / record["cells"][name]["lib"]).cell(name)


def test_section_is_the_issue_s():
    assert SEC is not None and set(SEC.cells) >= {KIT_LATCH, KIT_FLOP}
    assert SEC.corner == "typ_1p20V_25C" and SEC.tolerance == 0.10


def test_record_is_this_kit_code_and_plan(record, kit):
    assert (record["corner"], record["tolerance"], record["plan"], record["floors_ns"]) == \
        (SEC.corner, SEC.tolerance, SEC.plan, FLOORS)
    for name in SEC.cells:
        c = record["cells"].get(name)
        assert c and not c["error"], (name, c)
        assert c["key"] == record_key(kit, get_kit_cell(name, kit), SEC), f"{name}: record is stale: run itsel kitcheck"


@pytest.mark.parametrize("name", SEC.cells)
def test_record_rows_are_its_liberty_against_the_kit(record, kit, name):
    """Every entry type the kit's Liberty has for the cell is a row, and the
    rows are the comparison of the record's own Liberty with the kit's."""
    kc = kit_lib_cell(kit, SEC.corner, name)
    rows = [TypeRow.from_dict(d) for d in record["cells"][name]["rows"]]
    assert [r.type for r in rows] == [t for t in TYPES if t in kit_types(kc)]
    if name == KIT_FLOP:
        assert {"recovery", "removal"} <= {r.type for r in rows}
    assert all(r.n > 0 for r in rows), "a type the kit has is not written"
    again = compare_cells(_lib(record, name), kc, get_kit_cell(name, kit), SEC.tolerance, FLOORS)
    assert [r.as_dict() for r in again] == [r.as_dict() for r in rows]


def _gaps_rows() -> dict[str, list[str]]:
    out = {}
    for line in (REPO / "GAPS.md").read_text().splitlines():
        if line.startswith("| ") and not line.startswith("| figure |"):
            cells = [c.strip() for c in line.strip().strip("|").split(" | ")]
            out[cells[0]] = cells[1:]
    return out


def _first_number(text: str) -> float:
    return float(re.match(r"\s*([-+0-9.]+|inf)", text).group(1))


def check_against_gaps(record: dict, gaps: dict[str, list[str]]) -> list[str]:
    """Problems: a type outside tolerance without its GAPS row (or with another
    worst figure), or a type within tolerance that has one."""
    probs = []
    short = corners.short(SEC.corner)
    for name in SEC.cells:
        for d in record["cells"][name]["rows"]:
            r = TypeRow.from_dict(d)
            fig = f"characterizer on the kit's {name} netlist vs its Liberty: {LABELS[r.type]} ({short})"
            if r.within:
                if fig in gaps:
                    probs.append(f"{fig}: within tolerance but in GAPS.md")
            elif fig not in gaps:
                probs.append(f"{fig}: {r.rel_pct:.1f} % out but not in GAPS.md")
            elif abs(_first_number(gaps[fig][1]) - round(r.rel_pct, 1)) > 0.051:
                probs.append(f"{fig}: GAPS.md says {gaps[fig][1]}, the record {r.measured()}")
    return probs


def test_each_type_within_tolerance_or_a_gaps_row(record):
    assert check_against_gaps(record, _gaps_rows()) == []


def test_gaps_check_catches_a_dropped_or_extra_row(record):
    """The check above fails on a GAPS.md that drops a failing type's row or
    lists a passing type."""
    gaps = _gaps_rows()
    rec = copy.deepcopy(record)
    rows = [d for n in SEC.cells for d in rec["cells"][n]["rows"]]
    # a passing type shown as a gap; a failing one not shown
    ok = next(d for d in rows if d["within"]) if any(d["within"] for d in rows) else None
    bad = next(d for d in rows if not d["within"]) if any(not d["within"] for d in rows) else None
    assert ok or bad
    if ok:
        fig = f"characterizer on the kit's {ok['cell']} netlist vs its Liberty: {LABELS[ok['type']]} ({corners.short(SEC.corner)})"
        assert check_against_gaps(rec, {**gaps, fig: ["within 10 %", "1.0 %", "x"]})
    if bad:
        fig = f"characterizer on the kit's {bad['cell']} netlist vs its Liberty: {LABELS[bad['type']]} ({corners.short(SEC.corner)})"
        assert check_against_gaps(rec, {k: v for k, v in gaps.items() if k != fig})
        bad["rel_pct"] += 1.0
        assert check_against_gaps(rec, gaps)


def test_kit_arcs_and_groups(record, kit):
    """The same groups as the kit's Liberty for the same kinds."""
    lat, kl = _lib(record, KIT_LATCH), kit_lib_cell(kit, SEC.corner, KIT_LATCH)
    ff, kf = _lib(record, KIT_FLOP), kit_lib_cell(kit, SEC.corner, KIT_FLOP)
    assert lat.latch == L.Latch("IQ", "IQN", "GATE", "D") and lat.ff is None
    assert ff.ff == L.FF("IQ", "IQN", "CLK", "D", "!RESET_B") and ff.latch is None

    def arcs(c):
        return {(p.name, t.related_pin, t.timing_type, t.timing_sense, tuple(sorted(t.tables)))
                for p in c.pins for t in p.timings}

    for ours, theirs in ((lat, kl), (ff, kf)):
        assert arcs(ours) == arcs(theirs)
        assert {s.when for s in ours.leakage} == {s.when.replace("*", "&") for s in theirs.leakage}


def test_old_definitions_are_off(record, kit):
    """The definitions replaced: the whole pin charge over VDD is more than
    10 % above the delay-equivalent capacitance on every edge of the kit
    latch's pins; VDD-only leakage is more than 10 % below the kit's in a
    state where the total (the kit's definition) is within 10 %."""
    log = json.loads((RECORD.parent / KIT_LATCH / "char_log.json").read_text())
    for c in log["pin_capacitance"]:
        if c["c_pf"] > 0:
            assert c["charge_pf"] > 1.10 * c["c_pf"], c
    kit_leak = {s.when: s.value for s in kit_lib_cell(kit, SEC.corner, KIT_LATCH).leakage}
    off = [s for s in log["leakage"] if s["vdd_only_pw"] < 0.9 * kit_leak[s["when"]]
           and abs(s["power_pw"] - kit_leak[s["when"]]) <= SEC.tolerance * kit_leak[s["when"]]]
    assert off, log["leakage"]


# ---------------------------------------------------------------------------
# (c) a spot re-measurement by the same code, and why the schematic
# ---------------------------------------------------------------------------
def _gate_q(kit, netlist: Path, tmp_path) -> dict[str, float]:
    from itsel.char import make_bench, point_figures
    from itsel.char.drivers import calibrate

    spec = get_kit_cell(KIT_LATCH, kit)
    b = make_bench(kit, netlist, spec, SEC.corner, tmp_path / "b")
    drv = {r: calibrate(b, r, ANCHOR[0], tmp_path / "cal" / r) for r in b.roles.inputs}
    figs = point_figures(b, drv, ANCHOR[1], tmp_path / "arc")
    en, q = spec.pin_by_role("enable"), spec.pin_by_role("q")
    return {kind: figs[f"{en}->{q}.{edge}"]["delay"] for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall"))}


def test_spot_measurement_agrees_with_the_record(record, kit, tmp_path):
    """GATE->Q at the anchor on a fresh bench of the kit latch's schematic agrees
    with the record's Liberty within 5 % (the record is neither stale nor invented)."""
    from itsel.kitcell import kit_schematic

    ours = _gate_q(kit, kit_schematic(kit, KIT_LATCH, tmp_path / "net"), tmp_path)
    t = _lib(record, KIT_LATCH).pin("Q").timing("GATE", "rising_edge")
    for kind, v in ours.items():
        rec = t.tables[kind].lookup(*ANCHOR)
        assert abs(v - rec) <= 0.05 * rec, (kind, v, rec)


def test_extracted_kit_cell_is_slower(kit, tmp_path):
    """Why the comparison runs on the schematic: the kit latch extracted
    C-only by Magic from the kit's GDS has GATE->Q more than 10 % slower than
    the kit's Liberty at the anchor."""
    from itsel.pex import run_pex

    pex = run_pex(kit, kit.stdcell_gds, KIT_LATCH, tmp_path / "pex", resistance=False)
    ours = _gate_q(kit, pex.netlist, tmp_path)
    k = kit_lib_cell(kit, SEC.corner, KIT_LATCH).pin("Q").timing("GATE", "rising_edge")
    for kind, v in ours.items():
        assert v > 1.10 * k.tables[kind].lookup(*ANCHOR), (kind, v)
