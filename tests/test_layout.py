"""Layout generator: geometry, pins, poly style, determinism, ring closure,
kit DRC in context, kit LVS, and the damage cases each gate must catch.

One build per xdist worker (session fixture); kit LVS runs are separate
tests so xdist spreads them over the workers; the kit DRC tests read two kit
runs of several layouts each (module fixtures drc_built and drc_widths).
"""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as db
import pytest

from itsel.cells import get_cell
from itsel.errors import ItselError
from itsel.layout import build_layout, check_rings, make_context
from itsel.layout.context import context_cdl
from itsel.layout.generator import CellPlan, draw_plan
from itsel.layout.lvsnames import pin_name_mismatches
from itsel.layout.primitives import Rules
from itsel.signoff import run_drc_many, run_lvs

from conftest import load_case

faults = load_case("faults/layout.py")  # the planted layout faults (tests/cases/faults/)
CASES = Path(__file__).resolve().parent / "cases" / "layout"
EXPECTED = json.loads((CASES / "expected.json").read_text())
EPS = 1e-6


def _on_grid(v: float, pitch: float, offset: float = 0.0) -> bool:
    k = (v - offset) / pitch
    return abs(k - round(k)) < 1e-6


@pytest.fixture(scope="session")
def built(tmp_path_factory, tech, kit):
    out = tmp_path_factory.mktemp("layout")
    kr = kit.drc_rules()
    dice = build_layout(get_cell("dice_lat_x1"), tech, out, kit_rules=kr)
    tap = build_layout(get_cell("tapcap_x1"), tech, out, kit_rules=kr)
    ctx = out / "ctx"
    single = make_context("single", dice.gds, "dice_lat_x1", tap.gds, tech, ctx)
    array = make_context("array", dice.gds, "dice_lat_x1", tap.gds, tech, ctx, cols=2, rows=2)
    row = make_context("row", dice.gds, "dice_lat_x1", tap.gds, tech, ctx)
    flat = make_context("single", dice.gds, "dice_lat_x1", tap.gds, tech, ctx, flat=True)
    cdl = ctx / f"{flat.top}.cdl"
    cdl.write_text(context_cdl(get_cell("dice_lat_x1").cdl, get_cell("tapcap_x1").cdl, "dice_lat_x1",
                               flat.top, ["D", "G", "Q", "VDD", "VSS"]))
    return {"out": out, "dice": dice, "tap": tap, "single": single, "array": array, "row": row,
            "flat": flat, "flat_cdl": cdl, "kit_rules": kr}


def _flat_regions(gds: Path, top: str, tech) -> tuple[db.Layout, db.Cell, dict]:
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    c.flatten(-1, True)
    regs = {}
    for name, (ln, dt) in tech.layers.items():
        li = ly.find_layer(ln, dt)
        regs[name] = db.Region(c.shapes(li)).merged() if li is not None else db.Region()
    return ly, c, regs


def _texts(gds: Path, top: str, tech) -> dict[str, list]:
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    out: dict[str, list] = {}
    for name, (ln, dt) in tech.layers.items():
        if not name.endswith(".text"):
            continue
        li = ly.find_layer(ln, dt)
        if li is None:
            continue
        for s in c.shapes(li).each(db.Shapes.STexts):
            t = s.text
            out.setdefault(t.string, []).append((name, t.x * ly.dbu, t.y * ly.dbu))
    return out


# ------------------------------------------------------------ geometry / pins
@pytest.mark.parametrize("key", ["dice", "tap"])
def test_cell_frame(built, tech, key):
    r = built[key]
    assert r.generator == "klayout.db"
    assert _on_grid(r.width, tech.COLUMN_PITCH) and r.width > 0
    assert abs(r.height - tech.CELL_HEIGHT) < EPS
    _, _, regs = _flat_regions(r.gds, r.top, tech)
    bb = regs["prBoundary"].bbox()
    assert (bb.left, bb.bottom) == (0, 0)
    assert abs(bb.width() * 0.001 - r.width) < EPS and abs(bb.height() * 0.001 - tech.CELL_HEIGHT) < EPS
    assert r.nets_json.is_file()


