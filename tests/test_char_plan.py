"""A cell's table indices from its data (cell.json "characterization";
itsel.char.plan.CharPlan.for_cell): parts of the kit's index keeping both of
its ends, refused otherwise; a cell without them gets the kit's own."""
from __future__ import annotations

import json

import pytest

from itsel.cells import get_cell, load_spec
from itsel.char.plan import BUILD_CONS_SLEWS, KIT_LOADS, KIT_SLEWS, CharPlan
from itsel.errors import ItselError


def _spec(tmp_path, char):
    d = json.loads(get_cell("dice_dffr_x1").data_file.read_text())
    if char is None:
        d.pop("characterization", None)
    else:
        d["characterization"] = char
    out = tmp_path / "cells" / "dice_dffr_x1"
    out.mkdir(parents=True)
    (out / "cell.json").write_text(json.dumps(d, indent=1))
    return load_spec(out / "cell.json")


def test_the_flop_plan_is_its_data():
    p = CharPlan.for_cell(get_cell("dice_dffr_x1"))
    assert p.slews == (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
    assert p.loads == (0.001, 0.0234, 0.0648, 0.18, 0.3)
    assert p.cons_slews == BUILD_CONS_SLEWS  # the kit's four
    assert p.steps == "events" and p.search == "root"  # the build's fast method


def test_a_cell_without_indices_gets_the_kits():
    p = CharPlan.for_cell(get_cell("dice_lat_x1"))
    assert (p.slews, p.loads, p.cons_slews) == (KIT_SLEWS, KIT_LOADS, BUILD_CONS_SLEWS)


def test_dense_reference_keeps_the_cells_indices():
    cell = get_cell("dice_dffr_x1")
    p = CharPlan.for_cell(cell, steps="dense", search="bisect")
    assert p.slews == CharPlan.for_cell(cell).slews and p.steps == "dense"


@pytest.mark.parametrize("key,value,why", [
    ("slews", [0.0186, 0.1, 2.5074], "not in it"),          # a slew the kit's index lacks
    ("slews", [0.0966, 0.3294, 2.5074], "both of its ends"),  # the smallest end dropped
    ("loads", [0.001, 0.0234, 0.18], "both of its ends"),     # the largest end dropped
    ("constraint_slews", [0.0186], "both of its ends"),       # one point
    ("constraint_slews", [0.0186, 1.0, 2.5074], "not in it"),
])
def test_indices_outside_the_kits_are_refused(tmp_path, key, value, why):
    spec = _spec(tmp_path, {key: value})
    with pytest.raises(ItselError, match=why):
        CharPlan.for_cell(spec)


@pytest.mark.parametrize("char,why", [
    ({"slew": [0.0186, 2.5074]}, "unknown key"),
    ({"slews": "0.0186 2.5074"}, "list of numbers"),
    ({"loads": [0.001, True]}, "list of numbers"),
    ({"loads": []}, "list of numbers"),
])
def test_garbled_indices_are_refused(tmp_path, char, why):
    with pytest.raises(ItselError, match=why):
        _spec(tmp_path, char)
