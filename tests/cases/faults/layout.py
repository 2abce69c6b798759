"""Deliberate test bug: layout faults planted in a COPY of a built layout.

Not product code.  The tests load this file with conftest's
load_case("faults/layout.py") to show that each gate catches its fault.
Each fault function reads a GDS, flattens the top cell of the copy (the input
is not touched), writes the damaged copy and returns what it did.
interlock_wires reads no GDS: it finds the DICE interlock wires in the cell's
layout plan, for cut_interlock.
"""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as db

from itsel.errors import ItselError
from itsel.layout.primitives import DBU, Rules, make_geometry, write_gds

REPO = Path(__file__).resolve().parents[3]


def _tech(tech):
    if tech is not None:
        return tech
    from itsel.tech import load_tech

    return load_tech(REPO / "tech" / "sg13g2_slice.py")


def _open(gds_in: Path, top: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds_in))
    c = ly.cell(top)
    if c is None:
        raise ItselError(f"{gds_in} has no cell {top}")
    c.flatten(-1, True)
    return ly, c


def _li(ly: db.Layout, tech, name: str) -> int:
    ln, dt = tech.layers[name]
    return ly.layer(ln, dt)


def _replace(c: db.Cell, li: int, reg: db.Region) -> None:
    c.shapes(li).clear()
    c.shapes(li).insert(reg)


def _save(ly: db.Layout, gds_out: Path) -> None:
    Path(gds_out).parent.mkdir(parents=True, exist_ok=True)
    write_gds(ly, gds_out)


def _nets(gds_in: Path, nets_json: Path | None) -> dict:
    p = Path(nets_json) if nets_json else Path(gds_in).with_suffix(".nets.json")
    if not p.is_file():
        raise ItselError(f"no nets file {p} (written by build_layout beside the GDS)")
    return json.loads(p.read_text())


def _um(v: int) -> float:
    return round(v * DBU, 6)


def ring_gap(gds_in: Path, top: str, gds_out: Path, tech=None, leave: float = 0.0) -> str:
    """Cut one interior vertical ptap ring segment by a slot one grid step high.
    ``leave`` > 0 stops the slot that far short of the segment's far edge
    (the ring stays closed: the just-inside case)."""
    tech = _tech(tech)
    g = make_geometry(tech, Rules(tech))
    ly, c = _open(gds_in, top)
    act, psd, nw = (db.Region(c.shapes(_li(ly, tech, n))) for n in ("Activ", "pSD", "NWell"))
    ptap = ((act & psd) - nw).merged()
    band = db.Region(db.Box(c.bbox().left, int(round((g.tap_w / 2 + g.grid) / DBU)), c.bbox().right,
                            int(round((g.ring_y0(g.nmos_w_max) - g.grid) / DBU))))
    segs = [p.bbox() for p in (ptap & band).merged().each()
            if abs(p.bbox().width() - int(round(g.ring_w / DBU))) <= 1]
    if not segs:
        raise ItselError(f"{gds_in}: no interior ptap ring segment found")
    cx = c.bbox().center().x
    seg = sorted(segs, key=lambda b: (abs(b.center().x - cx), b.left))[0]
    step = int(round(g.grid / DBU))
    ym = seg.center().y
    x2 = seg.right - int(round(leave / DBU)) if leave > 0 else seg.right + step
    slot = db.Box(seg.left - step, ym, x2, ym + step)
    _replace(c, _li(ly, tech, "Activ"), act - db.Region(slot))
    _save(ly, gds_out)
    kind = "notch leaving {:.3f} um".format(leave) if leave > 0 else "gap"
    return (f"ring_gap: ptap ring segment x={_um(seg.left)}..{_um(seg.right)} cut by a "
            f"{_um(step)} um {kind} at y={_um(ym)}")


