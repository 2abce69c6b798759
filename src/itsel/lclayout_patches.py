"""Every fix ITSEL makes to LibreCell lclayout 0.0.18, as run-time monkey-patches.

site-packages is never edited.  Each patch is a named entry in PATCHES with the
bug it fixes; ``patched()`` applies every one of them for the duration of a
``with`` block and restores the originals afterwards (the lclayout runner
applies them inside its own worker process, so nothing leaks into ITSEL).
Each patch has a test in tests/test_lclayout_patches.py showing the unpatched
behaviour failing and the patched one working.
"""
from __future__ import annotations

import contextlib
import logging
from dataclasses import dataclass
from typing import Callable

logger = logging.getLogger(__name__)


@dataclass(frozen=True)
class Patch:
    name: str
    bug: str
    apply: Callable[[], Callable[[], None]]  # applies the patch, returns the undo function


# --------------------------------------------------------------------------
# 1. klayout >= 0.30: `Region += PolygonWithProperties` raises RuntimeError
#    ("multiple conversion constructors") in LcLayout._09_post_process's notch
#    filler.  Fix: build the per-polygon region with Region.insert().
# --------------------------------------------------------------------------
def _fill_all_notches(tech, shapes) -> None:
    import klayout.db as pya
    from lclayout import standalone as sa
    from lclayout.layout.notch_removal import fill_notches

    for layer, s in shapes.items():
        if layer not in tech.minimum_notch:
            continue
        r = pya.Region(s)
        r.merge()
        if layer in tech.connectable_layers:
            s.insert(fill_notches(r, tech.minimum_notch[layer]))
        else:
            s_filled = pya.Shapes()
            for poly in r.each():
                region = pya.Region()
                region.insert(poly)  # the fix: was `region += shape`
                s_filled.insert(fill_notches(region, tech.minimum_notch[layer]))
            s.insert(s_filled)
    sa._merge_all_layers(shapes)


