"""Each ITSEL patch to lclayout 0.0.18: the unpatched behaviour fails, the patched one works.

Fast: small in-process cases and inverter runs (~2-4 s each, in a worker process).
The runs with a patch left off come from tests/cases/faults/lclayout.py (the
product's run_lclayout always applies every patch).
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import networkx
import pytest

from itsel.cells import CellSpec
from itsel.lclayout_patches import PATCHES, OrderedSet, _NxOrderedSubgraphs, patched
from itsel.lclayout_run import run_lclayout

from conftest import load_case

REPO = Path(__file__).resolve().parents[1]
FAULTS = load_case("faults/lclayout.py")  # only_patches: a subset of the patches (deliberate test bug)
ALL_PATCHES = tuple(PATCHES)
TECH = REPO / "tech" / "sg13g2_slice.py"
INV_CDL = REPO / "tests" / "cases" / "lclayout" / "inv_x1.cdl"
INV = CellSpec("inv_x1", "latch", ())


def _all_but(name):
    return [p for p in ALL_PATCHES if p != name]


def _run_inv(tmp_path, patches):
    """The inverter routed with only ``patches`` applied (a test-side run)."""
    return FAULTS.run_lclayout_with(INV, TECH, tmp_path, patches, placement_only=False, cdl=INV_CDL)


def _run_inv_product(tmp_path):
    """The inverter routed by the product's run_lclayout (every patch)."""
    return run_lclayout(INV, TECH, tmp_path, placement_only=False, cdl=INV_CDL)


# ---- 1. Region += shape (klayout 0.30) -----------------------------------
def test_klayout_refuses_region_iadd_shape():
    poly = db.PolygonWithProperties(db.Polygon(db.Box(0, 0, 100, 100)), {})
    r = db.Region()
    with pytest.raises(RuntimeError, match="conversion constructors"):
        r += poly
    r.insert(poly)  # what the patch uses
    assert r.area() == 10000


def test_unpatched_notch_fill_crashes_patched_completes(tmp_path):
    bad = _run_inv(tmp_path / "unpatched", _all_but("region_iadd_shape"))
    assert bad.patches == _all_but("region_iadd_shape")  # what its worker applied
    assert not bad.ok and bad.stage == "post"
    assert "conversion constructors" in bad.failure
    assert bad.placement is not None  # the placement is reported even so
    good = _run_inv_product(tmp_path / "patched")
    assert good.patches == list(ALL_PATCHES)
    assert good.ok and good.gds and good.gds.is_file(), good.failure
    assert good.routed and good.lclayout_lvs is True


# ---- 2. rail pins on the power layer --------------------------------------
def _full_width_pins(gds: Path, layer: tuple[int, int]) -> int:
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    li = ly.find_layer(*layer)
    if li is None:
        return 0
    w = top.bbox_per_layer(ly.find_layer(189, 4)).width()  # prBoundary
    return sum(1 for s in top.shapes(li).each() if s.bbox().width() >= w * 0.9)


def test_rail_pins_move_to_metal1_pin(tmp_path):
    bad = _run_inv(tmp_path / "unpatched", _all_but("rail_pins_on_power_layer"))
    assert bad.ok, bad.failure
    assert _full_width_pins(bad.gds, (10, 2)) == 2  # rails as Metal2 pins: wrong
    assert _full_width_pins(bad.gds, (8, 2)) == 0
    good = _run_inv_product(tmp_path / "patched")
    assert _full_width_pins(good.gds, (10, 2)) == 0
    assert _full_width_pins(good.gds, (8, 2)) == 2  # VDD and VSS on Metal1.pin


# ---- 3. single-net re-route finds no path -----------------------------------
def _grid():
    g = networkx.grid_2d_graph(3, 3)
    return g


def _route(router, g):
    return router.route(g, [(0, 0), (2, 2)], lambda n: 0, lambda e: 1)


def test_reroute_without_path_keeps_previous_route():
    from lclayout.graphrouter.signal_router import DijkstraRouter

    g = _grid()
    blocked = g.copy()
    blocked.remove_nodes_from([(2, 1), (1, 2)])  # (2, 2) unreachable
    r = DijkstraRouter()
    _route(r, g)
    with pytest.raises(AssertionError):
        _route(r, blocked)  # unpatched: the whole layout run dies here
    with FAULTS.only_patches(["keep_route_when_reroute_fails"]):
        r2 = DijkstraRouter()
        first = _route(r2, g)
        again = _route(r2, blocked)
        assert again is first and networkx.is_tree(again) and (2, 2) in again
    with pytest.raises(AssertionError):  # the patch is undone after the block
        _route(DijkstraRouter(), blocked)


