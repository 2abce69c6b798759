"""Datasheet: our figures from our Liberty beside the kit cell of the cell's
kind (targets.json), at every corner; hold, pair and closing-edge Qcrit apart."""
from __future__ import annotations

import copy

import pytest

from conftest import load_case

from itsel import corners
from itsel.cells import get_cell, get_kit_cell
from itsel.errors import ItselError
from itsel.kitfigures import kit_lib_cell
from itsel.qcritfigures import MISSING
from itsel.views.datasheet import datasheet_model, write_datasheet

kll = load_case("views/kit_latch_lib.py")
fb = load_case("report/fake_build.py")

CORNERS = corners.names()
TYP = corners.TYP
SLOW = next(c for c in corners.upset_names() if c != TYP)
CELL = get_cell("dice_lat_x1")
KIT = "sg13g2_dlhq_1"
ANCHOR = (0.0966, 0.0234)


@pytest.fixture(scope="module")
def libs(kit):
    return {c: kll.kit_latch_library(kit, c) for c in CORNERS}


def _figs(libs, **extra):
    return {"libs": libs, "figures": {"area_um2": 55.6416, "width_um": 11.04, "height_um": 5.04,
                                      "upset": fb.load("dice_upset.json"), **extra}}


def _tables(md: str) -> list[list[list[str]]]:
    out, cur = [], []
    for line in md.splitlines() + [""]:
        if line.startswith("|"):
            if not line.startswith("|---"):
                cur.append([c.strip() for c in line.strip().strip("|").split(" | ")])
        elif cur:
            out.append(cur)
            cur = []
    return out


def _row(md: str, label: str) -> list[str]:
    for t in _tables(md):
        for r in t:
            if r[0].startswith(label):
                return r
    raise AssertionError(f"no row {label!r}")


def _cell(md: str, label: str, cell: str, corner: str) -> str:
    """The entry of row ``label`` in the column ``<cell> <corner>`` of its table."""
    for t in _tables(md):
        for r in t:
            if r[0].startswith(label):
                return r[t[0].index(f"{cell} {corners.short(corner)}")]
    raise AssertionError(f"no row {label!r}")


def test_kit_column_is_the_kit_liberty(tmp_path, kit, libs):
    res = write_datasheet(CELL, _figs(libs), kit, tmp_path / "datasheet.md",
                          kit_upset=fb.load("kit_latch_upset.json"))
    md = res.path.read_text()
    k = res.sheet.figures["kit"]
    for c in CORNERS:
        kc = kit_lib_cell(kit, c, KIT)
        arc = kc.pin("Q").timing("GATE", "rising_edge")
        assert k[c]["clk_q_rise_ns"] == pytest.approx(arc.tables["cell_rise"].lookup(*ANCHOR), abs=5e-5)
        gq = [float(x) for x in _cell(md, "G->Q delay", KIT, c).split(" / ")]
        assert gq == pytest.approx([arc.tables[t].lookup(*ANCHOR) for t in ("cell_rise", "cell_fall")], abs=6e-4)
        assert float(_cell(md, "pin capacitance, enable", KIT, c)) == pytest.approx(
            kc.pin("GATE").capacitance * 1000, abs=6e-3)
        assert float(_cell(md, "leakage", KIT, c)) == pytest.approx(kc.cell_leakage_power, abs=0.06)
    assert _cell(md, "G->Q delay", KIT, TYP) == "0.251 / 0.252"
    assert _row(md, "Area")[1:] == ["55.64", "30.84", "um²"]
    assert _row(md, "Size (W × H)")[1:] == ["11.04 × 5.04", "8.16 × 3.78", "um"]
    assert [s.title for s in res.sheet.sections] == [
        "Function", "Pins", "Area", "Timing and power (from the Liberty files)", "Single-event upset",
        "Before and after"]  # dice_lat_x1 has a before.json
    assert "the kit's GATE is our G" in md


def test_qcrit_rows_hold_pair_window_apart(kit, libs):
    md = datasheet_model(CELL, _figs(libs), kit, kit_upset=fb.load("kit_latch_upset.json")).render()
    def both(label):
        return [_cell(md, label, n, TYP) for n in ("dice_lat_x1", KIT)]

    assert both("Qcrit, one storage node struck in hold") == ["no flip up to 200 fC", "8.57 (qint/1)"]
    assert both("Qcrit, two same-value") == ["20.40 (X0+X2/1)", "none struck"]
    assert both("Qcrit, two opposite-value") == ["18.20 (X0+X3/1)", "5.20 (qint+qint_b/1)"]
    assert both("Qcrit, one storage node struck while the latch closes") == \
        ["38.20 (X0/1 at -40 ps)", "4.40 (qint/1 at -20 ps)"]
    assert both("pulse shape") == ["5 / 50", "5 / 50"]
    # upset columns only at the upset corners
    upset_table = next(t for t in _tables(md) if t[1][0].startswith("pulse shape"))
    assert upset_table[0][1:] == [f"{n} {corners.short(c)}" for c in corners.upset_names()
                                        for n in ("dice_lat_x1", KIT)]


