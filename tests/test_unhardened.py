"""The unhardened reference (cell.json ``hardened``: false): its data and its
upset gate (itsel.build.unhardened_upset_verdict), on figures made here (no
simulation): every storage node, both values, must flip below the top
charge; a node that does not, or whose figure is not resolved, fails and is
named; the weakest node is found wherever it stands in the list."""
from __future__ import annotations

import json
import types

import pytest

from itsel.build import unhardened_upset_verdict
from itsel.cells import get_cell, load_spec
from itsel.errors import ItselError
from itsel.sim.qcrit import Qcrit

TOP = 200.0


def _q(key, hi, lo=None):
    return Qcrit(key, lo if lo is not None else (0.0 if hi is None else hi - 0.5), hi, TOP, 8)


def _figs(latches: dict[str, list[Qcrit]]):
    return types.SimpleNamespace(latches={n: types.SimpleNamespace(hold={q.key: q for q in qs})
                                          for n, qs in latches.items()})


def test_the_reference_flop_says_it_is_not_hardened():
    assert get_cell("ms_dffr_x1").hardened is False
    assert get_cell("dice_dffr_x1").hardened and get_cell("dice_lat_x1").hardened  # omitted: hardened


@pytest.mark.parametrize("value", ["no", 0, None])
def test_hardened_must_be_true_or_false(tmp_path, value):
    d = json.loads(get_cell("ms_dffr_x1").data_file.read_text())
    d["hardened"] = value
    p = tmp_path / "ms_dffr_x1" / "cell.json"
    p.parent.mkdir()
    p.write_text(json.dumps(d))
    with pytest.raises(ItselError, match="hardened must be true or false"):
        load_spec(p)


def test_every_node_flipping_passes_naming_the_weakest_in_either_order():
    qs = [_q("X0/1", 30.0), _q("X1/0", 12.0), _q("X0/0", 25.0), _q("X1/1", 40.0)]
    for order in (qs, qs[::-1]):
        ok, brief = unhardened_upset_verdict(_figs({"master": order, "slave": [_q("Y0/1", 19.5), _q("Y1/0", 22.0)]}))
        assert ok and "weakest master X1/0 at 12 fC" in brief, brief
    ok, brief = unhardened_upset_verdict(_figs({"master": [_q("X0/1", 30.0)], "slave": [_q("Y0/1", 11.0)]}))
    assert ok and "weakest slave Y0/1 at 11 fC" in brief, brief


@pytest.mark.parametrize("where", ["first", "last"])
def test_one_node_that_does_not_flip_fails_named(where):
    qs = [_q("X0/1", 30.0), _q("X1/0", 12.0), _q("X0/0", 25.0)]
    bad = _q("X1/1", None)
    qs = [bad] + qs if where == "first" else qs + [bad]
    ok, brief = unhardened_upset_verdict(_figs({"master": qs, "slave": [_q("Y0/1", 19.5)]}))
    assert not ok and "master X1/1: no flip up to 200 fC" in brief, brief


def test_an_unresolved_node_fails():
    ok, brief = unhardened_upset_verdict(_figs({"master": [_q("X0/1", 30.0, lo=10.0)], "slave": [_q("Y0/1", 9.0)]}))
    assert not ok and "master X0/1: unresolved" in brief, brief


def test_no_figures_fail():
    assert not unhardened_upset_verdict(_figs({"master": []}))[0]
    assert not unhardened_upset_verdict(_figs({}))[0]


def test_the_reference_build_is_judged_as_unhardened(ms_build):
    """build/ms_dffr_x1: its upset gates (typ, slow) are the unhardened
    verdict, and its hold figures show why the hardened one does not apply
    (its weakest node flips under 50 fC, the hardened cells' gate charge)."""
    from itsel import corners
    from itsel.build import UPSET

    s = json.loads((ms_build / "summary.json").read_text())
    for c in corners.upset_names():
        g = next(g for g in s["gates"] if g["gate"] == f"upset_{c}")
        assert g["ok"] and g["brief"].startswith("unhardened: every storage node"), g
        up = s["figures"]["upset"][c]
        weakest = min(up[n]["hold"]["min_fc"] for n in up["latches"])
        assert weakest < UPSET["charge_fc"], (c, weakest)