def test_width_off_grid_rejected(tech, built):
    rules = Rules(tech, built["kit_rules"])
    sup = ("VDD", "VSS")
    draw_plan(CellPlan(name="t", width=tech.COLUMN_PITCH, ptap_fill=True), tech, rules, *sup)  # on grid
    with pytest.raises(ItselError, match="multiple"):
        draw_plan(CellPlan(name="t", width=tech.COLUMN_PITCH + 0.005, ptap_fill=True), tech, rules, *sup)


@pytest.mark.parametrize("key,cell", [("dice", "dice_lat_x1"), ("tap", "tapcap_x1")])
def test_pins(built, tech, key, cell):
    r = built[key]
    exp = EXPECTED[cell]["pins"]
    assert sorted(r.pins) == sorted(exp)
    _, _, regs = _flat_regions(r.gds, r.top, tech)
    texts = _texts(r.gds, r.top, tech)
    H, W = tech.CELL_HEIGHT, r.width
    for name, e in exp.items():
        layer, (x1, y1, x2, y2) = r.pins[name]
        assert layer == e["layer"], name
        box = db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))
        # the pin shape is on the pin purpose and covered by drawn metal
        assert not (regs[layer + ".pin"] & db.Region(box)).is_empty(), name
        assert (db.Region(box) - regs[layer]).is_empty(), name
        # a text label with the pin's name on the layer's text purpose, inside the pin
        assert any(ln == layer + ".text" and x1 <= x <= x2 and y1 <= y <= y2
                   for ln, x, y in texts.get(name, [])), name
        if e.get("edge") == "left":
            assert abs(x1) < EPS
        if e.get("edge") == "right":
            assert abs(x2 - W) < EPS
        if e.get("track"):
            assert _on_grid((y1 + y2) / 2, tech.TRACK_PITCH, tech.TRACK_PITCH / 2), name
        if e.get("column"):
            assert _on_grid((x1 + x2) / 2, tech.COLUMN_PITCH, tech.COLUMN_PITCH / 2), name
            assert y2 - y1 > 0.8 * H and x2 - x1 < y2 - y1  # vertical track
        if e.get("rail") == "bottom":
            assert abs((y1 + y2) / 2) < EPS and abs(x1) < EPS and abs(x2 - W) < EPS
        if e.get("rail") == "top":
            assert abs((y1 + y2) / 2 - H) < EPS and abs(x1) < EPS and abs(x2 - W) < EPS


def test_internal_labels(built, tech):
    r = built["dice"]
    texts = _texts(r.gds, r.top, tech)
    _, _, regs = _flat_regions(r.gds, r.top, tech)
    for net in EXPECTED["dice_lat_x1"]["internal_labels"]:
        hits = [(x, y) for ln, x, y in texts.get(net, []) if ln == "Metal1.text"]
        assert hits, net
        x, y = hits[0]
        p = db.Box(round(x * 1000) - 1, round(y * 1000) - 1, round(x * 1000) + 1, round(y * 1000) + 1)
        assert not (regs["Metal1"] & db.Region(p)).is_empty(), f"label {net} not on Metal1"
    nets = json.loads(r.nets_json.read_text())
    assert set(EXPECTED["dice_lat_x1"]["internal_labels"]) <= set(nets["labels"])
    assert "interlocks" not in nets  # nothing in the product exists only for the planted faults


def test_poly_straight_gates_horizontal_routes(built, tech):
    """GatPoly = vertical gate stripes (crossing Activ) + contact pads; any other
    piece outside the gates must be horizontal."""
    r = built["dice"]
    _, _, regs = _flat_regions(r.gds, r.top, tech)
    poly, act, cont = regs["GatPoly"], regs["Activ"], regs["Cont"]
    pads = (cont & poly).sized(round(tech.rule("Cnt.d") * 1000))
    gate_l = round(tech.GATE_LENGTH * 1000)
    gates = poly & act
    assert gates.count() == EXPECTED["dice_lat_x1"]["transistors"]
    for gpoly in gates.each():
        assert gpoly.is_box() and gpoly.bbox().width() == gate_l and gpoly.bbox().height() > gate_l
    rest = (poly - pads).merged()
    for p in rest.each():
        b = p.bbox()
        assert p.is_box(), f"poly piece {b} is not a rectangle"
        crosses = not (db.Region(p) & act).is_empty()
        if crosses:
            assert b.width() == gate_l, f"gate piece {b} is not a straight vertical stripe"
        else:
            assert b.width() >= b.height(), f"poly route {b} outside a gate is not horizontal"


