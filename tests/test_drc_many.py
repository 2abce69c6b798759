"""Several layouts in one kit DRC run (itsel.signoff.run_drc_many): each
layout gets exactly the items of its own run.

The joint run places the layouts JOINT_GAP_UM apart, beyond the reach of
every rule of the kit's two decks, and hands each item of the report to the
layout whose box holds it.  Proven here on three layouts, each also run on
its own (run_drc): the build's end-cap | dice_lat_x1 | end-cap as it is
(clean); a flat copy of it with one Metal1 gap 5 nm under M1.b
(faults/layout.py spacing_cut) and an NMOS drawn 25 um beside it, out of
LU.b's 20 um reach of the context's substrate ties (LU.b sets the reach of
the layers a cell draws; the other layouts are 200 um away); an abutment
array of a copy of the cell with one Metal2 gap 5 nm under M2.b (its items
sit in the cell's variants, placed through the report's references).  The
counts and the items' boxes of each must equal those of its own run.

Without a kit run: an item outside every box, in two boxes, or in another
layout's cell is an error; a layout that is missing or does not read is an
error; a layout drawing a layer of a whole-layout rule, or whose edge PWell
lies on two nets, gets a run of its own; the placement keeps the gap and
moves by whole micrometres.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from conftest import load_case
from itsel.errors import ItselError
from itsel.layout import make_context
from itsel.signoff import (JOINT_GAP_UM, JOINT_MARGIN_UM, JOINT_TOP, DrcMarker, attribute_markers,
                           joint_obstacle, joint_plan, read_layout, run_drc, run_drc_many,
                           substrate_nets, write_joint)

faults = load_case("faults/layout.py")  # the planted layout faults (tests/cases/faults/)
CELL = "dice_lat_x1"


def _add_lone_nmos(gds: Path, top: str, away_um: float) -> None:
    """Draw an NMOS (N+ Activ crossed by GatPoly, no substrate tie of its
    own) ``away_um`` to the right of the layout's box, in place."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    x, y = c.bbox().right + int(round(away_um / ly.dbu)), c.bbox().bottom
    c.shapes(ly.layer(1, 0)).insert(db.Box(x, y, x + 1200, y + 740))  # Activ
    c.shapes(ly.layer(5, 0)).insert(db.Box(x + 530, y - 180, x + 660, y + 920))  # GatPoly
    ly.write(str(gds))


@pytest.fixture(scope="module")
def layouts(dice_build, tech, tmp_path_factory) -> dict:
    """name -> (GDS, top): the intact context and two copies with faults."""
    d = tmp_path_factory.mktemp("drc_many")
    single = sorted((dice_build / "context" / "single").glob("*.gds"))
    assert len(single) == 1, single
    top = single[0].stem
    m1b = d / "m1b" / single[0].name
    m1b.parent.mkdir()
    faults.spacing_cut(single[0], top, m1b, rule="M1.b", tech=tech)
    _add_lone_nmos(m1b, top, 25.0)
    cell = d / "m2b_cell" / f"{CELL}.gds"
    cell.parent.mkdir()
    faults.spacing_cut(dice_build / f"{CELL}.gds", CELL, cell, rule="M2.b", tech=tech)
    cap = sorted((dice_build / "context").glob("*/tapcap*.gds"))
    assert len(cap) == 1, cap
    array = make_context("array", cell, CELL, cap[0], tech, d / "m2b_array")
    return {"intact": (single[0], top), "m1b_lub": (m1b, top), "m2b_array": (array.gds, array.top)}


def _items(res) -> list:
    """The items of a result: (rule, boxes rounded to 1 nm), sorted."""
    return sorted((m.rule, tuple(sorted((round(b.left, 3), round(b.bottom, 3), round(b.right, 3),
                                         round(b.top, 3)) for b in m.boxes))) for m in res.markers)


def test_joint_run_equals_separate_runs(layouts, kit, tmp_path):
    with ThreadPoolExecutor(max_workers=2) as ex:  # the joint run and each layout's own: two at a time
        fj = ex.submit(run_drc_many, kit, layouts, tmp_path / "joint")
        futs = {n: ex.submit(run_drc, kit, g, t, tmp_path / "alone" / n) for n, (g, t) in layouts.items()}
        joint, alone = fj.result(), {n: f.result() for n, f in futs.items()}
    assert {r.joint for r in joint.values()} == {(tmp_path / "joint" / "joint.gds").resolve()}
    assert not any(r.alone for r in joint.values())
    # the cases: one clean, two with violations of rules of their own
    assert alone["intact"].clean, alone["intact"].counts
    m1b, m2b = alone["m1b_lub"].counts, alone["m2b_array"].counts
    assert m1b.get("M1.b", 0) >= 1 and m1b.get("LU.b", 0) == 1 and "M2.b" not in m1b, m1b
    assert m2b.get("M2.b", 0) >= 1 and "M1.b" not in m2b and "LU.b" not in m2b, m2b
    for n in layouts:
        assert joint[n].counts == alone[n].counts, (n, joint[n].counts, alone[n].counts)
        assert joint[n].clean == alone[n].clean and joint[n].exit_code == alone[n].exit_code, n
        assert _items(joint[n]) == _items(alone[n]), n
    # the array's items sit in the cell (its two orientations), placed through the report's references
    assert {m.cell for m in joint["m2b_array"].markers if m.rule == "M2.b"} == {CELL}


# ---------------------------------------------------------------------------
# without a kit run
# ---------------------------------------------------------------------------
PLACED = {"a": (db.DBox(0, 0, 10, 5), "J0_", db.DVector(1, 0)),
          "b": (db.DBox(10 + JOINT_GAP_UM, 0, 20 + JOINT_GAP_UM, 5), "J1_", db.DVector(10 + JOINT_GAP_UM, 0))}


