"""Datasheet: our figures from our Liberty, beside the kit's sg13g2_dlhq_1."""
from __future__ import annotations

import copy

import pytest

from conftest import load_case

from itsel.cells import get_cell
from itsel.errors import ItselError
from itsel.views.datasheet import KIT_QCRIT_FC, datasheet_model, write_datasheet

kll = load_case("views/kit_latch_lib.py")

TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
CELL = get_cell("dice_lat_x1")
UPSET_GATES = [{"gate": f"upset_{c}", "ok": True, "brief": "", "charge_fc": 50.0,
                "tau_r_ps": 5.0, "tau_f_ps": 50.0} for c in (TYP, SLOW)]


@pytest.fixture(scope="module")
def libs(kit):
    return {c: kll.kit_latch_library(kit, c) for c in (TYP, SLOW)}


def _row(md: str, label: str) -> list[str]:
    for line in md.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if cells and cells[0] == label:
            return cells
    raise AssertionError(f"no row {label!r}")


def test_kit_column_is_the_kit_liberty(tmp_path, kit, libs):
    figs = {"libs": libs, "figures": {"area_um2": 33.87, "width_um": 6.72, "height_um": 5.04},
            "gates": UPSET_GATES}
    res = write_datasheet(CELL, figs, kit, tmp_path / "datasheet.md")
    md = res.path.read_text()
    k = res.sheet.figures["kit"]
    # anchors of tool-facts.md: dlhq_1 30.84 um2, GATE->Q 0.251 / 0.252 ns at typ
    assert k[TYP]["area"] == pytest.approx(30.8448)
    assert (round(k[TYP]["gq_rise"], 3), round(k[TYP]["gq_fall"], 3)) == (0.251, 0.252)
    assert k[SLOW]["gq_rise"] > k[TYP]["gq_rise"] * 1.3
    assert _row(md, "Area")[1:] == ["33.87", "30.84", "um²"]
    assert _row(md, "Size (W × H)")[1:] == ["6.72 × 5.04", "8.16 × 3.78", "um"]
    gq = _row(md, "G→Q delay, Q rising")
    assert gq[1] == "slew 0.0966 ns, load 0.0234 pF" and gq[4] == "0.251" and gq[6] == "ns"
    assert _row(md, "Setup D↑ to G↓")[4] == f"{k[TYP]['setup_rise']:.3f}"
    assert 0.1 < k[TYP]["setup_rise"] < 0.13
    q = _row(md, "Qcrit, weakest storage node")
    assert q[3:5] == [f"{KIT_QCRIT_FC[TYP]:.2f}", f"{KIT_QCRIT_FC[SLOW]:.2f}"] == ["8.55", "6.76"]
    assert q[1].startswith("> 50.0")  # not bisected: a lower bound from the passing gate
    assert _row(md, "Pulse shape tau_r / tau_f")[1] == "5 / 50"
    for what in ("D pin capacitance", "Leakage (state average)", "Internal energy G→Q, Q rising",
                 "Hold D↑ after G↓", "Minimum G high pulse"):
        r = _row(md, what)
        assert all(v != "—" for v in r[2:6]), r
    assert [s.title for s in res.sheet.sections] == [
        "Function", "Pins", "Area", "Timing and power (from the Liberty files)", "Single-event upset"]


def test_our_columns_follow_our_liberty(tmp_path, kit, libs):
    changed = copy.deepcopy(libs)
    arc = changed[TYP].cell("dice_lat_x1").pin("Q").timing("G", "rising_edge")
    arc.tables["cell_rise"] = arc.tables["cell_rise"].map(lambda v: v + 0.1)
    changed[SLOW].cell("dice_lat_x1").pin("D").capacitance = 0.0031
    sheet = datasheet_model(CELL, {"libs": changed, "figures": {"qcrit_fc": {TYP: 61.2, SLOW: 48.0}}},
                            kit)
    md = sheet.render()
    gq = _row(md, "G→Q delay, Q rising")
    assert gq[2] == "0.351" and gq[4] == "0.251"  # ours moved, the kit's did not
    assert _row(md, "D pin capacitance")[3] == "3.10"
    assert _row(md, "Qcrit, weakest storage node")[1:3] == ["61.20", "48.00"]
    assert _row(md, "D")[1:4] == ["input", "signal", "2.28"]  # pins table


def test_liberty_paths_are_read(tmp_path, kit):
    paths = kll.kit_latch_libs(kit, tmp_path)
    sheet = datasheet_model(CELL, {"libs": paths}, kit)
    assert sheet.figures["ours"][TYP]["gq_rise"] == pytest.approx(0.250949)


def test_missing_liberty_is_an_error(kit, libs):
    with pytest.raises(ItselError, match="needs our Liberty for slow_1p08V_125C"):
        datasheet_model(CELL, {"libs": {TYP: libs[TYP]}}, kit)


def test_tapcap_sheet(tmp_path, kit):
    res = write_datasheet(get_cell("tapcap_x1"), {"figures": {"area_um2": 4.84}}, kit,
                          tmp_path / "t.md")
    md = res.path.read_text()
    assert "no logic function" in md and _row(md, "Area")[1] == "4.84"
    assert "Single-event upset" not in md