def test_no_poly_over_ring_and_implants(built, tech):
    for key in ("single", "array", "row"):
        r = built[key]
        _, _, regs = _flat_regions(r.gds, r.top, tech)
        act, psd, nw, poly = regs["Activ"], regs["pSD"], regs["NWell"], regs["GatPoly"]
        ptap = (act & psd) - nw
        assert (poly & ptap).is_empty(), f"{key}: GatPoly over ring/tap Activ"
        # implants: every PMOS Activ inside pSD, no NMOS Activ touches pSD
        pmos = act.interacting(poly) & nw
        nmos = (act - nw).interacting(poly)
        assert not pmos.is_empty() and (pmos - psd).is_empty(), f"{key}: PMOS Activ without pSD"
        assert (nmos & psd).is_empty(), f"{key}: pSD over NMOS Activ"
        ntap = (act & nw).not_interacting(poly)
        assert not ntap.is_empty() and (ntap & psd).is_empty(), f"{key}: ntap under pSD"


def test_deterministic(built, tech, tmp_path):
    kr = built["kit_rules"]
    for cell in ("dice_lat_x1", "tapcap_x1"):
        a = build_layout(get_cell(cell), tech, tmp_path / "a", kit_rules=kr)
        b = build_layout(get_cell(cell), tech, tmp_path / "b", kit_rules=kr)
        assert a.gds.read_bytes() == b.gds.read_bytes()
        assert a.nets_json.read_bytes() == b.nets_json.read_bytes()
        ref = built["dice" if cell == "dice_lat_x1" else "tap"]
        assert a.gds.read_bytes() == ref.gds.read_bytes()


# ------------------------------------------------------------ ring closure
@pytest.mark.parametrize("key,cells", [("single", 1), ("array", 4), ("row", 4)])
def test_rings_closed(built, tech, key, cells):
    r = built[key]
    res = check_rings(r.gds, r.top, tech)
    assert res.ok, res.problems
    assert res.islands == cells * EXPECTED["dice_lat_x1"]["nmos_islands"]


def test_rings_tapcap_alone(built, tech):
    res = check_rings(built["tap"].gds, "tapcap_x1", tech)
    assert res.ok and res.islands == 0


@pytest.mark.parametrize("key", ["single", "array"])
def test_ring_gap_caught(built, tech, tmp_path, key):
    r = built[key]
    out = tmp_path / "gap.gds"
    desc = faults.ring_gap(r.gds, r.top, out, tech)
    assert "0.005 um gap" in desc
    res = check_rings(out, r.top, tech)
    assert not res.ok and any("holds 2" in p for p in res.problems), res


def test_ring_notch_just_inside_passes(built, tech, tmp_path):
    r = built["single"]
    out = tmp_path / "notch.gds"
    faults.ring_gap(r.gds, r.top, out, tech, leave=tech.GRID)
    res = check_rings(out, r.top, tech)
    assert res.ok, res.problems


# ------------------------------------------------------------ kit DRC
# The layouts below go into one kit DRC run (itsel.signoff.run_drc_many: each
# gets the items of its own run; tests/test_drc_many.py proves it): the cell,
# its contexts and the spacing copies in one, the width copies in another.
CUTS = {"cut_below": None, "cut_at_rule": 0.0}  # spacing_cut's ``below``: one grid step under M1.b, at it


@pytest.fixture(scope="module")
def drc_built(built, kit, tech, tmp_path_factory) -> dict:
    """Kit DRC of tap, single, array, row and the two M1.b spacing copies of
    single (faults/layout.py spacing_cut), in one kit run."""
    d = tmp_path_factory.mktemp("drc_built")
    runs = {k: (built[k].gds, built[k].top) for k in ("tap", "single", "array", "row")}
    r = built["single"]
    for name, below in CUTS.items():
        out = d / name / "cut.gds"
        out.parent.mkdir()
        faults.spacing_cut(r.gds, r.top, out, rule="M1.b", tech=tech, below=below)
        runs[name] = (out, r.top)
    res = run_drc_many(kit, runs, d / "drc")
    assert len({x.joint for x in res.values()}) == 1 and not any(x.alone for x in res.values())
    return res


