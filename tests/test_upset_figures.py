"""Upset figures of a DICE and of the kit's cells, each compared with an
separate simulation (benches/upset_bench.py + benches/upset_hit.sp).

dice_lat_x1 is simulated on a C-only extraction of the main build's GDS
(run_pex(..., resistance=False)); the kit latch's figures are the main job's
(build/kit: the kit cell extracted C-only from the kit's GDS); the kit
flip-flop is simulated on the kit's schematic SPICE netlist
(allow_schematic) with 3 bisection steps, for the shape of a flip-flop's
figures.  One test per figure run: every assertion on that run sits in it.
"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import pytest

from conftest import REPO, load_case
from itsel.cells import get_cell, get_kit_cell
from itsel.pex import run_pex
from itsel.sim.upset import check_upsets, upset_figures

sys.path.insert(0, str(REPO / "benches"))
from upset_bench import Bench  # noqa: E402  (the separate upset bench)

CELL = "dice_lat_x1"
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
STEP = 200.0 / 2 ** 8  # the figures' bisection step (top 200 fC, 8 steps)
WORKERS = 2
open_gate = load_case("faults/netlist.py").open_gate  # a planted netlist fault


def kit_spice(kit) -> Path:
    return kit.stdcell / "spice" / "sg13g2_stdcell.spice"


@pytest.fixture(scope="module")
def c_only(dice_build, kit, tmp_path_factory) -> Path:
    """A C-only Magic extraction of the built GDS (copied first)."""
    root = tmp_path_factory.mktemp("conly")
    gds = root / f"{CELL}.gds"
    shutil.copy(dice_build / f"{CELL}.gds", gds)
    return run_pex(kit, gds, CELL, root / "pex", resistance=False).netlist


def _contract(d: dict, nodes: list[str]):
    for k in ("tau_r_ps", "tau_f_ps", "gate_charge_fc", "gate_ok", "hold", "pair", "window"):
        assert k in d, k
    assert (d["tau_r_ps"], d["tau_f_ps"], d["gate_charge_fc"]) == (5.0, 50.0, 50.0)
    h, p, w = d["hold"], d["pair"], d["window"]
    assert set(h["qcrit_fc"]) == {f"{n}/{s}" for n in nodes for s in (0, 1)}
    assert {"min_fc", "top_fc", "steps"} <= set(h) and h["top_fc"] == 200.0
    assert {"qcrit_fc", "same_min_fc", "opposite_min_fc", "top_fc"} <= set(p)
    n = len(nodes)
    assert len(p["qcrit_fc"]) == n * (n - 1)  # every two-node combination, both values
    assert (w["from_ps"], w["to_ps"], w["step_ps"], w["charge_fc"]) == (-500, 100, 10, 50.0)
    assert {"flip_span_ps", "flips", "qcrit_min_fc", "qcrit_min_at"} <= set(w)
    if w["flips"]:
        ts = [t for _, _, t in w["flips"]]
        assert w["flip_span_ps"] == [min(ts), max(ts)]
    else:
        assert w["flip_span_ps"] is None


def test_dice_slow_figures_against_the_separate_bench(kit, dice_build, tmp_path):
    """The build's figures at slow (summary.json, made by upset_figures on the
    build's C-only netlist): a DICE survives 200 fC on any single node in
    hold, but not a same-value pair; with each storage node written from its
    own net, no storage node and no write net struck while G falls flips it
    up to 200 fC either.  Each figure re-measured by the separate bench: the
    weakest same-value pair within one bisection step, and 200 fC on a node
    and on a write net, both values, at two strike times where the earlier
    design (X0 and X2 written from one net) flipped, none flipping."""
    import json

    cell = get_cell(CELL)
    netlist = dice_build / "pex" / f"{CELL}.pex.spice"
    d = json.loads((dice_build / "summary.json").read_text())["figures"]["upset"][SLOW]
    _contract(d, cell.storage_nodes)
    assert d["gate_ok"] and not d["schematic"] and Path(d["netlist"]).resolve() == netlist.resolve()
    assert all(v is None for v in d["hold"]["qcrit_fc"].values()) and d["hold"]["min_fc"] is None
    p, w = d["pair"], d["window"]
    assert sorted(p["same_value"]) == ["X0+X2/0", "X0+X2/1", "X1+X3/0", "X1+X3/1"]
    assert p["same_min_fc"] < 50.0 and p["opposite_min_fc"] < 50.0
    assert w["flips"] == [] and w["flip_span_ps"] is None and w["qcrit_min_fc"] is None and w["edge"] == "G fall"
    writes = [n for s in cell.storage for n in s.write_net_names]
    assert writes and w["points"] == 2 * (len(cell.storage_nodes) + len(writes)) * len(range(-500, 101, 10))

    b = Bench(kit, netlist, cell, SLOW, tmp_path / "bench")
    # (a) the weakest same-value pair
    key = min((k for k in p["same_value"] if p["qcrit_fc"][k] is not None), key=lambda k: p["qcrit_fc"][k])
    nodes, stored = key.split("/")[0].split("+"), int(key.split("/")[1])
    blo, bhi = b.bisect(stored, nodes, 0.0, 50.0, 8)
    assert abs(bhi - p["qcrit_fc"][key]) <= STEP, (key, p["qcrit_fc"][key], blo, bhi)
    # (b) the window: 200 fC on X2 and on its write net DB2 at -130 and -60 ps, both values
    for net in ("X2", "DB2"):
        for t in (-130, -60):
            for s in (0, 1):
                h = b.edge(s, net, t, w["top_fc"])
                assert not h.flipped and h.injected_fc[net] == pytest.approx(w["top_fc"], rel=1e-3), (net, t, s, h)
    # (c) hold: no node flips up to the top; the bench agrees on one node at the top
    h = b.hold(1, {"X0": 200.0})
    assert not h.flipped and h.injected_fc["X0"] == pytest.approx(200.0, rel=1e-3)


def test_kit_dlhq_typ_figures(kit, dice_build, tmp_path):
    """The kit latch's figures the main job computed (build/kit, the same bench
    on sg13g2_dlhq_1 extracted C-only from the kit's GDS, for the datasheet
    and the report): its one pair is an opposite-value pair, a 50 fC hit flips
    it in hold (gate fails) and during the closing edge; the weakest hold
    figure re-measured by the separate bench on the same netlist."""
    import json

    cell = get_kit_cell("sg13g2_dlhq_1", kit)
    rec = json.loads((dice_build.parent / "kit" / cell.name / f"upset_{TYP}.json").read_text())
    d, netlist = rec["upset"], Path(rec["netlist"])
    _contract(d, ["qint", "qint_b"])
    assert not d["schematic"] and not d["gate_ok"] and d["window"]["edge"] == "GATE fall"
    key = min((k for k, v in d["hold"]["qcrit_fc"].items() if isinstance(v, float)),
              key=lambda k: d["hold"]["qcrit_fc"][k])
    q = d["hold"]["qcrit_fc"][key]
    assert d["hold"]["min_fc"] == q and q < 50.0
    assert set(d["pair"]["qcrit_fc"]) == {"qint+qint_b/0", "qint+qint_b/1"}
    assert d["pair"]["same_min_fc"] is None and d["pair"]["opposite_min_fc"] < q
    assert d["window"]["flip_span_ps"][1] == 100  # in hold after the edge: 50 fC flips it
    assert d["window"]["qcrit_min_fc"] <= q
    node, stored = key.split("/")
    b = Bench(kit, netlist, cell, TYP, tmp_path / "bench")
    blo, bhi = b.bisect(int(stored), [node], 0.0, 25.0, 7)
    assert abs(bhi - q) <= STEP, (key, q, blo, bhi)


def test_kit_dfrbp_figures_per_latch(kit, tmp_path):
    """A flip-flop: every figure sits under its latch's name; the master
    closes at the rising clock edge, the capturing one, and only its window
    is swept (the slave's is None).  With 3 steps the bisections cannot
    resolve: brackets, never numbers."""
    cell = get_kit_cell("sg13g2_dfrbp_1", kit)
    f = upset_figures(kit, kit_spice(kit), cell, TYP, tmp_path / "fig", workers=WORKERS, allow_schematic=True,
                      steps=3, window_ps=(-100, 100, 100))
    d = f.as_dict()
    assert d["latches"] == ["master", "slave"] and d["gate_ok"] is False
    assert d["master"]["window"]["edge"] == "CLK rise" and d["slave"]["window"] is None
    assert set(d["master"]["hold"]["qcrit_fc"]) == {"net4/0", "net4/1", "net6/0", "net6/1"}
    assert set(d["slave"]["pair"]["qcrit_fc"]) == {"net5+net2/0", "net5+net2/1"}
    for name in ("master", "slave"):
        for v in d[name]["hold"]["qcrit_fc"].values():
            assert v is None or (isinstance(v, list) and v[1] - v[0] == 25.0)


def test_interlock_cut_fails_the_gate_on_the_c_only_netlist(kit, c_only, tmp_path):
    cell = get_cell(CELL)
    cut = open_gate(c_only, tmp_path / "cut.pex.spice", "sg13_lv_nmos", drain="X3", gate="X0",
                    cut_net="X3G_CUT")
    intact = check_upsets(kit, c_only, cell, TYP, tmp_path / "intact", workers=WORKERS)
    bad = check_upsets(kit, cut, cell, TYP, tmp_path / "cut", workers=WORKERS)
    assert intact.ok and not bad.ok and bad.flipped
