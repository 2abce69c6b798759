"""ITSEL's deterministic klayout.db layout generator.

A cell's layout script (``cells/<cell>/layout.py``) defines ``plan(g)`` that
returns a :class:`CellPlan`: explicit placements (islands of transistors with
the x of their first source/drain column) and routing as data (Metal1 lines,
Via1, Metal2 wires on tracks, Via2, Metal3, pins, labels).  This module turns a
plan into shapes.  The slice frame (rails, ptap rings, ntap, NWell, implants)
is drawn here from the slice geometry, so every cell of the slice matches at
its edges:

* ground/power Metal1 rails centred on y=0 / y=H; contacted ptap strip under
  ground, contacted ntap strip under power (both tie the cell for LVS and
  latch-up);
* ptap ring: bottom strip, top strip above the NMOS band, vertical segments
  straddling both cell edges (shared on abutment) and between NMOS islands;
* PMOS band in NWell with one pSD band from edge to edge.

Device widths come from the cell's CDL only (see itsel.layout.plan): a plan
places ``Mos(name, gate)`` (CDL instance name, gate net) and reads the widths
it needs for its own geometry through ``g.w(name)``, ``g.strap(island, k)``
and ``g.gate_m1(name)``; the generator fills each Mos's width in from the CDL
and refuses, naming the device, a width the slice or the plan cannot hold.
Supply nets are named by the cell's power/ground roles, never by name here.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..errors import ItselError
from .plan import (CellPlan, Island, Mos, PlanInput, cdl_devices, check_device_width,  # noqa: F401
                   check_plan_against_cdl, fill_widths, load_plan)
from .plancheck import check_connected, check_metal1_area, check_metal1_spacing
from .primitives import NMOS_W_MAX, Canvas, Geometry, Rules, make_geometry, snap, write_gds

GENERATOR = "klayout.db"
__all__ = ["GENERATOR", "NMOS_W_MAX", "Mos", "Island", "CellPlan", "LayoutResult", "PlanInput",
           "load_plan", "fill_widths", "draw_plan", "m2_adjacency", "check_plan_against_cdl",
           "cdl_devices", "check_device_width", "build_layout"]


@dataclass
class LayoutResult:
    gds: Path
    top: str
    width: float
    height: float
    generator: str
    pins: dict = field(default_factory=dict)  # name -> (layer, (x1, y1, x2, y2))
    notes: list = field(default_factory=list)
    nets_json: Path | None = None


# ---------------------------------------------------------------- drawing
class _Drawer:
    def __init__(self, cv: Canvas, g: Geometry, plan: CellPlan, power: str, ground: str):
        self.cv, self.g, self.p = cv, g, plan
        self.power, self.ground = power, ground
        self.W = plan.width
        self.H = g.height
        self.sd_contacts: dict[str, list] = {}
        self.devices: list[dict] = []
        self._pmos_islands: list[tuple] = []
        self.m1s: list[tuple[str, str, db.Box]] = []  # (net, what, box): Metal1 by net

    def _m1(self, net: str, what: str, x1: float, y1: float, x2: float, y2: float) -> None:
        self.cv.box("Metal1", x1, y1, x2, y2)
        self.m1s.append((net, what, Canvas.dbox(x1, y1, x2, y2)))

    # ---- slice frame --------------------------------------------------
    def frame(self) -> None:
        cv, g, W, H = self.cv, self.g, self.W, self.H
        hr, ht, hg = g.rail_w / 2, g.tap_w / 2, g.ring_w / 2
        cv.box("prBoundary", 0, 0, W, H)
        self._m1(self.ground, "rail", 0, -hr, W, hr)
        self._m1(self.power, "rail", 0, H - hr, W, H + hr)
        # ptap strip under the ground rail (runs under the edge segments), ntap under power
        xl = -hg if "left" in self.p.edges else 0.0
        xr = W + hg if "right" in self.p.edges else W
        e = g.psd_act_p  # pSD over the p+ ring/tap Activ (pSD.c1)
        cv.box("Activ", xl, -ht, xr, ht)
        cv.box("Activ", 0, H - ht, W, H + ht)
        ncol = int(round(W / g.col))
        for i in range(ncol):
            x = g.column_x(i)
            cv.square("Cont", x, 0, g.cont)
            cv.square("Cont", x, H, g.cont)
        # ptap ring: top strip, edge segments (straddling), interior segments
        y0, y1 = g.ring_y0(g.nmos_w_max), g.ring_y1(g.nmos_w_max)
        cv.box("Activ", xl, y0, xr, y1)
        segs = [x for x, side in ((0.0, "left"), (W, "right")) if side in self.p.edges]
        segs += list(self.p.ring_x)
        for x in segs:
            cv.box("Activ", max(x - hg, xl), -ht, min(x + hg, xr), y1)
        cv.box("pSD", xl - e, -ht - e, xr + e, ht + e)
        cv.box("pSD", xl - e, y0 - e, xr + e, y1 + e)
        for x in segs:
            cv.box("pSD", max(x - hg, xl) - e, -ht - e, min(x + hg, xr) + e, y1 + e)
        if self.p.ptap_fill:
            cv.box("Activ", xl, -ht, xr, y1)
            cv.box("pSD", xl - e, -ht - e, xr + e, y1 + e)
        # NWell: from above the ring to past the ntap (NW.e)
        nw = g.nw_ntap
        cv.box("NWell", -nw, g.nwell_y0(g.nmos_w_max), W + nw, H + ht + nw)

    # ---- transistors --------------------------------------------------
    def island(self, isl: Island) -> None:
        cv, g = self.cv, self.g
        seq = isl.seq
        if isl.kind not in ("n", "p"):
            raise ItselError(f"island at x={isl.x}: kind must be 'n' or 'p', not {isl.kind!r}")
        if len(seq) < 3 or len(seq) % 2 == 0:
            raise ItselError(f"island at x={isl.x}: sequence must be net, Mos, net, ...")
        half = self.p.pitch / 2
        sdh = g.sd_half
        kind = isl.kind
        n = kind == "n"
        nets = seq[0::2]
        mos = seq[1::2]
        for m in mos:
            if m.w is None:
                raise ItselError(f"{self.p.name}: {m.name} has no width (the CDL gives it)")
            check_device_width(g, kind, m.name, m.w)
        xs = [snap(isl.x + k * half) for k in range(len(seq))]
        # Activ: one rectangle per device, from its left to its right S/D column
        for i, m in enumerate(mos):
            a, b = g.sd_span(kind, m.w)
            cv.box("Activ", xs[2 * i] - sdh, a, xs[2 * i + 2] + sdh, b)
            self.devices.append({"name": m.name, "kind": kind, "gate": m.gate, "w": m.w,
                                 "x": xs[2 * i + 1]})
        # gates with their contact pads
        for i, m in enumerate(mos):
            x = xs[2 * i + 1]
            a, b = g.sd_span(kind, m.w)
            hp = g.cont / 2 + g.poly_cont
            cy = g.gate_cy(kind, m.w)
            if n:
                cv.box("GatPoly", x - g.gate_l / 2, a - g.poly_ext, x + g.gate_l / 2, cy)
            else:
                cv.box("GatPoly", x - g.gate_l / 2, cy, x + g.gate_l / 2, b + g.poly_ext)
            cv.box("GatPoly", x - hp, cy - hp, x + hp, cy + hp)
            cv.square("Cont", x, cy, g.cont)
            lo, hi = g.gate_metal(kind, m.w)
            self._m1(m.gate, f"gate contact of {m.name} (w={m.w})", x - g.m1_w / 2, lo, x + g.m1_w / 2, hi)
        # source/drain contacts and Metal1 straps
        for k, net in enumerate(nets):
            x = xs[2 * k]
            adj = [mos[j] for j in (k - 1, k) if 0 <= j < len(mos)]
            w = min(m.w for m in adj)
            cys = g.sd_contacts(kind, w)
            for cy in cys:
                cv.square("Cont", x, cy, g.cont)
            lo, hi = g.sd_metal(kind, w)
            if n and net == self.ground:
                lo = 0.0
            if not n and net == self.power:
                hi = self.H
            self._m1(net, "source/drain of " + "/".join(f"{m.name} (w={m.w})" for m in adj),
                     x - g.m1_w / 2, lo, x + g.m1_w / 2, hi)
            if net not in (self.ground, self.power):
                box = [snap(x - g.cont / 2), snap(cys[0] - g.cont / 2), snap(x + g.cont / 2),
                       snap(cys[-1] + g.cont / 2)]
                self.sd_contacts.setdefault(net, []).append({"kind": kind, "box": box})
        if not n:
            self._pmos_islands.append((xs[0] - sdh, xs[-1] + sdh, min(m.w for m in mos)))

    def pmos_implant(self) -> None:
        g = self.g
        if not self._pmos_islands:
            return
        ybot = g.pmos_top - max(m.w for isl in self.p.islands if isl.kind == "p" for m in isl.seq[1::2])
        self.cv.box("pSD", 0, snap(ybot - g.psd_pgate), self.W, g.psd_top)

    # ---- routing ------------------------------------------------------
    def routes(self) -> None:
        cv, g = self.cv, self.g
        for net, x, y1, y2 in self.p.m1:
            self._m1(net, f"Metal1 line x={x} y={y1}..{y2}", x - g.m1_w / 2, y1, x + g.m1_w / 2, y2)
        for net, x, y in self.p.via1:
            cv.square("Via1", x, y, g.v1)
            hx = g.v1 / 2 + g.v1_side
            hy = g.v1 / 2 + g.m1_end
            self._m1(net, f"Via1 pad at ({x}, {y})", x - hx, y - hy, x + hx, y + hy)
        for net, y, x1, x2 in self.p.m2:
            cv.box("Metal2", x1, y - g.m2_w / 2, x2, y + g.m2_w / 2)
        for net, x, y in self.p.via2:
            cv.square("Via2", x, y, g.v2)
        for net, x, y1, y2 in self.p.m3:
            cv.box("Metal3", x - g.m3_w / 2, y1, x + g.m3_w / 2, y2)

    def pins(self) -> dict:
        cv, g, W, H = self.cv, self.g, self.W, self.H
        hr = g.rail_w / 2
        pins = {self.ground: ("Metal1", (0.0, -hr, W, hr)), self.power: ("Metal1", (0.0, H - hr, W, H + hr))}
        for net, layer, x1, y1, x2, y2 in self.p.pins:
            pins[net] = (layer, (x1, y1, x2, y2))
        for net in sorted(pins):
            layer, (x1, y1, x2, y2) = pins[net]
            cv.box(layer + ".pin", x1, y1, x2, y2)
            cv.text(layer + ".text", net, snap((x1 + x2) / 2), snap((y1 + y2) / 2))
        for net, layer, x, y in self.p.labels:
            cv.text(layer, net, x, y)
        return pins


def draw_plan(plan: CellPlan, tech, rules: Rules, power: str, ground: str) -> tuple[Canvas, dict, dict]:
    """Draw a plan whose devices all carry widths; ``power``/``ground`` name
    the supply nets (the cell's power and ground pins)."""
    g = make_geometry(tech, rules)
    W = plan.width
    if abs(W / g.col - round(W / g.col)) > 1e-6:
        raise ItselError(f"{plan.name}: width {W} is not a multiple of {g.col}")
    if plan.islands and plan.pitch < 2 * max(g.sd_half + g.poly_act + g.cont / 2 + g.poly_cont,
                                              g.m1_w / 2 + g.m1_sp + g.v1 / 2 + g.v1_side) - 1e-9:
        raise ItselError(f"{plan.name}: pitch {plan.pitch} below what contacts and pads need")
    if not power or not ground or power == ground:
        raise ItselError(f"{plan.name}: needs two distinct supply nets, not {power!r}/{ground!r}")
    cv = Canvas.new(tech, plan.name)
    d = _Drawer(cv, g, plan, power, ground)
    d.frame()
    for isl in plan.islands:
        d.island(isl)
    d.pmos_implant()
    d.routes()
    check_metal1_spacing(plan.name, d.m1s, g.m1_sp)
    check_connected(plan, d.m1s, g)
    check_metal1_area(plan.name, d.m1s, g.m1_area)
    pins = d.pins()
    cv.merge_layers()
    meta = {"sd_contacts": d.sd_contacts, "devices": d.devices}
    return cv, pins, meta


def m2_adjacency(plan: CellPlan, track: float) -> list[tuple[str, str, float]]:
    """Metal2 wires of different nets on neighbouring tracks (centres one
    ``track`` apart) that run side by side: (net, net, overlap length um),
    nets in name order, summed per pair, sorted.  The wiring-capacitance
    plan: a storage node should have few such neighbours."""
    out: dict[tuple[str, str], float] = {}
    wires = sorted(plan.m2)
    for i, (n1, y1, a1, b1) in enumerate(wires):
        for n2, y2, a2, b2 in wires[i + 1:]:
            if n1 == n2 or abs(abs(y1 - y2) - track) > 1e-6:
                continue
            ov = min(b1, b2) - max(a1, a2)
            if ov > 1e-6:
                key = tuple(sorted((n1, n2)))
                out[key] = round(out.get(key, 0.0) + ov, 6)
    return sorted((a, b, v) for (a, b), v in out.items())


def build_layout(cell, tech, out_dir: Path, kit_rules: dict | None = None) -> LayoutResult:
    """Draw ``cell`` (a CellSpec) from its layout script, with every device
    width taken from the cell's CDL; write out_dir/<cell>.gds (top cell = cell
    name) and out_dir/<cell>.nets.json."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    rules = Rules(tech, kit_rules)
    geom = make_geometry(tech, rules)
    devices = cdl_devices(cell.cdl, cell.name) if cell.cdl.is_file() else {}
    for name, (kind, w) in sorted(devices.items()):
        check_device_width(geom, kind, name, w)
    power, ground = cell.pin_by_role("power"), cell.pin_by_role("ground")
    plan = load_plan(cell.layout_script, PlanInput(geom, cell.name, devices, power, ground))
    if plan.name != cell.name:
        raise ItselError(f"{cell.layout_script}: plan is for {plan.name}, not {cell.name}")
    if cell.cdl.is_file():
        check_plan_against_cdl(plan, cell.cdl, cell.name, float(tech.GATE_LENGTH))
    plan = fill_widths(plan, devices)
    cv, pins, meta = draw_plan(plan, tech, rules, power, ground)
    missing = [p for p in cell.pin_names if p not in pins]
    if missing:
        raise ItselError(f"{cell.name}: layout has no pin for {', '.join(missing)}")
    gds = out_dir / f"{cell.name}.gds"
    write_gds(cv.layout, gds)
    labels: dict[str, list] = {}
    for net in sorted(pins):
        layer, (x1, y1, x2, y2) = pins[net]
        labels.setdefault(net, []).append({"layer": layer + ".text", "x": snap((x1 + x2) / 2),
                                           "y": snap((y1 + y2) / 2)})
    for net, layer, x, y in plan.labels:
        labels.setdefault(net, []).append({"layer": layer, "x": x, "y": y})
    nets = {
        "cell": cell.name,
        "generator": GENERATOR,
        "width": plan.width,
        "height": geom.height,
        "labels": {k: labels[k] for k in sorted(labels)},
        "pins": {k: {"layer": v[0], "box": list(v[1])} for k, v in sorted(pins.items())},
        "sd_contacts": {k: meta["sd_contacts"][k] for k in sorted(meta["sd_contacts"])},
        "m2_adjacent": [list(x) for x in m2_adjacency(plan, geom.track)],
        "devices": meta["devices"],
    }
    nj = out_dir / f"{cell.name}.nets.json"
    nj.write_text(json.dumps(nets, indent=1, sort_keys=False) + "\n")
    notes = list(plan.notes)
    if rules.from_kit:
        notes.append("rules read from the kit DRC JSON (not in the tech file): "
                     + ", ".join(sorted(rules.from_kit)))
    return LayoutResult(gds=gds, top=cell.name, width=plan.width, height=geom.height,
                        generator=GENERATOR, pins=pins, notes=notes, nets_json=nj)