@pytest.mark.parametrize("key", ["tap", "single", "array", "row"])
def test_drc_clean(drc_built, key):
    res = drc_built[key]
    assert res.clean, res.counts


@pytest.mark.parametrize("below,flagged", [(None, True), (0.0, False)])
def test_drc_spacing_cut(drc_built, below, flagged):
    res = drc_built[next(k for k, v in CUTS.items() if v == below)]
    if flagged:
        assert res.counts.get("M1.b", 0) >= 1 and not res.clean, res.counts
    else:
        assert res.clean, res.counts


# ------------------------------------------------------------ kit LVS
def test_lvs_dice_match(built, kit, tmp_path):
    r = built["dice"]
    res = run_lvs(kit, r.gds, get_cell("dice_lat_x1").cdl, r.top, tmp_path / "lvs")
    assert res.match, res.mismatches
    assert pin_name_mismatches(res.lvsdb) == []


def test_lvs_tapcap_in_context_match(built, kit, tmp_path):
    """The kit LVS drops a device-less cell (empty layout netlist, also for the
    kit's own sg13g2_fill_2), so tapcap_x1 is compared where it is used:
    tapcap | dice_lat_x1 | tapcap (flat) against the context CDL."""
    r = built["flat"]
    res = run_lvs(kit, r.gds, built["flat_cdl"], r.top, tmp_path / "lvs")
    assert res.match, res.mismatches
    assert pin_name_mismatches(res.lvsdb) == []


@pytest.mark.parametrize("fault", ["remove_node_contact", "cut_interlock", "swap_labels"])
def test_lvs_catches(built, kit, tech, tmp_path, fault):
    r = built["dice"]
    out = tmp_path / "dmg" / "dice_lat_x1.gds"
    nets = r.nets_json
    if fault == "remove_node_contact":
        node = get_cell("dice_lat_x1").storage_nodes[0]  # the callers name the node from the cell data
        desc = faults.remove_node_contact(r.gds, r.top, out, node, tech=tech, nets_json=nets)
    elif fault == "cut_interlock":
        desc = faults.cut_interlock(r.gds, r.top, out, tech=tech)  # finds the wire in the cell's plan
    else:
        cell = get_cell("dice_lat_x1")  # ... and the pins from their roles
        desc = faults.swap_labels(r.gds, r.top, out, cell.pin_by_role("data"), cell.pin_by_role("enable"))
    assert desc.startswith(fault)
    res = run_lvs(kit, out, get_cell("dice_lat_x1").cdl, r.top, tmp_path / "lvs")
    verdict = res.match  # run_lvs folds in the pin/net name check
    assert not verdict, (desc, res.mismatches)


@pytest.mark.parametrize("ok", [True, False])
def test_plan_checked_against_cdl(built, tech, tmp_path, ok):
    """A plan whose devices carry widths must carry the CDL's: MN8 filled in
    from the cell's CDL passes against a CDL that says the same, and fails
    against one 5 nm off."""
    from itsel.layout.plan import PlanInput, cdl_devices, check_plan_against_cdl, fill_widths, load_plan
    from itsel.layout.primitives import make_geometry

    cell = get_cell("dice_lat_x1")
    devs = cdl_devices(cell.cdl, cell.name)
    g = PlanInput(make_geometry(tech, Rules(tech, built["kit_rules"])), cell.name, devs,
                  cell.pin_by_role("power"), cell.pin_by_role("ground"))
    plan = fill_widths(load_plan(cell.layout_script, g), devs)
    w0 = devs["MN8"][1]  # the CDL's own width of MN8 (um)
    cdl = _edit_cdl(cell.cdl.read_text(), {"MN8": f"{w0 + (0.0 if ok else 0.005):.3f}u"})
    path = tmp_path / "dice_lat_x1.cdl"
    path.write_text(cdl)
    if ok:
        check_plan_against_cdl(plan, path, cell.name, tech.GATE_LENGTH)
    else:
        with pytest.raises(ItselError, match=f"MN8: w={w0:g} um, CDL says {w0 + 0.005:.3f}"):
            check_plan_against_cdl(plan, path, cell.name, tech.GATE_LENGTH)