# ---- 4. repeatable placements ----------------------------------------------
_HASH = """
import sys
from lclayout.data_types import Transistor, ChannelType
from itsel.lclayout_patches import PATCHES
t = Transistor(ChannelType.NMOS, "VSS", "A", "Y", channel_width=740, name="N0")
if sys.argv[1] == "patched":
    undo = PATCHES["deterministic_transistor_hash"].apply()  # this one patch alone
    print(hash(t))
    undo()
else:
    print(hash(t))
"""


def _hash_in_new_process(mode: str) -> str:
    import os
    env = dict(os.environ, PYTHONHASHSEED="1")
    return subprocess.run([sys.executable, "-c", _HASH, mode], env=env, capture_output=True,
                          text=True, check=True).stdout.strip()


def test_transistor_hash_is_repeatable_only_when_patched():
    # unpatched: the hash holds hash(None), an address: it changes from process to process
    unpatched = {_hash_in_new_process("unpatched") for _ in range(3)}
    assert len(unpatched) > 1, unpatched
    patched_ = {_hash_in_new_process("patched") for _ in range(3)}
    assert len(patched_) == 1


class _N:
    """A node whose hash order is the reverse of its creation order."""

    def __init__(self, i):
        self.i = i

    def __hash__(self):
        return 100 - self.i


def test_subgraph_keeps_graph_order():
    nodes = [_N(i) for i in range(10)]
    g = networkx.Graph()
    g.add_nodes_from(nodes)
    pick = nodes[2:5]
    # networkx iterates a small subgraph in the order of a set of its nodes (by hash)
    assert [n.i for n in networkx.Graph.subgraph(g, pick)] != [2, 3, 4]
    G = _NxOrderedSubgraphs().Graph
    h = G()
    h.add_nodes_from(nodes)
    assert [n.i for n in h.subgraph(pick)] == [2, 3, 4]


def test_ordered_set():
    s = OrderedSet([3, 1, 2, 1])
    assert list(s) == [3, 1, 2] and 1 in s and len(s) == 3
    assert OrderedSet([1, 2]) & OrderedSet([2, 3]) == OrderedSet([2])


def test_patches_are_listed_and_undone():
    from lclayout.standalone import LcLayout

    before = LcLayout._09_post_process
    with patched() as names:
        assert set(names) == set(PATCHES)
        assert LcLayout._09_post_process is not before
    assert LcLayout._09_post_process is before


# ---- 5. factorial sub-cell search ------------------------------------------
DICE18 = REPO / "tests" / "cases" / "lclayout" / "dice18_lat.cdl"


def _dice18_transistors(tmp_path):
    from lccommon.net_util import load_transistor_netlist

    from itsel.lclayout_run import write_lclayout_netlist

    sp = write_lclayout_netlist(DICE18, "dice18_lat", tmp_path / "d.sp")
    ts, _ = load_transistor_netlist(str(sp), "dice18_lat")
    for t in ts:
        t.channel_width = round(t.channel_width / 1e-9)
    return ts


def _place_counting(ts, monkeypatch):
    from lclayout.place import euler_placer

    calls = {"n": 0}
    orig = euler_placer._wiring_length_bbox1

    def counting(nets):
        calls["n"] += 1
        return orig(nets)

    monkeypatch.setattr(euler_placer, "_wiring_length_bbox1", counting)
    cell = next(iter(euler_placer.HierarchicalPlacer().place(ts)))
    return calls["n"], (repr(cell.lower), repr(cell.upper))


def test_subcell_search_is_not_factorial_and_finds_the_same_placement(tmp_path, monkeypatch):
    ts = _dice18_transistors(tmp_path)
    with FAULTS.only_patches(["deterministic_transistor_hash"]):
        n_slow, slow = _place_counting(ts, monkeypatch)
    with FAULTS.only_patches(["deterministic_transistor_hash", "fast_subcell_search"]):
        n_fast, fast = _place_counting(ts, monkeypatch)
    assert n_slow > 30_000  # every (PMOS order, NMOS order) pair costed in Python
    assert n_fast * 10 < n_slow, (n_fast, n_slow)  # what is left: the intra-sub-cell search
    assert fast == slow