def test_kit_upset_not_given_is_said(kit, libs):
    md = datasheet_model(CELL, _figs(libs), kit).render()
    assert _cell(md, "Qcrit, one storage node struck in hold", KIT, TYP) == "not run"
    assert f"itsel report --against {KIT}" in md


def test_our_columns_follow_our_liberty(kit, libs):
    changed = copy.deepcopy(libs)
    arc = changed[TYP].cell("dice_lat_x1").pin("Q").timing("G", "rising_edge")
    arc.tables["cell_rise"] = arc.tables["cell_rise"].map(lambda v: v + 0.1)
    changed[SLOW].cell("dice_lat_x1").pin("D").capacitance = 0.0031
    md = datasheet_model(CELL, _figs(changed), kit).render()
    assert _cell(md, "G->Q delay", "dice_lat_x1", TYP) == "0.351 / 0.252"
    assert _cell(md, "G->Q delay", KIT, TYP) == "0.251 / 0.252"
    assert _cell(md, "pin capacitance, data", "dice_lat_x1", SLOW) == "3.10"
    assert _row(md, "D")[1:5] == ["input", "signal", "data", "2.28"]  # pins table


def test_liberty_paths_are_read(tmp_path, kit):
    paths = kll.kit_latch_libs(kit, tmp_path, CORNERS)
    sheet = datasheet_model(CELL, {"libs": paths}, kit)
    assert sheet.figures["ours"][TYP]["clk_q_rise_ns"] == pytest.approx(0.250949, abs=5e-5)


def test_missing_liberty_is_an_error(kit, libs):
    with pytest.raises(ItselError, match=f"needs our Liberty for {CORNERS[2]}"):
        datasheet_model(CELL, {"libs": {c: libs[c] for c in CORNERS[:2]}}, kit)


def test_kit_cell_is_chosen_by_kind(kit, libs):
    """targets.json compare_with decides; another mapping gives another kit column."""
    t = {"compare_with": {"latch": "sg13g2_dfrbp_1"}, "targets": []}
    md = datasheet_model(CELL, _figs(libs), kit, targets=t).render()
    assert "sg13g2_dfrbp_1 typ" in md and "sg13g2_dlhq_1" not in md
    assert get_kit_cell("sg13g2_dfrbp_1").kind == "flop"
    with pytest.raises(ItselError, match="no kit cell to compare a latch"):
        datasheet_model(CELL, _figs(libs), kit, targets={"compare_with": {}, "targets": []})


def test_tapcap_sheet(tmp_path, kit):
    res = write_datasheet(get_cell("tapcap_x1"), {"figures": {"area_um2": 4.84}}, kit, tmp_path / "t.md")
    md = res.path.read_text()
    assert _row(md, "Area")[1] == "4.84"
    assert "Single-event upset" not in md and "Timing" not in md


# ---------------------------------------------------------------------------
# before and after (cells/<cell>/before.json)
# ---------------------------------------------------------------------------
def _before_table(md: str) -> list[list[str]]:
    sec = md.split("## Before and after", 1)[1]
    return _tables(sec)[0]


def test_before_and_after_sets_the_earlier_figures_beside_these(kit, libs):
    """dice_lat_x1's sheet holds its earlier design's figures
    (cells/dice_lat_x1/before.json) column by column beside this sheet's own
    rows: every before entry as the file gives it, every this-build entry as
    the sheet's own tables above give it."""
    import json

    before = json.loads((CELL.dir / "before.json").read_text())["figures"]
    md = datasheet_model(CELL, _figs(libs), kit).render()
    t = _before_table(md)
    head = t[0]
    assert head == ["Figure"] + [f"{w} {corners.short(c)}" for c in CORNERS for w in ("before", "this build")]
    rows = {r[0]: r for r in t[1:]}
    assert set(before) <= set(rows)
    for label, per in before.items():
        for c in CORNERS:
            assert rows[label][head.index(f"before {corners.short(c)}")] == (per.get(c) or MISSING), (label, c)
    gq = "G->Q delay, Q rise / fall (ns)"
    assert rows[gq][head.index("this build typ")] == _cell(md.split("## Before and after")[0], "G->Q delay",
                                                          CELL.name, TYP)


@pytest.mark.parametrize("text", ["{not json", '{"build": "x"}', '{"build": "x", "figures": {"a": 1}}'])
def test_a_garbled_before_file_is_an_error(kit, libs, tmp_path, text):
    import shutil

    shutil.copytree(CELL.dir, tmp_path / "cells" / CELL.name)
    cell = get_cell(CELL.name, cells_dir=tmp_path / "cells")
    (cell.dir / "before.json").write_text(text)
    with pytest.raises(ItselError, match="before.json: not a before-figures file"):
        datasheet_model(cell, _figs(libs), kit)