# ------------------------------------------------------------ widths from the CDL
def _edit_cdl(text: str, widths: dict) -> str:
    """The CDL text with the w= of each named instance replaced."""
    import re

    for dev, w in widths.items():
        text, n = re.subn(rf"^({dev}\s.*?\bw=)\S+", rf"\g<1>{w}", text, flags=re.M)
        assert n == 1, dev
    return text


def _cell_copy(tmp_path: Path, name: str, widths: dict):
    """cells/<name> copied to tmp_path/cells with widths changed in its CDL."""
    import shutil

    base = tmp_path / "cells"
    shutil.copytree(get_cell(name).dir, base / name)
    cell = get_cell(name, cells_dir=base)
    cell.cdl.write_text(_edit_cdl(cell.cdl.read_text(), widths))
    return cell


def _gate_heights(gds: Path, top: str, tech, devices: list) -> dict:
    """Drawn width of each device: the height of its gate (GatPoly AND Activ)
    at the device's x, in the NMOS (lower) or PMOS (upper) half."""
    _, _, regs = _flat_regions(gds, top, tech)
    gates = list((regs["GatPoly"] & regs["Activ"]).merged().each())
    half = tech.CELL_HEIGHT / 2 * 1000
    out = {}
    for d in devices:
        hits = [p.bbox() for p in gates if abs(p.bbox().center().x - round(d["x"] * 1000)) <= 1
                and (p.bbox().center().y < half) == (d["kind"] == "n")]
        assert len(hits) == 1, (d, hits)
        out[d["name"]] = round(hits[0].height() * 0.001, 6)
    return out


def test_plan_holds_no_width(built, tech):
    """The plan places devices by CDL name only: every width comes from the CDL."""
    from itsel.layout.plan import Mos, PlanInput, cdl_devices, load_plan
    from itsel.layout.primitives import make_geometry

    cell = get_cell("dice_lat_x1")
    devs = cdl_devices(cell.cdl, cell.name)
    g = PlanInput(make_geometry(tech, Rules(tech, built["kit_rules"])), cell.name, devs,
                  cell.pin_by_role("power"), cell.pin_by_role("ground"))
    mos = [m for isl in load_plan(cell.layout_script, g).islands for m in isl.seq if isinstance(m, Mos)]
    assert sorted(m.name for m in mos) == sorted(devs)
    assert all(m.w is None for m in mos), [m for m in mos if m.w is not None]


# one width changed (brief cases), and every width gate at its limit (just inside)
WIDTH_CASES = {
    "nmos_storage": {"MN0": "0.60u"},
    "pmos_storage": {"MP0": "0.50u"},
    # just inside every width gate: NMOS band 0.74, one contact row 0.30, on
    # the 5 nm grid, NWell band 1.73 (the routed plan holds every device up to
    # the bands: MP3, whose gate contact bound the earlier hand-routed plan at
    # 1.155 um, goes to 1.73 too)
    "limits": {"MN0": "0.74u", "MN1": "0.30u", "MN2": "0.555u", "MP10": "1.73u", "MP3": "1.73u"},
}


@pytest.fixture(scope="module")
def width_builds(tmp_path_factory, tech, built):
    from itsel.cells import cells_of_kind

    tap = built["tap"]
    assert tap.top == cells_of_kind("tapcap")[0].name
    out = {}
    for key, widths in WIDTH_CASES.items():
        root = tmp_path_factory.mktemp(f"w_{key}")
        cell = _cell_copy(root, "dice_lat_x1", widths)
        lay = build_layout(cell, tech, root / "lay", kit_rules=built["kit_rules"])
        ctx = make_context("single", lay.gds, lay.top, tap.gds, tech, root / "ctx")
        out[key] = {"cell": cell, "lay": lay, "ctx": ctx, "widths": widths}
    return out