def spacing_cut(gds_in: Path, top: str, gds_out: Path, rule: str = "M1.b", tech=None,
                below: float | None = None) -> str:
    """Bring the closest pair of shapes of the rule's layer to ``below`` under the
    rule value (default one grid step under it; ``below=0`` puts it exactly at the
    rule: the just-inside case) by widening one shape towards the other."""
    tech = _tech(tech)
    rules = Rules(tech)
    if rule not in tech.rules:
        raise ItselError(f"spacing_cut: rule {rule} is not in the tech file")
    value, kind, layers = tech.rules[rule]
    if kind != "space" or len(layers) != 1:
        raise ItselError(f"spacing_cut: {rule} is not a same-layer spacing rule")
    below = rules.tech.GRID if below is None else below
    ly, c = _open(gds_in, top)
    li = _li(ly, tech, layers[0])
    reg = db.Region(c.shapes(li)).merged()
    pairs = []
    for ep in reg.space_check(int(round((value + 0.05) / DBU))).each():
        e1, e2 = ep.first, ep.second
        if e1.dx() == 0 and e2.dx() == 0:
            lo, hi = max(min(e1.y1, e1.y2), min(e2.y1, e2.y2)), min(max(e1.y1, e1.y2), max(e2.y1, e2.y2))
            if hi - lo > 0:
                pairs.append((abs(e2.x1 - e1.x1), "v", e1.x1, e2.x1, lo, hi))
        elif e1.dy() == 0 and e2.dy() == 0:
            lo, hi = max(min(e1.x1, e1.x2), min(e2.x1, e2.x2)), min(max(e1.x1, e1.x2), max(e2.x1, e2.x2))
            if hi - lo > 0:
                pairs.append((abs(e2.y1 - e1.y1), "h", e1.y1, e2.y1, lo, hi))
    if not pairs:
        raise ItselError(f"spacing_cut: no {layers[0]} pair within 0.05 um of {rule}")
    d, o, a, b, lo, hi = sorted(pairs)[0]
    # widen along the whole straight edge that faces the neighbour (no notch)
    for poly in reg.each():
        for e in poly.each_edge():
            if o == "v" and e.dx() == 0 and e.x1 == a and min(e.y1, e.y2) <= lo and max(e.y1, e.y2) >= hi:
                lo, hi = min(e.y1, e.y2), max(e.y1, e.y2)
            elif o == "h" and e.dy() == 0 and e.y1 == a and min(e.x1, e.x2) <= lo and max(e.x1, e.x2) >= hi:
                lo, hi = min(e.x1, e.x2), max(e.x1, e.x2)
    target = int(round((value - below) / DBU))
    grow = d - target
    s = 1 if b > a else -1
    box = db.Box(a, lo, a + s * grow, hi) if o == "v" else db.Box(lo, a, hi, a + s * grow)
    c.shapes(li).insert(box)
    _save(ly, gds_out)
    return (f"spacing_cut: {layers[0]} spacing {_um(d)} um at {_um(box.left)},{_um(box.bottom)} "
            f"made {_um(target)} um ({rule} = {value})")


def remove_node_contact(gds_in: Path, top: str, gds_out: Path, net: str, tech=None,
                        nets_json: Path | None = None) -> str:
    """Remove the contacts that tie one node's NMOS diffusion to its metal
    (the caller names the node, e.g. a storage node of the cell's data)."""
    tech = _tech(tech)
    nets = _nets(gds_in, nets_json)
    groups = nets.get("sd_contacts", {}).get(net)
    if not groups:
        raise ItselError(f"remove_node_contact: no diffusion contacts of {net} in the nets file")
    grp = sorted(groups, key=lambda q: (q["kind"] != "n", q["box"]))[0]
    x1, y1, x2, y2 = grp["box"]
    ly, c = _open(gds_in, top)
    li = _li(ly, tech, "Cont")
    box = db.Box(int(round(x1 / DBU)), int(round(y1 / DBU)), int(round(x2 / DBU)), int(round(y2 / DBU)))
    cont = db.Region(c.shapes(li))
    gone = cont.inside(db.Region(box))
    if gone.is_empty():
        raise ItselError(f"remove_node_contact: no contact inside {grp['box']}")
    _replace(c, li, cont - gone)
    _save(ly, gds_out)
    return (f"remove_node_contact: removed {gone.count()} contact(s) of {net} "
            f"({'N' if grp['kind'] == 'n' else 'P'}MOS diffusion at {grp['box']})")


