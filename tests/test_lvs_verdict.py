"""The kit LVS verdict (itsel.signoff.run_lvs) sees a missing pin.

Holds deliberate test bugs: the damaged copies of the intact run's reports
(_damage_reports below) and the damaged layouts of tests/cases/faults/lvs_pins.py.

run_lvs is a match only when all three terms hold (itsel.signoff.LVS_TERMS):
the kit's own outcome read from its klayout log is a match, the .lvsdb
cross-reference walk finds no mismatch, and every schematic pin and device
has a layout partner.  The comparer lists a schematic pin whose layout port
is gone as a 'Match' pair with no layout side, so the cross-reference walk
alone passes such a layout; the kit's own run says "Netlists don't match".

The intact build matches.  Copies of the build GDS with the clock layer's
wire removed, or with one pin's label and pin shape removed (each pin of the
cell data in turn; tests/cases/faults/lvs_pins.py, a deliberate test bug),
fail, and each case asserts which terms fail.  Each term is also fed canned
inputs and fails alone while the others hold.  The intact run's reports,
copied, with the .lvsdb removed or garbled are an error; with the klayout
log removed or garbled, no match.
"""
from __future__ import annotations

import shutil

import klayout.db as db
import pytest
from conftest import load_case

from itsel.cells import get_cell
from itsel.errors import ItselError
from itsel.signoff import (KIT_MATCH_SIGNATURE, KIT_MISMATCH_SIGNATURE, LVS_TERMS, MATCH, MISMATCH,
                           UNDECIDED, kit_outcome, lvs_verdict, partner_mismatches, read_kit_outcome,
                           read_lvs_reports, read_lvsdb, read_partners, run_lvs)

CELL = get_cell("dice_lat_x1")
faults = load_case("faults/lvs_pins.py")


def _lvs(kit, gds, dice_build, run_dir):
    return run_lvs(kit, gds, dice_build / f"{CELL.name}.cdl", CELL.name, run_dir)