@pytest.mark.parametrize("key", sorted(WIDTH_CASES))
def test_width_follows_cdl(width_builds, tech, key):
    """The drawn gate of every device is as wide as the copy's CDL says, the
    changed ones included, and the rings stay closed."""
    from itsel.layout.plan import cdl_devices

    b = width_builds[key]
    want = {n: w for n, (_, w) in cdl_devices(b["cell"].cdl, b["cell"].name).items()}
    for dev, w in b["widths"].items():
        assert want[dev] == pytest.approx(float(w.rstrip("u")))
    nets = json.loads(b["lay"].nets_json.read_text())
    assert {d["name"]: d["w"] for d in nets["devices"]} == want
    assert _gate_heights(b["lay"].gds, b["lay"].top, tech, nets["devices"]) == want
    res = check_rings(b["ctx"].gds, b["ctx"].top, tech)
    assert res.ok and res.islands == EXPECTED["dice_lat_x1"]["nmos_islands"], res.problems


@pytest.fixture(scope="module")
def drc_widths(width_builds, kit, tmp_path_factory) -> dict:
    """Kit DRC of every width copy's context, in one kit run."""
    res = run_drc_many(kit, {k: (b["ctx"].gds, b["ctx"].top) for k, b in width_builds.items()},
                       tmp_path_factory.mktemp("drc_widths"))
    assert len({x.joint for x in res.values()}) == 1 and not any(x.alone for x in res.values())
    return res


@pytest.mark.parametrize("key", sorted(WIDTH_CASES))
def test_width_change_drc_clean(drc_widths, key):
    res = drc_widths[key]
    assert res.clean, res.counts


@pytest.mark.parametrize("key", sorted(WIDTH_CASES))
def test_width_change_lvs_match(width_builds, kit, tmp_path, key):
    b = width_builds[key]
    res = run_lvs(kit, b["lay"].gds, b["cell"].cdl, b["lay"].top, tmp_path / "lvs")
    assert res.match, res.mismatches


@pytest.mark.parametrize("widths,msg", [
    ({"MN0": "0.745u"}, r"MN0: NMOS w=0.745 um is taller than the slice's NMOS band \(0.74 um\)"),
    ({"MN2": "3u"}, r"MN2: NMOS w=3.0 um is taller than the slice's NMOS band"),
    ({"MN1": "0.295u"}, r"MN1: NMOS w=0.295 um is narrower than one source/drain contact row"),
    ({"MN0": "0.553u"}, r"MN0: NMOS w=0.553 um is not on the 0.005 um grid"),
    ({"MP10": "1.735u"}, r"MP10: PMOS w=1.735 um does not fit in the NWell band \(at most 1.73 um\)"),
    ({"MP0": "3u"}, r"MP0: PMOS w=3.0 um does not fit in the NWell band"),
    ({"MP3": "1.735u"}, r"MP3: PMOS w=1.735 um does not fit in the NWell band \(at most 1.73 um\)"),
])
def test_width_the_slice_cannot_hold(built, tech, tmp_path, widths, msg):
    """Just past each width gate (5 nm, or far past): a clear error naming the
    device, no layout written."""
    cell = _cell_copy(tmp_path, "dice_lat_x1", widths)
    with pytest.raises(ItselError, match=msg):
        build_layout(cell, tech, tmp_path / "lay", kit_rules=built["kit_rules"])
    assert not (tmp_path / "lay" / "dice_lat_x1.gds").exists()


@pytest.mark.parametrize("widths", [{"MN0": "0.60u"}, {"MP0": "0.50u"}])
def test_lvs_catches_stale_layout(built, kit, tmp_path, widths):
    """Damage: the CDL's width changed but the layout built from the old CDL
    is kept: the kit LVS reports a mismatch."""
    cell = _cell_copy(tmp_path, "dice_lat_x1", widths)
    r = built["dice"]
    res = run_lvs(kit, r.gds, cell.cdl, r.top, tmp_path / "lvs")
    assert not res.match, res.mismatches