def _plan(cell, tech):
    """(geometry, the cell's layout plan with its CDL widths), loaded as the generator does."""
    from itsel.layout.plan import PlanInput, cdl_devices, fill_widths, load_plan

    geom = make_geometry(tech, Rules(tech))
    devs = cdl_devices(cell.cdl, cell.name)
    g = PlanInput(geom, cell.name, devs, cell.pin_by_role("power"), cell.pin_by_role("ground"))
    return geom, fill_widths(load_plan(cell.layout_script, g), devs)


def interlock_wires(cell, tech=None) -> list[dict]:
    """The DICE interlock wires of ``cell`` (a CellSpec), read from the
    product's own data: the cell's layout plan (loaded and given its CDL
    widths by itsel.layout.plan, as the generator does), its CDL and its
    storage nodes.

    An interlock wire is a vertical Metal1 line of the plan on a storage node
    N that carries the gate contact of a transistor gated by N whose source
    or drain is another storage node (a DICE core device), and that runs on
    from that contact to a Via1 pad of N.  For each one the free stretch of
    the line between the gate contact's Metal1 and the nearest pad or other
    gate contact's Metal1 on the line (in the direction of a pad) is given.  Order: storage nodes in the cell data's order, then devices by
    name."""
    from itsel.cdl import load_cell_cdl
    from itsel.layout.primitives import snap

    tech = _tech(tech)
    geom, plan = _plan(cell, tech)
    placed = {}
    for isl in plan.islands:
        for j, item in enumerate(isl.seq):
            if j % 2:
                placed[item.name] = (isl.kind, snap(isl.x + j * plan.pitch / 2), item.w)
    nodes = list(cell.storage_nodes)
    cdl = sorted(load_cell_cdl(cell.cdl, cell.name).devices, key=lambda d: d.name)
    vh = geom.v1 / 2 + geom.m1_end  # Via1 pad half height, as the generator draws it
    eps = 1e-6
    out = []
    for node in nodes:
        for d in cdl:
            if d.g != node or not ({d.d, d.s} & (set(nodes) - {node})) or d.name not in placed:
                continue
            kind, x, w = placed[d.name]
            lo, hi = geom.gate_metal(kind, w)
            for net, lx, y1, y2 in plan.m1:
                if net != node or abs(lx - x) > eps or y1 > hi + eps or y2 < lo - eps:
                    continue
                pads = [(vy - vh, vy + vh) for vnet, vx, vy in plan.via1
                        if vnet == node and abs(vx - x) < eps and y1 - eps <= vy <= y2 + eps]
                gates = [geom.gate_metal(k2, w2) for n2, (k2, x2, w2) in placed.items()
                         if n2 != d.name and abs(x2 - x) < eps]
                gates = [(a, b) for a, b in gates if a <= y2 + eps and b >= y1 - eps]
                # the stretch ends at the nearest pad or other gate contact on the line
                if any(p0 >= hi - eps for p0, _ in pads):
                    span = (hi, min(a for a, _ in pads + gates if a >= hi - eps))
                elif any(p1 <= lo + eps for _, p1 in pads):
                    span = (max(b for _, b in pads + gates if b <= lo + eps), lo)
                else:
                    continue
                if span[1] - span[0] > eps:
                    out.append({"name": f"{node}-{d.name}.gate", "node": node, "device": d.name,
                                "x": x, "span": span, "m1_w": geom.m1_w, "m1_sp": geom.m1_sp})
    return out


