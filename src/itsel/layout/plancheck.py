"""Checks of a drawn plan by net, before the GDS is written.

A plan's routing is written for the CDL's widths; a width changed in the CDL
moves gate contacts and shortens or lengthens contact straps.  These checks
make a width the plan cannot hold a clear error that names the shapes (and
the devices, with their widths) instead of a broken layout:

* short / spacing: Metal1 of two different nets touches or comes closer than
  M1.b;
* connectivity: each net's Metal1 pieces, Metal2 wires and Metal3 lines,
  joined by the plan's Via1 and Via2, form one piece (a strap that no longer
  reaches its via is an open);
* area: every Metal1 polygon meets M1.d.

``m1s`` is the drawer's record of every Metal1 rectangle: (net, what, box in
dbu), where ``what`` names the shape ("gate contact of <device> (w=...)",
"source/drain of ...", "Metal1 line ...", "Via1 pad ...", "rail").
"""
from __future__ import annotations

import klayout.db as db

from ..errors import ItselError
from .primitives import DBU, Canvas


def _by_net(m1s) -> dict[str, db.Region]:
    regs: dict[str, db.Region] = {}
    for net, _, box in m1s:
        regs.setdefault(net, db.Region()).insert(box)
    for r in regs.values():
        r.merge()
    return regs


def _owners(m1s, net: str, box: db.Box) -> str:
    near = box.enlarged(1, 1)
    return "; ".join(sorted({w for n, w, b in m1s if n == net and b.touches(near)}))


def _um_box(b: db.Box) -> str:
    return f"({b.left * DBU:.3f},{b.bottom * DBU:.3f};{b.right * DBU:.3f},{b.top * DBU:.3f})"


def check_metal1_spacing(name: str, m1s, m1_sp: float) -> None:
    """Metal1 of two different nets never touches and stays ``m1_sp`` apart."""
    sp = int(round(m1_sp / DBU))
    regs = _by_net(m1s)
    nets = sorted(regs)
    problems = []
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            ra, rb = regs[a], regs[b]
            if not ra.bbox().enlarged(sp, sp).overlaps(rb.bbox()):
                continue
            found = [("touches", p.bbox()) for p in (ra & rb).each()]
            found += [(f"is {ep.distance() * DBU:.3f} um from" if ep.distance() > 0 else "touches", ep.bbox())
                      for ep in ra.separation_check(rb, sp).each()]
            for what, bb in sorted(found, key=lambda f: (f[1].left, f[1].bottom))[:1]:
                problems.append(f"Metal1 of {a} ({_owners(m1s, a, bb)}) {what} Metal1 of {b} "
                                f"({_owners(m1s, b, bb)})")
    if problems:
        raise ItselError(f"{name}: the plan cannot hold these widths: " + " | ".join(problems)
                         + f" (M1.b = {m1_sp} um)")


def check_metal1_area(name: str, m1s, m1_area: float) -> None:
    """Every Metal1 polygon (merged per net) has at least ``m1_area`` um2."""
    problems = []
    for net, reg in sorted(_by_net(m1s).items()):
        for poly in reg.each():
            a = poly.area() * DBU * DBU
            if a < m1_area - 1e-9:
                problems.append(f"Metal1 of {net} at {_um_box(poly.bbox())} has {a:.4f} um2 "
                                f"({_owners(m1s, net, poly.bbox())})")
    if problems:
        raise ItselError(f"{name}: the plan cannot hold these widths: " + " | ".join(problems)
                         + f" (M1.d = {m1_area} um2)")


def check_connected(plan, m1s, g) -> None:
    """Each net of the plan is one piece across Metal1, Via1, Metal2, Via2 and
    Metal3 (diffusion and poly join nothing in this generator)."""
    pieces: list[tuple[str, str, db.Polygon]] = []
    for net, reg in sorted(_by_net(m1s).items()):
        pieces += [(net, "Metal1", p) for p in reg.each()]
    for layer, rows in (("Metal2", [(n, Canvas.dbox(x1, y - g.m2_w / 2, x2, y + g.m2_w / 2))
                                    for n, y, x1, x2 in plan.m2]),
                        ("Metal3", [(n, Canvas.dbox(x - g.m3_w / 2, y1, x + g.m3_w / 2, y2))
                                    for n, x, y1, y2 in plan.m3])):
        regs: dict[str, db.Region] = {}
        for n, box in rows:
            regs.setdefault(n, db.Region()).insert(box)
        for n, reg in sorted(regs.items()):
            pieces += [(n, layer, p) for p in reg.merged().each()]
    parent = list(range(len(pieces)))

    def find(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    problems = []

    def at(net: str, layer: str, x: float, y: float) -> int | None:
        pt = db.Point(int(round(x / DBU)), int(round(y / DBU)))
        for i, (n, ly, p) in enumerate(pieces):
            if n == net and ly == layer and p.inside(pt):
                return i
        return None

    for via, lo, hi, rows in (("Via1", "Metal1", "Metal2", plan.via1), ("Via2", "Metal2", "Metal3", plan.via2)):
        for net, x, y in rows:
            a, b = at(net, lo, x, y), at(net, hi, x, y)
            if a is None or b is None:
                problems.append(f"{via} of {net} at ({x}, {y}) has no {lo if a is None else hi} of {net}")
                continue
            parent[find(a)] = find(b)
    groups: dict[str, dict[int, list[int]]] = {}
    for i, (n, _, _) in enumerate(pieces):
        groups.setdefault(n, {}).setdefault(find(i), []).append(i)
    for net in sorted(groups):
        if len(groups[net]) > 1:
            parts = []
            for members in sorted(groups[net].values()):
                n, layer, p = pieces[members[0]]
                who = f" {_owners(m1s, n, p.bbox())}" if layer == "Metal1" else ""
                parts.append(f"{layer} {_um_box(p.bbox())}{who}")
            problems.append(f"net {net} is in {len(groups[net])} pieces: " + " / ".join(parts))
    if problems:
        raise ItselError(f"{plan.name}: the plan cannot hold these widths (open): " + " | ".join(problems))