def _labels(gds, text: str) -> int:
    """Labels ``text`` on any layer under the cell's top cell in ``gds``."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(CELL.name)
    n = 0
    for li in ly.layer_indexes():
        it = top.begin_shapes_rec(li)
        it.shape_flags = db.Shapes.STexts
        n += sum(1 for s in it.each() if s.shape().text.string == text)
    return n


# ------------------------------------------------------------ the build
@pytest.fixture(scope="module")
def intact(dice_build, kit, tmp_path_factory):
    return _lvs(kit, dice_build / f"{CELL.name}.gds", dice_build,
                tmp_path_factory.mktemp("lvs_intact") / "lvs")


def test_intact_build_matches(intact):
    assert intact.match, intact.summary()
    assert intact.kit_outcome == MATCH and intact.kit_outcome_text == KIT_MATCH_SIGNATURE
    assert intact.terms == {t: True for t in LVS_TERMS} and intact.failed_terms == []
    assert intact.mismatches == []
    assert intact.kit_log.name == f"{CELL.name}.log"


def test_clock_wire_removed_fails(dice_build, kit, tech, tmp_path):
    """The Metal3 (tech.CLOCK_LAYER) wire of the enable pin removed: the
    kit's run fails, the schematic's enable pin has no layout partner; every
    pair of the cross-reference is still Match."""
    enable = CELL.pin_by_role("enable")
    gds = tmp_path / "dmg" / f"{CELL.name}.gds"
    desc = faults.delete_clock_wire(dice_build / f"{CELL.name}.gds", CELL.name, gds, enable, tech)
    assert desc.startswith(f"delete_clock_wire {enable}: ") and tech.CLOCK_LAYER in desc
    res = _lvs(kit, gds, dice_build, tmp_path / "lvs")
    assert not res.match, (desc, res.summary())
    assert res.failed_terms == ["kit_outcome", "partners"], (desc, res.summary())
    assert res.kit_outcome == MISMATCH and res.kit_outcome_text == KIT_MISMATCH_SIGNATURE
    assert f"partners: pin -|{enable} of {CELL.name}|{CELL.name.upper()}: schematic pin without a layout " \
           f"partner" in res.mismatches, res.mismatches
    s = res.summary()
    assert s["kit_outcome"] == MISMATCH and s["failed_terms"] == ["kit_outcome", "partners"]
    assert s["mismatches"][0].startswith("kit_outcome: mismatch")


@pytest.mark.parametrize("pin", CELL.pin_names, ids=[f"{p.name}-{p.role}" for p in CELL.pins])
def test_pin_removed_fails(dice_build, kit, tech, tmp_path, pin):
    """One pin's label and pin shape removed (a rail keeps its metal): the
    layout has no port of that name.  The kit's run fails and the pin term
    names the pin; the schematic has one pin more than the pairs."""
    gds = tmp_path / "dmg" / f"{CELL.name}.gds"
    desc = faults.delete_pin(dice_build / f"{CELL.name}.gds", CELL.name, gds, pin, tech)
    assert desc.startswith(f"delete_pin {pin}: ")
    assert _labels(dice_build / f"{CELL.name}.gds", pin) >= 1 and _labels(gds, pin) == 0
    res = _lvs(kit, gds, dice_build, tmp_path / "lvs")
    assert not res.match, (desc, res.summary())
    assert res.failed_terms == ["kit_outcome", "partners"], (desc, res.summary())
    assert res.kit_outcome == MISMATCH, res.kit_outcome_text
    pair = f"{CELL.name}|{CELL.name.upper()}"
    n = len(CELL.pin_names)
    assert [m for m in res.mismatches if m.startswith("partners: ")] == [
        f"partners: pin -|{pin} of {pair}: schematic pin without a layout partner",
        f"partners: pins of {pair}: {n} in the schematic, {n - 1} with a layout partner"], res.mismatches


# ------------------------------------------------------------ each term alone
def test_kit_outcome_read_from_log_text(tmp_path):
    assert kit_outcome(f"x\nINFO : {KIT_MATCH_SIGNATURE}\nLVS Total Run time 1 s\n") == \
        (MATCH, KIT_MATCH_SIGNATURE)
    assert kit_outcome(f"x\n{KIT_MISMATCH_SIGNATURE}\n") == (MISMATCH, KIT_MISMATCH_SIGNATURE)
    for text in ("", "Starting SG13G2 LVS Comparison\nLVS Total Run time 1 s\n", "Netlists match.",
                 f"{KIT_MATCH_SIGNATURE}\n{KIT_MISMATCH_SIGNATURE}\n", None):
        outcome, why = kit_outcome(text)
        assert outcome == UNDECIDED and why, text
    outcome, why = read_kit_outcome(tmp_path / "none.log")
    assert outcome == UNDECIDED and "no klayout log" in why


def test_kit_outcome_alone_fails(intact, tmp_path):
    """The intact run's log without its signature line: undecided, and the
    verdict fails on that term alone (the run's own .lvsdb passes the others)."""
    text = intact.kit_log.read_text()
    assert KIT_MATCH_SIGNATURE in text
    log = tmp_path / "cut.log"
    log.write_text("\n".join(ln for ln in text.splitlines() if KIT_MATCH_SIGNATURE not in ln))
    outcome, why = read_kit_outcome(log)
    assert outcome == UNDECIDED
    xref_ok, _, xref_bad = read_lvsdb(intact.lvsdb)
    partner_bad = read_partners(intact.lvsdb)
    assert xref_ok and xref_bad == [] and partner_bad == []
    match, terms, lines = lvs_verdict(outcome, why, xref_ok, xref_bad, partner_bad)
    assert not match and terms == {"kit_outcome": False, "xref": True, "partners": True}
    assert lines == [f"kit_outcome: undecided ({why})"]
    match, terms, lines = lvs_verdict(MISMATCH, KIT_MISMATCH_SIGNATURE, True, [], [])
    assert not match and terms == {"kit_outcome": False, "xref": True, "partners": True}
    assert lines == [f"kit_outcome: mismatch ({KIT_MISMATCH_SIGNATURE})"]


def test_xref_alone_fails():
    match, terms, lines = lvs_verdict(MATCH, KIT_MATCH_SIGNATURE, False, ["net X0|X0: Mismatch"], [])
    assert not match and terms == {"kit_outcome": True, "xref": False, "partners": True}
    assert lines == ["xref: net X0|X0: Mismatch"]
    match, terms, lines = lvs_verdict(MATCH, KIT_MATCH_SIGNATURE, False, [], [])
    assert not match and terms["xref"] is False and lines == ["xref: cross-reference not a match"]


def _pair(**kw) -> dict:
    """Canned xref_partners data of one circuit pair: five pins, two devices,
    a layout-only pin of a labelled internal net."""
    r = {"circuit": "c|C", "layout": True, "schematic": True, "schematic_pins": 5,
         "layout_devices": 2, "schematic_devices": 2,
         "pins": [("D", "D"), ("G", "G"), ("Q", "Q"), ("VDD", "VDD"), ("VSS", "VSS"), ("X0", None)],
         "devices": [("MN0", "MN0"), ("MP0", "MP0")]}
    r.update(kw)
    return r


def test_partners_alone_fails():
    assert partner_mismatches([_pair()]) == []
    four = [("D", "D"), ("Q", "Q"), ("VDD", "VDD"), ("VSS", "VSS")]
    cases = {
        "schematic pin without a pair": (_pair(pins=four),
                                         ["pins of c|C: 5 in the schematic, 4 with a layout partner"]),
        "pin pair with no layout side": (_pair(pins=four + [(None, "G")]), [
            "pin -|G of c|C: schematic pin without a layout partner",
            "pins of c|C: 5 in the schematic, 4 with a layout partner"]),
        "device counts": (_pair(layout_devices=3), ["devices of c|C: 3 in the layout, 2 in the schematic"]),
        "device with no layout side": (_pair(devices=[("MN0", "MN0"), (None, "MP0")]),
                                       ["device -|MP0 of c|C: no layout partner"]),
        "device with no schematic side": (_pair(devices=[("MN0", "MN0"), ("MP0", "MP0"), ("$3", None)],
                                                layout_devices=3),
                                          ["device $3|- of c|C: no schematic partner",
                                           "devices of c|C: 3 in the layout, 2 in the schematic"]),
        "circuit with no layout side": (_pair(circuit="-|C", layout=False),
                                        ["circuit -|C: no layout partner"]),
    }
    for name, (rec, want) in cases.items():
        bad = partner_mismatches([rec])
        assert bad == want, (name, bad)
        match, terms, lines = lvs_verdict(MATCH, KIT_MATCH_SIGNATURE, True, [], bad)
        assert not match and terms == {"kit_outcome": True, "xref": True, "partners": False}, name
        assert lines == [f"partners: {b}" for b in want], name


def test_all_terms_hold_is_a_match_and_outcomes_are_known():
    assert lvs_verdict(MATCH, KIT_MATCH_SIGNATURE, True, [], []) == \
        (True, {t: True for t in LVS_TERMS}, [])
    with pytest.raises(ItselError, match="unknown kit outcome 'pass'"):
        lvs_verdict("pass", "", True, [], [])


# ------------------------------------------------------------ its reports removed or garbled
def _damage_reports(run, case: str) -> None:
    lvsdb, log = run / f"{CELL.name}.lvsdb", run / f"{CELL.name}.log"
    if case == "lvsdb_removed":
        lvsdb.unlink()
    elif case == "lvsdb_not_lvsdb":
        lvsdb.write_text("this is not a klayout LVS database\n")
    elif case == "lvsdb_cut_in_half":
        text = lvsdb.read_text()
        lvsdb.write_text(text[: len(text) // 2])
    elif case == "log_removed":
        log.unlink()
    elif case == "log_not_klayout":
        log.write_text("this is not a klayout log\n")
    else:
        raise AssertionError(case)


@pytest.mark.parametrize("case", ["lvsdb_removed", "lvsdb_not_lvsdb", "lvsdb_cut_in_half"])
def test_kit_lvs_lvsdb_removed_or_garbled_is_an_error(intact, tmp_path, case):
    """The intact run's reports copied, its .lvsdb removed, replaced by text
    that is no LVS database, or cut in half: never a match.  Removed or cut
    in half, reading the run is an error naming the file; a text klayout
    reads as a database without a cross-reference fails the xref and
    partners terms."""
    run = tmp_path / "lvs"
    shutil.copytree(intact.run_dir, run)
    assert read_lvs_reports(intact.gds, intact.cdl, CELL.name, run).match  # the copy reads as the intact run
    _damage_reports(run, case)
    if case == "lvsdb_not_lvsdb":
        res = read_lvs_reports(intact.gds, intact.cdl, CELL.name, run)
        assert not res.match and res.failed_terms == ["xref", "partners"], res.summary()
        assert res.mismatches == ["partners: no cross-reference in lvsdb", "xref: no cross-reference in lvsdb"]
        return
    with pytest.raises(ItselError, match=rf"{CELL.name}\.lvsdb"):
        read_lvs_reports(intact.gds, intact.cdl, CELL.name, run)


@pytest.mark.parametrize("case", ["log_removed", "log_not_klayout"])
def test_kit_lvs_log_removed_or_garbled_fails(intact, tmp_path, case):
    """The klayout log the kit's outcome is read from removed, or text
    without either outcome: undecided, so no match, on that term alone."""
    run = tmp_path / "lvs"
    shutil.copytree(intact.run_dir, run)
    _damage_reports(run, case)
    res = read_lvs_reports(intact.gds, intact.cdl, CELL.name, run)
    assert not res.match and res.kit_outcome == UNDECIDED, res.summary()
    assert res.failed_terms == ["kit_outcome"], res.summary()