def cut_interlock(gds_in: Path, top: str, gds_out: Path, name: str | None = None, tech=None,
                  cell=None) -> str:
    """Cut one DICE interlock wire in the middle of its free stretch: a slot
    one Metal1 spacing (M1.b) high, or the whole stretch if shorter, across
    the line (and no wider than the line plus half a spacing each side, so
    no neighbour is touched).  ``name`` ("<node>-<device>.gate") picks one of
    :func:`interlock_wires`; the default is the first it lists.  ``cell`` is
    the CellSpec (default: the product cell named ``top``).  The gate side is
    left floating, nothing is shorted; the copy is checked to have the gate
    contact's Metal1 no longer joined to the via pad."""
    from itsel.cells import get_cell
    from itsel.layout.primitives import snap

    tech = _tech(tech)
    cell = cell or get_cell(top)
    wires = interlock_wires(cell, tech)
    if not wires:
        raise ItselError(f"cut_interlock: the plan of {cell.name} has no interlock wire")
    by_name = {w["name"]: w for w in wires}
    name = name or wires[0]["name"]
    if name not in by_name:
        raise ItselError(f"cut_interlock: unknown interlock {name}; known: {', '.join(by_name)}")
    w = by_name[name]
    y0, y1 = w["span"]
    h = min(w["m1_sp"], y1 - y0)
    ym = snap((y0 + y1) / 2)
    half = w["m1_w"] / 2 + w["m1_sp"] / 2
    box = db.Box(int(round((w["x"] - half) / DBU)), int(round((ym - h / 2) / DBU)),
                 int(round((w["x"] + half) / DBU)), int(round((ym + h / 2) / DBU)))
    ly, c = _open(gds_in, top)
    li = _li(ly, tech, "Metal1")
    m1 = db.Region(c.shapes(li))
    if (m1 & db.Region(box)).is_empty():
        raise ItselError(f"cut_interlock: no Metal1 of {name} at {box}")
    cut = (m1 - db.Region(box)).merged()
    xd = int(round(w["x"] / DBU))
    below = db.Region(db.Box(xd - 1, box.bottom - 2, xd + 1, box.bottom - 1))
    above = db.Region(db.Box(xd - 1, box.top + 1, xd + 1, box.top + 2))
    if not (cut.interacting(below) & cut.interacting(above)).is_empty():
        raise ItselError(f"cut_interlock: Metal1 of {name} still joined across {box}")
    _replace(c, li, m1 - db.Region(box))
    _save(ly, gds_out)
    b = [_um(v) for v in (box.left, box.bottom, box.right, box.top)]
    return f"cut_interlock: Metal1 of {name} removed in {b}"


def swap_labels(gds_in: Path, top: str, gds_out: Path, a: str, b: str, tech=None) -> str:
    """Swap the text of two pin labels ``a`` and ``b`` (the caller names them,
    e.g. from the cell's roles); shapes stay where they are."""
    ly, c = _open(gds_in, top)
    n = 0
    for li in ly.layer_indexes():
        for s in c.shapes(li).each(db.Shapes.STexts):
            t = s.text
            if t.string in (a, b):
                t.string = b if t.string == a else a
                s.text = t
                n += 1
    if n < 2:
        raise ItselError(f"swap_labels: found {n} label(s) named {a}/{b}")
    _save(ly, gds_out)
    return f"swap_labels: {n} labels {a} <-> {b} swapped"


