"""The tech file: loads for ITSEL and for lclayout; the lclayout section is derived."""
from __future__ import annotations

import ast
import runpy
from pathlib import Path

import pytest

from itsel.errors import ItselError
from itsel.tech import REQUIRED_RULES, load_tech

REPO = Path(__file__).resolve().parents[1]
TECH = REPO / "tech" / "sg13g2_slice.py"
EDIT = runpy.run_path(str(REPO / "tests" / "cases" / "tech" / "edit_tech.py"))


def test_loads_with_all_required_rules(tech):
    for r in REQUIRED_RULES:
        assert tech.rule(r) > 0
    assert tech.CELL_HEIGHT == pytest.approx(12 * tech.TRACK_PITCH)
    assert tech.RING_SEGMENT_GAP == pytest.approx(tech.RING_ACTIV_WIDTH + 2 * tech.RING_NPLUS_SPACE)
    assert all(ok for ok, _ in tech.SLICE_ASSERTS.values())


def test_lclayout_reads_the_same_values():
    from lclayout import tech_util
    from lclayout.layout.layers import l_metal1, l_metal2, l_poly, l_via1

    t = load_tech(TECH)
    m = tech_util.load_tech_file(str(TECH))
    nm = lambda r: round(t.rule(r) * 1000)  # noqa: E731
    assert m.min_spacing[(l_metal1, l_metal1)] == nm("M1.b")
    assert m.min_spacing[(l_metal2, l_metal2)] == nm("M2.b")
    assert m.min_spacing[(l_via1, l_via1)] == nm("V1.b")
    assert m.minimum_width[l_poly] == nm("Gat.a")
    assert m.unit_cell_height == round(t.CELL_HEIGHT * 1000)
    assert m.power_rail_width == round(t.RAIL_WIDTH * 1000)
    assert m.min_area[l_metal1] == round(t.rule("M1.d") * 1e6)
    assert m.unit_cell_width == round(t.GATE_PITCH * 1000)
    # a changed rule reaches lclayout without touching the lclayout section
    assert m.output_map[l_metal1] == t.layers["Metal1"]


def test_lclayout_section_retypes_no_rule_number():
    """Below the lclayout marker only derived values: no float literal other
    than the data-base unit and the (identity) width sizing."""
    src = TECH.read_text()
    start = src.index("# LibreCell lclayout section")
    tree = ast.parse(src[src.rfind("\n", 0, start) + 1:])
    floats = [n.value for n in ast.walk(tree) if isinstance(n, ast.Constant) and isinstance(n.value, float)]
    assert sorted(floats) == [1e-9, 1.0, 1e6, 1e6], floats


def test_changed_rule_flows_into_lclayout(tmp_path):
    from lclayout import tech_util
    from lclayout.layout.layers import l_metal1

    p = tmp_path / "t.py"
    p.write_text(EDIT["set_rule"](TECH.read_text(), "M1.b", 0.2))
    assert tech_util.load_tech_file(str(p)).min_spacing[(l_metal1, l_metal1)] == 200


def test_missing_rule_is_named(tmp_path):
    p = tmp_path / "t.py"
    p.write_text(EDIT["drop_rule"](TECH.read_text(), "M1.b"))
    with pytest.raises(ItselError, match=r"M1\.b"):
        load_tech(p)


def test_missing_constant_is_named(tmp_path):
    p = tmp_path / "t.py"
    p.write_text(EDIT["drop_const"](TECH.read_text(), "RAIL_WIDTH"))
    with pytest.raises(ItselError, match="RAIL_WIDTH"):
        load_tech(p)


def test_not_python_is_a_clear_error():
    with pytest.raises(ItselError, match="not a Python tech file"):
        load_tech(REPO / "tests" / "cases" / "tech" / "not_python.txt")


def test_missing_file():
    with pytest.raises(ItselError, match="not found"):
        load_tech(REPO / "tech" / "no_such_tech.py")


def test_layers_are_the_kits(kit, tech):
    from itsel.techcheck import layer_rows

    rows = layer_rows(tech, kit)
    assert rows and all(r.ok for r in rows), [r.as_list() for r in rows if not r.ok]


@pytest.mark.parametrize("layer,bad", [("Metal2.pin", (10, 0)), ("prBoundary", (189, 0)), ("pSD", (7, 0))])
def test_a_wrong_layer_number_fails(kit, tech, layer, bad):
    import dataclasses

    from itsel.techcheck import layer_rows

    wrong = dataclasses.replace(tech, layers={**tech.layers, layer: bad})
    rows = {r.name: r for r in layer_rows(wrong, kit)}
    assert not rows[f"layer {layer}"].ok
    assert all(r.ok for n, r in rows.items() if n != f"layer {layer}")