def _marker(x, y, cell="J0_a", rule="M1.b") -> DrcMarker:
    return DrcMarker(rule=rule, cell=cell, boxes=[db.DBox(x, y, x + 0.2, y + 0.2)])


def test_items_go_to_the_layout_whose_box_holds_them():
    by = attribute_markers([_marker(1, 1), _marker(12 + JOINT_GAP_UM, 1, cell="J1_b"),
                            _marker(-JOINT_MARGIN_UM + 1, 1, cell=JOINT_TOP)], PLACED)
    assert [m.cell for m in by["a"]] == ["a", JOINT_TOP] and [m.cell for m in by["b"]] == ["b"]
    assert by["b"][0].boxes[0].left == pytest.approx(2)  # back in the layout's own coordinates


@pytest.mark.parametrize("marker,msg", [
    (_marker(10 + JOINT_GAP_UM / 2, 1, cell=JOINT_TOP), "in no layout box"),
    (DrcMarker("M1.b", JOINT_TOP, [db.DBox(5, 1, 15 + JOINT_GAP_UM, 2)]), "in no layout box"),
    (DrcMarker("M1.b", "J0_a", [db.DBox(1, 1, 2, 2), db.DBox(12 + JOINT_GAP_UM, 1, 13 + JOINT_GAP_UM, 2)]),
     "lie in different layouts"),
    (_marker(1, 1, cell="J1_b"), "not one of its cells"),
    (DrcMarker("M1.b", "J0_a", []), "no geometry or no placement"),
], ids=["in_the_gap", "across_two_layouts", "placed_in_two_layouts", "in_another_layouts_cell",
        "no_geometry"])
def test_an_item_no_single_layout_owns_fails(marker, msg):
    with pytest.raises(ItselError, match=msg):
        attribute_markers([_marker(1, 1), marker], PLACED)


def test_an_item_in_two_boxes_fails():
    overlapping = {"a": PLACED["a"], "b": (db.DBox(5, 0, 15, 5), "J1_", db.DVector(5, 0))}
    with pytest.raises(ItselError, match="in the boxes of a, b"):
        attribute_markers([_marker(7, 1, cell=JOINT_TOP)], overlapping)


def test_a_layout_that_does_not_read_fails(layouts, kit, tmp_path):
    """Checked before any kit run: a missing file, a file that is no layout,
    a layout without the named cell."""
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    ok = {"intact": layouts["intact"]}
    for bad, msg in (((tmp_path / "none.gds", "x"), "no layout file"), ((text, "x"), "does not read"),
                     ((layouts["intact"][0], "no_such_cell"), "has no cell no_such_cell")):
        with pytest.raises(ItselError, match=msg):
            run_drc_many(kit, {**ok, "bad": bad}, tmp_path / "run")
    assert not (tmp_path / "run" / "joint").exists()


def test_gap_exceeds_the_reach_of_the_rules(kit):
    """LBE.d (LBE to EdgeSeal), the longest reach of the two decks, and
    LU.a / LU.b (20 um), the longest the layers of a cell meet."""
    rules = kit.drc_rules()
    assert JOINT_GAP_UM > max(rules["LBE_d"], rules["LBE_c"], rules["LU_a"], rules["LU_b"])
    assert 0 < JOINT_MARGIN_UM < JOINT_GAP_UM / 2  # grown boxes never meet


def test_placement(layouts, tmp_path):
    read = {n: read_layout(*layouts[n]) for n in ("intact", "m2b_array")}
    placed = write_joint(read, tmp_path / "joint.gds")
    (a, pa, sa), (b, pb, sb) = placed["intact"], placed["m2b_array"]
    assert b.left - a.right >= JOINT_GAP_UM and (pa, pb) == ("J0_", "J1_")
    assert all(v == round(v) for v in (sa.x, sa.y, sb.x, sb.y))  # whole micrometres: every grid kept
    ly, top = read_layout(tmp_path / "joint.gds", JOINT_TOP)
    names = {ly.cell(i).name for i in top.called_cells()}
    assert names and all(n.startswith(("J0_", "J1_")) for n in names)
    assert read["intact"][1].name == layouts["intact"][1]  # the caller's layout keeps its names


def test_layouts_that_need_a_run_of_their_own(layouts, tech, dice_build, tmp_path):
    ly, c = read_layout(*layouts["intact"])
    assert joint_obstacle(ly, c) == "" and substrate_nets(ly, c) == 1
    seal = tmp_path / "seal.gds"
    ly.cell(c.name).shapes(ly.layer(39, 0)).insert(db.Box(0, 0, 1000, 1000))  # EdgeSeal
    ly.write(str(seal))
    assert "Seal.l" in joint_obstacle(*read_layout(seal, c.name))
    # end-caps alone in two mirrored rows: no transistor joins the two rows' PWell
    cap = sorted((dice_build / "context").glob("*/tapcap*.gds"))[0]
    rows = make_context("array", cap, cap.stem, cap, tech, tmp_path / "caps", cols=1, rows=2)
    caps = read_layout(rows.gds, rows.top)
    assert substrate_nets(*caps) == 2 and "2 nets" in joint_obstacle(*caps)
    plan = joint_plan({"caps": caps, "intact": read_layout(*layouts["intact"])})
    assert "2 nets" in plan["caps"] and plan["intact"] == "the only layout that can share a run"
    plan = joint_plan({"intact": read_layout(*layouts["intact"]),
                       "m1b_lub": read_layout(*layouts["m1b_lub"])})
    assert plan == {"intact": "", "m1b_lub": ""}