def clock_pin_end(gds_in: Path, top: str, gds_out: Path, end: float, tech=None) -> str:
    """Move both ends of every vertical wire on the tech's clock layer to
    ``end`` um from the nearest row edge (the clock pin drawn too far)."""
    tech = _tech(tech)
    ly, c = _open(gds_in, top)
    li = _li(ly, tech, tech.CLOCK_LAYER)
    h = int(round(float(tech.CELL_HEIGHT) / DBU))
    e = int(round(end / DBU))
    out = db.Region()
    n = 0
    for poly in db.Region(c.shapes(li)).merged().each():
        b = poly.bbox()
        if b.height() > b.width() and poly.is_box():
            lo, hi = (b.bottom // h) * h + e, (-(-b.top // h)) * h - e
            out.insert(db.Box(b.left, lo, b.right, hi))
            n += 1
        else:
            out.insert(poly)
    if not n:
        raise ItselError(f"clock_pin_end: no vertical {tech.CLOCK_LAYER} wire in {top}")
    _replace(c, li, out)
    _save(ly, gds_out)
    return f"{n} {tech.CLOCK_LAYER} wire(s) ending {end} um from the row edges"


def disconnect_driver_pmos(gds_in: Path, top: str, gds_out: Path, net: str, tech=None, cell=None) -> str:
    """Deliberate test bug: one write driver's PMOS cut off its write net.

    ``net`` is a write net of the cell data (e.g. DB0) whose NMOS and PMOS
    source/drain straps are joined by one straight Metal1 column of the
    layout plan with no Via1 on it (the net's only terminal: the driver's
    NMOS drain, shared with the pass gate, and the driver's PMOS drain).  A
    slot one Metal1 spacing (M1.b) high is cut across that column between the
    two straps (above the net's label, so the NMOS side keeps the net's
    name), so the PMOS no longer drives the net: the node's driver can pull
    it down, never up.  Nothing is shorted; the copy is
    checked to have the two halves apart."""
    from itsel.cells import get_cell
    from itsel.layout.primitives import snap

    tech = _tech(tech)
    cell = cell or get_cell(top)
    if net not in [n for s in cell.storage for n in s.write_net_names]:
        raise ItselError(f"disconnect_driver_pmos: {net} is not a write net of {cell.name}")
    geom, plan = _plan(cell, tech)
    half = tech.CELL_HEIGHT / 2
    cols = [(x, y1, y2) for n, x, y1, y2 in plan.m1 if n == net and y1 < half < y2]
    if len(cols) != 1:
        raise ItselError(f"disconnect_driver_pmos: {net} has {len(cols)} Metal1 columns across the cell's "
                         f"middle, not one")
    x, y1, y2 = cols[0]
    if any(vn == net and abs(vx - x) < 1e-6 for vn, vx, _ in plan.via1):
        raise ItselError(f"disconnect_driver_pmos: {net}'s column at x={x} carries a Via1")
    h = geom.m1_sp
    ym = snap(y1 + 0.65 * (y2 - y1))  # above the net's label (drawn at the column's middle): the
    w = geom.m1_w / 2 + geom.m1_sp / 2  # NMOS side keeps the name, the PMOS side is cut off
    box = db.Box(int(round((x - w) / DBU)), int(round((ym - h / 2) / DBU)),
                 int(round((x + w) / DBU)), int(round((ym + h / 2) / DBU)))
    ly, c = _open(gds_in, top)
    li = _li(ly, tech, "Metal1")
    m1 = db.Region(c.shapes(li))
    cut = (m1 - db.Region(box)).merged()
    xd = int(round(x / DBU))
    below = db.Region(db.Box(xd - 1, box.bottom - 2, xd + 1, box.bottom - 1))
    above = db.Region(db.Box(xd - 1, box.top + 1, xd + 1, box.top + 2))
    if (m1 & db.Region(box)).is_empty() or not (cut.interacting(below) & cut.interacting(above)).is_empty():
        raise ItselError(f"disconnect_driver_pmos: the cut at {box} does not part {net}'s column")
    _replace(c, li, cut)
    _save(ly, gds_out)
    b = [_um(v) for v in (box.left, box.bottom, box.right, box.top)]
    return f"disconnect_driver_pmos: Metal1 of {net} removed in {b}"