# ------------------------------------------------------------ wiring capacitance
def test_m2_neighbours_planned(built):
    """The enable never runs beside a storage node on Metal2, nor does a
    storage node beside the other node of its value, nor X0 beside X3 (the
    layout's itsel.layout.routed apart pairs); nets listed in
    no_m2_neighbours (none today) have no Metal2 neighbour at all."""
    exp = EXPECTED["dice_lat_x1"]
    adj = json.loads(built["dice"].nets_json.read_text())["m2_adjacent"]
    pairs = {(a, b) for a, b, _ in adj}
    for net in exp["no_m2_neighbours"]:
        assert not [p for p in adj if net in p[:2]], (net, adj)
    for a, b in exp["m2_pairs_forbidden"]:
        assert (a, b) not in pairs, (a, b, adj)


@pytest.mark.parametrize("x1_end,g_y,flagged", [(2.005, 2.73, True), (2.0, 2.73, False), (2.005, 3.15, False)])
def test_m2_adjacency_edges(tech, x1_end, g_y, flagged):
    """Wires one track apart overlapping by one grid step are neighbours; ending
    exactly where the other starts, or two tracks apart, they are not."""
    from itsel.layout.generator import m2_adjacency

    plan = CellPlan(name="t", width=4.8, m2=(("X1", 2.31, 0.5, x1_end), ("G", g_y, 2.0, 3.0)))
    got = m2_adjacency(plan, tech.TRACK_PITCH)
    assert got == ([("G", "X1", 0.005)] if flagged else []), got


def test_wiring_caps_built(built, kit, tmp_path):
    """Magic R+C extraction of the built cell: storage-node wiring within the
    limits (tests/cases/layout/expected.json: the routed layout's totals, 4.08
    / 5.07 / 3.82 / 3.97 fF for X0..X3, about 5 % up; the hand-routed layout
    of the shared-write design kept 4.2 / 3.6 / 4.5 / 2.4)."""
    from itsel.layout.wirecap import check_wiring_caps, wiring_caps
    from itsel.pex import run_pex

    r = built["dice"]
    pex = run_pex(kit, r.gds, r.top, tmp_path / "pex")
    caps = wiring_caps(pex.netlist, r.top)
    chk = check_wiring_caps(caps, EXPECTED["dice_lat_x1"]["wire_cap_limits_fF"])
    assert chk.ok, (chk.over, caps.as_dict())


@pytest.mark.parametrize("limit,ok", [(5.0, True), (4.995, False)])
def test_wiring_caps_limit_edges(limit, ok):
    from itsel.layout.wirecap import check_wiring_caps, wiring_caps

    caps = wiring_caps(CASES / "wirecap.spice", "wirecap_case")
    assert caps.total["X1"] == pytest.approx(5.0, abs=1e-9)
    assert caps.total["X0"] == pytest.approx(2.2, abs=1e-9)
    assert caps.pairs[("X0", "X1")] == pytest.approx(0.7, abs=1e-9)
    chk = check_wiring_caps(caps, {"X1": limit, "X0": 2.2})
    assert chk.ok == ok, chk.over
    assert not check_wiring_caps(caps, {"X9": 1.0}).ok  # a net the extraction lacks fails


# ------------------------------------------------------------ no names in the code
def test_layout_code_names_no_cell_or_pin(tech):
    """src/itsel/layout/ and src/itsel/xor.py hold no cell name, CDL instance
    name or pin/net name of any cell (names come from the cell data)."""
    import re

    from itsel.cells import cell_names
    from itsel.layout.plan import cdl_devices

    src = Path(__file__).resolve().parents[1] / "src" / "itsel"
    files = sorted((src / "layout").glob("*.py")) + [src / "xor.py"]
    words, quoted = set(), set()
    for name in cell_names():
        cell = get_cell(name)
        words.add(name)
        words |= set(cdl_devices(cell.cdl, name))
        quoted |= set(cell.pin_names) | set(cell.storage_nodes) | set(cell.internal_nets)
    hits = []
    for f in files:
        text = f.read_text()
        hits += [f"{f.name}: {w}" for w in sorted(words) if re.search(rf"\b{w}\b", text)]
        hits += [f"{f.name}: {q!r}" for q in sorted(quoted) if re.search(rf"[\"']{q}[\"']", text)]
    assert not hits, hits


