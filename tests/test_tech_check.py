"""`itsel tech check`: every stated value proven on the kit DRC (probe pairs).

Three kit-DRC checks, made together by check_techs: the probe layouts of all
three side by side in one kit DRC run (itsel.signoff.run_drc_many, each
layout given the items of its own run).  The real file passes; a copy with
M1.b loosened by 5 nm fails on M1.b (its at-value probe is flagged); a copy
with Gat.b 5 nm stricter fails on Gat.b (its past probe, now at the kit
value, is clean).  The damaged copies are written at test time
by tests/cases/tech/edit_tech.py.
"""
from __future__ import annotations

import runpy
from pathlib import Path

import pytest

from itsel.errors import ItselError
from itsel.tech import load_tech
from itsel.techcheck import _json_key, check_tech, check_techs, format_table

REPO = Path(__file__).resolve().parents[1]
TECH = REPO / "tech" / "sg13g2_slice.py"
EDIT = runpy.run_path(str(REPO / "tests" / "cases" / "tech" / "edit_tech.py"))


def _row(res, name):
    return next(r for r in res.rows if r.name == name)


@pytest.fixture(scope="module")
def checks(kit, tmp_path_factory) -> dict:
    """The check of the real file, of a copy with M1.b loosened by 5 nm and of
    one with Gat.b 5 nm stricter, in one kit DRC run."""
    d = tmp_path_factory.mktemp("tech_checks")
    loose, strict = d / "loose.py", d / "strict.py"
    loose.write_text(EDIT["set_rule"](TECH.read_text(), "M1.b", 0.175))
    strict.write_text(EDIT["set_rule"](TECH.read_text(), "Gat.b", 0.185))
    res = check_techs([TECH, loose, strict], kit, d / "run")
    assert all(r.drc_runs == 1 for r in res)  # six probe layouts, one kit DRC run
    return dict(zip(("real", "loose", "strict"), res))


def test_real_tech_file_passes(checks):
    res = checks["real"]
    table = format_table(res)
    assert res.ok, table
    assert not res.at_counts, res.at_counts  # every at-value probe clean
    names = {r.name for r in res.rows}
    for must in ("M1.b", "Cnt.c", "NW.c", "pSD.c1", "RING_ACTIV_WIDTH", "TAP_ACTIV_WIDTH", "RING_NPLUS_SPACE"):
        assert must in names
    for r in res.rows:
        if r.kit_rule == "arithmetic":
            continue
        if r.name.startswith("layer "):  # layer numbers against the kit's layer properties
            assert r.past_result == f"kit {r.at_result}", r
            continue
        assert r.at_result == "clean" and r.kit_rule in r.past_result, r
    assert sum(r.name.startswith("layer ") for r in res.rows) == len(load_tech(TECH).layers)
    assert "OK" in table.splitlines()[-1]


def test_loosened_value_fails_and_is_named(checks):
    res = checks["loose"]
    assert not res.ok
    assert [r.name for r in res.failed] == ["M1.b"]
    row = _row(res, "M1.b")
    assert "M1.b" in row.at_result and "looser" in row.note
    table = format_table(res)
    line = next(ln for ln in table.splitlines() if ln.startswith("M1.b "))
    assert "FAIL" in line and "FAILED" in table.splitlines()[-1]


def test_stricter_value_fails(checks):
    res = checks["strict"]
    assert [r.name for r in res.failed] == ["Gat.b"]
    row = _row(res, "Gat.b")
    assert row.at_result == "clean" and row.past_result == "not flagged"


def test_missing_value_is_named(kit, tmp_path):
    bad = tmp_path / "missing.py"
    bad.write_text(EDIT["drop_rule"](TECH.read_text(), "Cnt.f"))
    with pytest.raises(ItselError, match=r"Cnt\.f"):
        check_tech(bad, kit, tmp_path / "run")


def test_not_python_is_a_clear_error(kit, tmp_path):
    with pytest.raises(ItselError, match="not a Python tech file"):
        check_tech(REPO / "tests" / "cases" / "tech" / "not_python.txt", kit, tmp_path)


def test_kit_json_keys():
    assert _json_key("M1.b") == "M1_b"
    assert _json_key("M2.b") == "Mn_b"
    assert _json_key("V2.a") == "Vn_a"
    assert _json_key("pSD.c1") == "pSD_c1"
