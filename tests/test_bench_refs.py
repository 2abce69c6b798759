"""Bench figures kept as committed references (tests/cases/benches/figures.py,
tests/reference.py).  No simulation.

* BenchFigures.to_dict / from_dict: figures made from the kit's own Liberty
  of its latch and of its flop (tests/cases/benches/synthetic.py), with what
  the benches also record (NaN, tuples in lists, integer keys, booleans),
  read back through JSON text written with sorted keys equal the figures in
  every field (type, value, key order), and the cross-check against the
  Liberty and against damaged copies of it gives the same rows (entry,
  values, verdict, in order) with either.
* Every committed bench reference (tests/cases/refs/bench_*.json) reads back
  to the same data, names no path of this machine, and is reported stale
  when the netlist it is bound to changes (one device's width) or when its
  corner is another one.
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import pytest

import reference
from conftest import load_case
from itsel import corners
from itsel.cells import get_kit_cell
from itsel.libcheck import _load_bench_module, compare_bench
from itsel.views import liberty as L

syn = load_case("benches/synthetic.py")
figs = load_case("benches/figures.py")
TYP = corners.TYP
REFS = sorted(reference.REFS.glob("bench_*.json"))


def _enriched(bf):
    """``bf`` with the kinds of data a bench run also records."""
    first = next(iter(bf.values))
    bf.values["unmeasured"] = math.nan
    bf.extra.update({"cap_edges": [(3, "D", 1, 1.25, 0.5), (4, "D", 0, math.nan, -0.0)],
                     "leakage_vdd_only": {"leakage@1": 12.5, "leakage@2": math.inf},
                     "writes": {1: 0.25, 0: -math.inf}, "cost": {"arc": {"runs": 2, "points": 10, "cpu_s": 0.5}},
                     "flags": [True, False, None], f"{first}~slot7": (0.1, (0.0966, 0.0234))})
    return bf


@pytest.fixture(scope="module", params=["sg13g2_dlhq_1", "sg13g2_dfrbp_1"])
def kit_case(kit, request):
    name = request.param
    cell = get_kit_cell(name, kit)
    lib = syn.only_cell(L.read_liberty(kit.stdcell_lib(TYP)), name)
    bf = (syn.figures_flop if cell.kind == "flop" else syn.figures)(lib, cell, TYP)
    return lib, cell, _enriched(bf)


def _rows(r):
    return [(x.entry, repr(x.lib), repr(x.bench), x.tol, x.ok, x.kind) for x in r.rows]


def test_round_trip_keeps_every_field(kit_case):
    _, _, bf = kit_case
    back = figs.read_back(bf.to_dict())
    assert figs.differences(bf, back) == []
    assert back.to_dict() == bf.to_dict()
    assert isinstance(next(iter(back.slews.values())), tuple) and list(back.extra["writes"]) == [1, 0]
    assert math.isnan(back.values["unmeasured"]) and math.copysign(1, back.extra["cap_edges"][1][4]) == -1


def test_round_trip_gives_the_same_crosscheck(kit_case):
    lib, cell, bf = kit_case
    back = figs.read_back(bf.to_dict())
    q = cell.pin_by_role("q")

    def halved(c):
        for t in c.pin(q).timings:
            syn.scale_table(t.tables["cell_rise" if "cell_rise" in t.tables else "cell_fall"], 0.5)

    for lb in (lib, syn.damaged(lib, halved)):
        live, read = compare_bench(lb, bf, cell), compare_bench(lb, back, cell)
        assert _rows(live) == _rows(read) and len(live.rows) > 20
    assert not compare_bench(syn.damaged(lib, halved), back, cell).ok


def test_differences_sees_each_kind_of_change(kit_case):
    _, _, bf = kit_case
    key = next(iter(bf.slews))
    for change in (lambda b: b.values.update(unmeasured=0.0), lambda b: b.slews.update({key: list(b.slews[key])}),
                   lambda b: b.extra.update(writes={0: -math.inf, 1: 0.25}),
                   lambda b: b.extra.update(flags=[1, False, None]), lambda b: setattr(b, "vdd", b.vdd + 1e-12)):
        other = figs.read_back(bf.to_dict())
        change(other)
        assert figs.differences(bf, other), change


def test_to_json_refuses_what_it_cannot_keep():
    common = _load_bench_module().common
    with pytest.raises(TypeError):
        common.to_json({"x": {1, 2}})
    with pytest.raises(ValueError):
        common.from_json({"x": 1})
    with pytest.raises(ValueError):
        figs.read_back({"bench_figures": 0, "fields": {}})


def _kit_ref_case(kit, path: Path):
    """(netlist, cell, corner) a committed bench reference of a kit cell was
    made of: the kit's own netlist."""
    cell_name, corner = path.stem.removeprefix("bench_").rsplit("-", 1)
    return kit.stdcell / "spice" / "sg13g2_stdcell.spice", get_kit_cell(cell_name, kit), corner


def test_there_are_bench_references():
    names = {p.stem for p in REFS}
    assert {"bench_sg13g2_dlhq_1-" + TYP, "bench_sg13g2_dfrbp_1-" + TYP} <= names, names


@pytest.mark.parametrize("path", REFS, ids=[p.stem for p in REFS])
def test_reference_reads_back_and_names_no_path(path, kit):
    import tempfile

    text = path.read_text()
    data = json.loads(text)["data"]
    assert figs.read_back(data).to_dict() == data
    for p in (str(reference.REPO), str(reference.REPO.parent), tempfile.gettempdir(), str(kit.root)):
        assert p not in text, p


KIT_REFS = [p for p in REFS if p.stem.startswith("bench_sg13g2_")]


@pytest.mark.parametrize("path", KIT_REFS, ids=[p.stem for p in KIT_REFS])
def test_reference_is_stale_when_its_netlist_or_corner_changes(kit, path, tmp_path):
    net, cell, corner = _kit_ref_case(kit, path)
    cmd = "the command"
    assert reference.check(path, reference.input_hashes(figs.inputs(kit, net, cell, corner)), cmd)
    # one device of the cell 10 nm wider
    text = net.read_text()
    start = text.index(f".subckt {cell.name} ")
    m = re.compile(r" w=([0-9.]+)(u|n)\b").search(text, start)
    wider = f" w={float(m.group(1)) + (0.01 if m.group(2) == 'u' else 10):g}{m.group(2)}"
    changed = tmp_path / "changed.spice"
    changed.write_text(text[:m.start()] + wider + text[m.end():])
    assert reference.netlist(changed) != reference.netlist(net)
    with pytest.raises(pytest.fail.Exception, match="stale: changed since it was made: netlist;"):
        reference.check(path, reference.input_hashes(figs.inputs(kit, changed, cell, corner)), cmd)
    other = next(c for c in corners.names() if c != corner)
    with pytest.raises(pytest.fail.Exception, match="stale: changed since it was made: corner, models;"):
        reference.check(path, reference.input_hashes(figs.inputs(kit, net, cell, other)), cmd)