def test_context_takes_tapcap_from_caller(built, tech, tmp_path):
    """The end-cap is whatever the caller passes: a renamed tapcap GDS/CDL is
    used under its own name; two top cells without a name is an error."""
    tap = built["tap"]
    ly = db.Layout()
    ly.read(str(tap.gds))
    ly.top_cell().name = "endcap_z"
    renamed = tmp_path / "endcap_z.gds"
    ly.write(str(renamed))
    dice = built["dice"]
    ctx = make_context("single", dice.gds, dice.top, renamed, tech, tmp_path / "ctx")
    assert ctx.tapcap == "endcap_z"
    res = check_rings(ctx.gds, ctx.top, tech)
    assert res.ok and res.islands == EXPECTED["dice_lat_x1"]["nmos_islands"]
    both = tmp_path / "both.gds"
    ly.read(str(dice.gds))
    ly.write(str(both))
    with pytest.raises(ItselError, match="2 top cells"):
        make_context("single", dice.gds, dice.top, both, tech, tmp_path / "ctx2")
    assert make_context("single", dice.gds, dice.top, both, tech, tmp_path / "ctx3",
                        tapcap="endcap_z").tapcap == "endcap_z"
    tcdl = tmp_path / "endcap_z.cdl"
    tcdl.write_text(get_cell("tapcap_x1").cdl.read_text().replace("tapcap_x1", "endcap_z"))
    text = context_cdl(get_cell("dice_lat_x1").cdl, tcdl, dice.top, "ctx_top", ["D", "G", "Q", "VDD", "VSS"])
    assert "XTL VDD VSS endcap_z" in text and "XTR VDD VSS endcap_z" in text
    with pytest.raises(ItselError, match="not among the context's pins"):
        context_cdl(get_cell("dice_lat_x1").cdl, tcdl, dice.top, "ctx_top", ["D", "G", "Q", "VDD"])


# ------------------------------------------------------------ plan checks by net (synthetic plans)
def _draw(tech, built, **kw):
    rules = Rules(tech, built["kit_rules"])
    return draw_plan(CellPlan(name="t", width=4.8, **kw), tech, rules, "VDD", "VSS")


@pytest.mark.parametrize("y2,err", [(2.18, None), (2.175, "is 0.175 um from"), (2.0, "touches"),
                                    (1.9, "touches")])
def test_plan_metal1_spacing_between_nets(tech, built, y2, err):
    """Metal1 of two nets one above the other on a column: exactly M1.b apart
    passes, 5 nm closer or touching is refused, naming both shapes."""
    m1 = (("A", 1.2, 1.0, 2.0), ("B", 1.2, y2, 3.0))
    if err is None:
        _draw(tech, built, m1=m1)
    else:
        with pytest.raises(ItselError, match=rf"Metal1 of A \(Metal1 line x=1.2 y=1.0..2.0\) {err} Metal1 of B"):
            _draw(tech, built, m1=m1)


@pytest.mark.parametrize("gap,ok", [(0.0, True), (0.005, False)])
def test_plan_net_connected(tech, built, gap, ok):
    """A Metal1 line and the Via1 pad above it: touching, the net is one piece
    (line - via - Metal2 - via - line); one grid step apart, it is an open."""
    vh = tech.rule("V1.a") / 2 + tech.rule("V1.c1")
    yv = round(1.5 + vh + gap, 3)
    plan = dict(m1=(("A", 1.2, 1.0, 1.5), ("A", 2.64, yv - 0.5, yv)),
                via1=(("A", 1.2, yv), ("A", 2.64, yv)),
                m2=(("A", yv, 1.05, 2.79),))
    if ok:
        _draw(tech, built, **plan)
    else:
        with pytest.raises(ItselError, match=r"\(open\): net A is in 2 pieces"):
            _draw(tech, built, **plan)


@pytest.mark.parametrize("length,ok", [(0.565, True), (0.56, False)])
def test_plan_metal1_area(tech, built, length, ok):
    """A lone Metal1 line: 0.16 x 0.565 um meets M1.d (0.09 um2), 0.56 does not."""
    m1 = (("A", 1.2, 1.0, round(1.0 + length, 3)),)
    if ok:
        _draw(tech, built, m1=m1)
    else:
        with pytest.raises(ItselError, match=r"Metal1 of A .* has 0.0896 um2"):
            _draw(tech, built, m1=m1)
