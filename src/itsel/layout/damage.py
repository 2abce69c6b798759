"""Damage functions: each writes a damaged COPY of a layout and returns what
it did.  Used by the tests to show that each gate catches its fault.

All of them flatten the top cell of the copy first (the input is not touched).
"""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as db

from ..errors import ItselError
from .primitives import DBU, Rules, make_geometry, write_gds

REPO = Path(__file__).resolve().parents[3]


def _tech(tech):
    if tech is not None:
        return tech
    from ..tech import load_tech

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


def cut_interlock(gds_in: Path, top: str, gds_out: Path, name: str | None = None, tech=None,
                  nets_json: Path | None = None) -> str:
    """Cut one DICE interlock wire (``name``, default: the first the nets
    file lists, i.e. the cell plan's first interlock); the gate side is left
    floating, nothing is shorted."""
    tech = _tech(tech)
    cuts = _nets(gds_in, nets_json).get("interlocks", {})
    if not cuts:
        raise ItselError("cut_interlock: the nets file names no interlock wire")
    name = name or sorted(cuts)[0]
    if name not in cuts:
        raise ItselError(f"cut_interlock: unknown interlock {name}; known: {', '.join(sorted(cuts))}")
    x1, y1, x2, y2 = cuts[name]
    ly, c = _open(gds_in, top)
    li = _li(ly, tech, "Metal1")
    box = db.Box(int(round(x1 / DBU)), int(round(y1 / DBU)), int(round(x2 / DBU)), int(round(y2 / DBU)))
    m1 = db.Region(c.shapes(li))
    if (m1 & db.Region(box)).is_empty():
        raise ItselError(f"cut_interlock: no Metal1 in {cuts[name]}")
    _replace(c, li, m1 - db.Region(box))
    _save(ly, gds_out)
    return f"cut_interlock: Metal1 of {name} removed in {cuts[name]}"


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