def _post_process(self) -> None:
    """LcLayout._09_post_process of lclayout 0.0.18 with the notch fix."""
    import klayout.db as pya
    from lclayout import standalone as sa

    tech = self.tech
    _fill_all_notches(tech, self.shapes)
    _fill_all_notches(tech, self.shapes)
    sa.fix_min_area(tech, self.shapes, debug=self.debug_smt_solver)

    pin_locations_by_net = {}
    pin_shapes_by_net = {}
    for net_name, rt in self._routing_trees.items():
        for vp in [n for n in rt.nodes if n[0] == "virtual_pin"]:
            _, vnet, _ = vp
            for _, (layer, (x, y)) in rt.edges(vp):
                s = self.shapes[layer]
                ball = pya.Box(pya.Point(x - 1, y - 1), pya.Point(x + 1, y + 1))
                pin_shapes = pya.Region(s).interacting(pya.Region(ball))
                pin_locations_by_net[vnet] = x, y
                pin_shapes_by_net[vnet] = pin_shapes
                self._pin_shapes[vnet].append((layer, pin_shapes))
    for net_name, (x, y) in pin_locations_by_net.items():
        sa._draw_label(self.shapes, tech.pin_layer + "_label", (x, y), net_name)
    for lay in tech.power_layer:
        sa._draw_label(self.shapes, lay + "_label", (self._cell_width // 2, 0), self.GND_NET)
        sa._draw_label(self.shapes, lay + "_label", (self._cell_width // 2, self._cell_height),
                       self.SUPPLY_VOLTAGE_NET)
    for net_name, pin_shapes in pin_shapes_by_net.items():
        self.shapes[tech.pin_layer + "_pin"].insert(pin_shapes)


def _apply_region_iadd() -> Callable[[], None]:
    from lclayout.standalone import LcLayout

    orig = LcLayout._09_post_process
    LcLayout._09_post_process = _post_process

    def undo():
        LcLayout._09_post_process = orig
    return undo


# --------------------------------------------------------------------------
# 2. Rail pins written on the signal pin layer: _05_draw_cell_template puts the
#    VDD/VSS rail pin shapes on `pin_layer + '_pin'` (Metal2.pin for ITSEL)
#    although the rails are drawn on `power_layer`.  Fix: move them to the
#    power layer's pin purpose.
# --------------------------------------------------------------------------
def _apply_rail_pins() -> Callable[[], None]:
    from lclayout.standalone import LcLayout

    orig = LcLayout._05_draw_cell_template

    def draw_cell_template(self):
        orig(self)
        tech = self.tech
        src = tech.pin_layer + "_pin"
        dst = tech.power_layer[0] + "_pin"
        if src != dst:
            moved = [s.path for s in self.shapes[src].each() if s.is_path()]
            self.shapes[src].clear()
            for p in moved:
                self.shapes[dst].insert(p)

    LcLayout._05_draw_cell_template = draw_cell_template

    def undo():
        LcLayout._05_draw_cell_template = orig
    return undo


# --------------------------------------------------------------------------
# 3. Crash in the per-net clean-up after routing: PathFinder's single-net
#    optimisation re-routes each net in a graph without the other nets' nodes
#    and their spacing conflicts; when a terminal is unreachable there,
#    signal_router.shortest_path fails `assert len(closest_terminal) == 1` and
#    the whole (already routed) cell is lost.  Fix: the signal router keeps the
#    last route it found for each terminal set and returns it when a re-route
#    finds no path (the net keeps its collision-free route).
# --------------------------------------------------------------------------
def _apply_keep_route() -> Callable[[], None]:
    from lclayout.graphrouter.signal_router import DijkstraRouter

    orig = DijkstraRouter.route

    def route(self, G, terminals, node_cost_fn, edge_cost_fn):
        cache = self.__dict__.setdefault("_itsel_last_route", {})
        key = tuple(terminals)
        try:
            tree = orig(self, G, terminals, node_cost_fn, edge_cost_fn)
        except AssertionError:
            if key in cache:
                logger.info("lclayout patch keep_route_when_reroute_fails: kept the previous route")
                return cache[key]
            raise
        cache[key] = tree
        return tree

    DijkstraRouter.route = route

    def undo():
        DijkstraRouter.route = orig
    return undo


class OrderedSet(__import__("collections.abc").abc.MutableSet):
    """A set that iterates in insertion order (stands in for `set` where
    lclayout deduplicates tuples that contain None)."""

    def __init__(self, iterable=()):
        self._d = dict.fromkeys(iterable)

    def __contains__(self, x):
        return x in self._d

    def __iter__(self):
        return iter(self._d)

    def __len__(self):
        return len(self._d)

    def add(self, x):
        self._d[x] = None

    def discard(self, x):
        self._d.pop(x, None)

    def __repr__(self):
        return f"OrderedSet({list(self._d)!r})"


class _NxOrderedSubgraphs:
    """networkx as seen by lclayout's Euler placer, except that Graph.subgraph
    keeps the parent's node order (networkx iterates a small subgraph in the
    order of a built-in set of its nodes, i.e. by address for SubCell objects)."""

    def __init__(self):
        import networkx

        class Graph(networkx.Graph):
            def subgraph(self, nodes):
                keep = set(nodes)
                h = networkx.Graph()
                h.add_nodes_from(n for n in self if n in keep)
                h.add_edges_from((u, v) for u, v in self.edges if u in keep and v in keep)
                return h

        self.Graph = Graph
        self._nx = networkx

    def __getattr__(self, name):
        return getattr(self._nx, name)


# --------------------------------------------------------------------------
# 4. Run-to-run differences with a fixed PYTHONHASHSEED: Transistor.__hash__
#    hashes a tuple holding None (threshold_voltage), and hash(None) is the
#    object's address in Python 3.11, so sets of transistors (placer, router)
#    iterate in an order that changes from process to process.  Fix: hash the
#    same key with None replaced by a constant.
# --------------------------------------------------------------------------
def _apply_transistor_hash() -> Callable[[], None]:
    from lclayout.data_types import Transistor

    orig = Transistor.__hash__

    def __hash__(self):
        key = (self.name, self.channel_type, self.source_net, self.gate_net, self.drain_net,
               self.channel_width, self.threshold_voltage)
        return hash(tuple("<None>" if v is None else v for v in key))

    Transistor.__hash__ = __hash__
    # the Euler placer deduplicates tours (tuples holding None gaps) with
    # list(set(...)): give those modules an insertion-ordered set
    from lclayout.place import euler_placer, eulertours
    mods = (euler_placer, eulertours)
    had = [m.__dict__.get("set") for m in mods]
    for m in mods:
        m.set = OrderedSet
    # ... and sub-cell groups that keep their order (HierarchicalPlacer)
    orig_nx = euler_placer.nx
    euler_placer.nx = _NxOrderedSubgraphs()

    def undo():
        euler_placer.nx = orig_nx
        Transistor.__hash__ = orig
        for m, h in zip(mods, had):
            if h is None:
                del m.set
            else:
                m.set = h
    return undo


# --------------------------------------------------------------------------
# 5. HierarchicalPlacer's sub-cell search is factorial and pure Python: it
#    evaluates every (PMOS order, NMOS order) pair, e.g. 8! x 5! = 4.8 million
#    pairs (50 s) for the 20-transistor DICE latch.  Fix (same result): the
#    product() it iterates is replaced, for that one call, by the list of the
#    pairs of minimal cost, found with numpy over the same cost
#    (wiring length, then input-net ordering; all positions are halves, so the
#    sums are exact and ties are kept in the original order).
# --------------------------------------------------------------------------
def _is_subcell_row_list(x) -> bool:
    if not isinstance(x, list) or not x or not isinstance(x[0], tuple) or not x[0]:
        return False
    sc = x[0][0]
    return all(hasattr(sc, a) for a in ("nets", "width", "row", "id"))


def _best_subcell_pairs(p_perms: list, n_perms: list) -> list:
    import numpy as np
    from lccommon import net_util

    subcells = list(p_perms[0]) + list(n_perms[0])
    transistors = [t for sc in subcells if sc.id for t in sc.id[0] if t is not None]
    input_nets = net_util.get_cell_inputs(transistors)
    nets = sorted({n for sc in subcells for n in sc.nets})
    idx = {n: i for i, n in enumerate(nets)}
    inf = float("inf")

    def row_arrays(perms):
        m = len(perms)
        lo = np.full((m, len(nets)), inf)
        hi = np.full((m, len(nets)), -inf)
        in_sum = np.zeros(m)
        in_cnt = np.zeros(m)
        all_lo = np.full(m, inf)
        for k, perm in enumerate(perms):
            off = 0
            for sc in perm:
                x = off + sc.width / 2
                for net in sc.nets:
                    j = idx[net]
                    if x < lo[k, j]:
                        lo[k, j] = x
                    if x > hi[k, j]:
                        hi[k, j] = x
                    if net in input_nets:
                        in_sum[k] += x
                        in_cnt[k] += 1
                    if x < all_lo[k]:
                        all_lo[k] = x
                off += sc.width
        return lo, hi, in_sum, in_cnt, all_lo

    plo, phi, psum, pcnt, pall = row_arrays(p_perms)
    nlo, nhi, nsum, ncnt, nall = row_arrays(n_perms)
    c1 = np.empty((len(p_perms), len(n_perms)))
    c2 = np.empty((len(p_perms), len(n_perms)))
    for j in range(len(n_perms)):
        lo = np.minimum(plo, nlo[j])
        hi = np.maximum(phi, nhi[j])
        span = np.where(np.isfinite(lo), hi - lo, 0.0)
        c1[:, j] = span.sum(axis=1)
        c2[:, j] = (psum + nsum[j]) - (pcnt + ncnt[j]) * np.minimum(pall, nall[j])
    m1 = c1.min()
    m2 = c2[c1 == m1].min()
    best = np.argwhere((c1 == m1) & (c2 == m2))  # row-major = product order (p outer)
    return [(p_perms[i], n_perms[j]) for i, j in best]


def _apply_fast_subcell_search() -> Callable[[], None]:
    import itertools

    from lclayout.place import euler_placer

    orig = euler_placer.product

    def product(*args, **kw):
        if not kw and len(args) == 2 and _is_subcell_row_list(args[0]) and _is_subcell_row_list(args[1]):
            return iter(_best_subcell_pairs(args[0], args[1]))
        return itertools.product(*args, **kw)

    euler_placer.product = product

    def undo():
        euler_placer.product = orig
    return undo


PATCHES: dict[str, Patch] = {
    "region_iadd_shape": Patch(
        "region_iadd_shape",
        "klayout 0.30: `Region += shape` RuntimeError in the notch filler of _09_post_process",
        _apply_region_iadd),
    "rail_pins_on_power_layer": Patch(
        "rail_pins_on_power_layer",
        "VDD/VSS rail pins written on pin_layer (Metal2.pin) instead of the rails' layer",
        _apply_rail_pins),
    "keep_route_when_reroute_fails": Patch(
        "keep_route_when_reroute_fails",
        "AssertionError in PathFinder's single-net optimisation (shortest_path finds no terminal)",
        _apply_keep_route),
    "deterministic_transistor_hash": Patch(
        "deterministic_transistor_hash",
        "hash(None) is an address in Python 3.11: Transistor.__hash__ and the Euler placer's "
        "set() of tours make placements differ from run to run",
        _apply_transistor_hash),
    "fast_subcell_search": Patch(
        "fast_subcell_search",
        "HierarchicalPlacer evaluates every sub-cell order pair in Python (50 s for 20 transistors)",
        _apply_fast_subcell_search),
}

@contextlib.contextmanager
def patched():
    """Apply every patch of PATCHES for the duration of the block; yields their names."""
    undos = []
    try:
        for p in PATCHES.values():
            undos.append(p.apply())
        yield list(PATCHES)
    finally:
        for u in reversed(undos):
            u()
