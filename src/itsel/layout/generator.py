"""ITSEL's deterministic klayout.db layout generator.

A cell's layout script (``cells/<cell>/layout.py``) defines ``plan(g)`` that
returns a :class:`CellPlan`: explicit placements (islands of transistors with
the x of their first source/drain column) and routing as data (Metal1 lines,
Via1, Metal2 wires on tracks, Via2, Metal3, pins, labels).  This module turns a
plan into shapes.  The slice frame (rails, ptap rings, ntap, NWell, implants)
is drawn here from the slice geometry, so every cell of the slice matches at
its edges:

* VSS/VDD Metal1 rails centred on y=0 / y=H; contacted ptap strip under VSS,
  contacted ntap strip under VDD (both tie the cell for LVS and latch-up);
* ptap ring: bottom strip, top strip above the NMOS band, vertical segments
  straddling both cell edges (shared on abutment) and between NMOS islands;
* PMOS band in NWell with one pSD band from edge to edge.
"""
from __future__ import annotations

import json
import runpy
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import ItselError
from .primitives import Canvas, Geometry, Rules, make_geometry, snap, write_gds

GENERATOR = "klayout.db"
NMOS_W_MAX = 0.74  # slice constant: tallest NMOS the ring plan leaves room for


# ---------------------------------------------------------------- plan data
@dataclass(frozen=True)
class Mos:
    name: str  # instance name in the CDL (MN0 ...)
    gate: str  # gate net
    w: float  # width (um)


@dataclass(frozen=True)
class Island:
    kind: str  # "n" (NMOS, inside a ptap ring) | "p" (PMOS, in NWell)
    x: float  # x of the first source/drain column
    seq: tuple  # net, Mos, net, Mos, ..., net


@dataclass(frozen=True)
class CellPlan:
    name: str
    width: float
    pitch: float = 0.0  # source/drain column to next source/drain column
    islands: tuple = ()
    ring_x: tuple = ()  # centres of interior vertical ring segments
    ptap_fill: bool = False  # fill the NMOS band with ptap (tap/end-cap cells)
    edges: tuple = ("left", "right")  # cell edges that carry a straddling ring segment
    m1: tuple = ()  # (net, x, y1, y2): vertical Metal1 lines of width M1.a
    via1: tuple = ()  # (net, x, y)
    m2: tuple = ()  # (net, y, x1, x2): horizontal Metal2 wires (metal extents)
    via2: tuple = ()  # (net, x, y)
    m3: tuple = ()  # (net, x, y1, y2): vertical Metal3 lines (metal extents)
    pins: tuple = ()  # (net, layer, x1, y1, x2, y2)
    labels: tuple = ()  # (net, text layer, x, y) for internal nets
    interlocks: dict = field(default_factory=dict)  # name -> cut box (damage tests)
    notes: tuple = ()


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


# ---------------------------------------------------------------- helpers
def load_plan(script: Path, g: Geometry) -> CellPlan:
    if not Path(script).is_file():
        raise ItselError(f"no layout script {script}")
    ns = runpy.run_path(str(script))
    if "plan" not in ns:
        raise ItselError(f"{script} defines no plan(g)")
    p = ns["plan"](g)
    if not isinstance(p, CellPlan):
        raise ItselError(f"{script}: plan(g) must return a CellPlan")
    return p


class _Drawer:
    def __init__(self, cv: Canvas, g: Geometry, plan: CellPlan):
        self.cv, self.g, self.p = cv, g, plan
        self.W = plan.width
        self.H = g.height
        self.sd_contacts: dict[str, list] = {}
        self.devices: list[dict] = []
        self._pmos_islands: list[tuple] = []

    # ---- slice frame --------------------------------------------------
    def frame(self) -> None:
        cv, g, W, H = self.cv, self.g, self.W, self.H
        hr, ht, hg = g.rail_w / 2, g.tap_w / 2, g.ring_w / 2
        cv.box("prBoundary", 0, 0, W, H)
        cv.box("Metal1", 0, -hr, W, hr)
        cv.box("Metal1", 0, H - hr, W, H + hr)
        # ptap strip under VSS (runs under the edge segments) and ntap strip under VDD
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
        y0, y1 = g.ring_y0(NMOS_W_MAX), g.ring_y1(NMOS_W_MAX)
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
        cv.box("NWell", -nw, g.nwell_y0(NMOS_W_MAX), W + nw, H + ht + nw)

    # ---- transistors --------------------------------------------------
    def island(self, isl: Island) -> None:
        cv, g = self.cv, self.g
        seq = isl.seq
        if len(seq) < 3 or len(seq) % 2 == 0:
            raise ItselError(f"island at x={isl.x}: sequence must be net, Mos, net, ...")
        half = self.p.pitch / 2
        sdh = g.sd_half
        n = isl.kind == "n"
        ytop = g.pmos_top
        y0n = g.nmos_y0

        def dev_y(w):
            return (y0n, y0n + w) if n else (ytop - w, ytop)

        nets = seq[0::2]
        mos = seq[1::2]
        for m in mos:
            if n and m.w > NMOS_W_MAX + 1e-9:
                raise ItselError(f"{m.name}: NMOS w={m.w} um is taller than the slice's NMOS band "
                                 f"({NMOS_W_MAX} um)")
            if not n and ytop - m.w - g.nw_pact < g.nwell_y0(NMOS_W_MAX) - 1e-9:
                raise ItselError(f"{m.name}: PMOS w={m.w} um does not fit in the NWell band")
        xs = [snap(isl.x + k * half) for k in range(len(seq))]
        # Activ: one rectangle per device, from its left to its right S/D column
        for i, m in enumerate(mos):
            a, b = dev_y(m.w)
            cv.box("Activ", xs[2 * i] - sdh, a, xs[2 * i + 2] + sdh, b)
            self.devices.append({"name": m.name, "kind": isl.kind, "gate": m.gate, "w": m.w,
                                 "x": xs[2 * i + 1]})
        # gates with their contact pads
        for i, m in enumerate(mos):
            x = xs[2 * i + 1]
            a, b = dev_y(m.w)
            hp = g.cont / 2 + g.poly_cont
            if n:
                cy = g.npad_cy(NMOS_W_MAX)
                cv.box("GatPoly", x - g.gate_l / 2, a - g.poly_ext, x + g.gate_l / 2, cy)
            else:
                cy = g.ppad_cy(m.w)
                cv.box("GatPoly", x - g.gate_l / 2, cy, x + g.gate_l / 2, b + g.poly_ext)
            cv.box("GatPoly", x - hp, cy - hp, x + hp, cy + hp)
            cv.square("Cont", x, cy, g.cont)
            hm = g.cont / 2 + g.m1_end
            cv.box("Metal1", x - g.m1_w / 2, cy - hm, x + g.m1_w / 2, cy + hm)
        # source/drain contacts and Metal1 straps
        for k, net in enumerate(nets):
            x = xs[2 * k]
            ws = [mos[j].w for j in (k - 1, k) if 0 <= j < len(mos)]
            a, b = dev_y(min(ws))
            cys = g.contacts(a, b)
            for cy in cys:
                cv.square("Cont", x, cy, g.cont)
            lo = cys[0] - g.cont / 2 - g.m1_end
            hi = cys[-1] + g.cont / 2 + g.m1_end
            if n and net == "VSS":
                lo = 0.0
            if not n and net == "VDD":
                hi = self.H
            cv.box("Metal1", x - g.m1_w / 2, lo, x + g.m1_w / 2, hi)
            if net not in ("VSS", "VDD"):
                box = [snap(x - g.cont / 2), snap(cys[0] - g.cont / 2), snap(x + g.cont / 2),
                       snap(cys[-1] + g.cont / 2)]
                self.sd_contacts.setdefault(net, []).append({"kind": isl.kind, "box": box})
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
            cv.box("Metal1", x - g.m1_w / 2, y1, x + g.m1_w / 2, y2)
        for net, x, y in self.p.via1:
            cv.square("Via1", x, y, g.v1)
            hx = g.v1 / 2 + g.v1_side
            hy = g.v1 / 2 + g.m1_end
            cv.box("Metal1", x - hx, y - hy, x + hx, y + hy)
        for net, y, x1, x2 in self.p.m2:
            cv.box("Metal2", x1, y - g.m2_w / 2, x2, y + g.m2_w / 2)
        for net, x, y in self.p.via2:
            cv.square("Via2", x, y, g.v2)
        for net, x, y1, y2 in self.p.m3:
            cv.box("Metal3", x - g.m3_w / 2, y1, x + g.m3_w / 2, y2)

    def pins(self) -> dict:
        cv, g, W, H = self.cv, self.g, self.W, self.H
        hr = g.rail_w / 2
        pins = {"VSS": ("Metal1", (0.0, -hr, W, hr)), "VDD": ("Metal1", (0.0, H - hr, W, H + hr))}
        for net, layer, x1, y1, x2, y2 in self.p.pins:
            pins[net] = (layer, (x1, y1, x2, y2))
        for net in sorted(pins):
            layer, (x1, y1, x2, y2) = pins[net]
            cv.box(layer + ".pin", x1, y1, x2, y2)
            cv.text(layer + ".text", net, snap((x1 + x2) / 2), snap((y1 + y2) / 2))
        for net, layer, x, y in self.p.labels:
            cv.text(layer, net, x, y)
        return pins


def draw_plan(plan: CellPlan, tech, rules: Rules) -> tuple[Canvas, dict, dict]:
    g = make_geometry(tech, rules)
    W = plan.width
    if abs(W / g.col - round(W / g.col)) > 1e-6:
        raise ItselError(f"{plan.name}: width {W} is not a multiple of {g.col}")
    if plan.islands and plan.pitch < 2 * max(g.sd_half + g.poly_act + g.cont / 2 + g.poly_cont,
                                              g.m1_w / 2 + g.m1_sp + g.v1 / 2 + g.v1_side) - 1e-9:
        raise ItselError(f"{plan.name}: pitch {plan.pitch} below what contacts and pads need")
    cv = Canvas.new(tech, plan.name)
    d = _Drawer(cv, g, plan)
    d.frame()
    for isl in plan.islands:
        d.island(isl)
    d.pmos_implant()
    d.routes()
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


def check_plan_against_cdl(plan: CellPlan, cdl_path: Path, cell: str, gate_l: float) -> None:
    """Every CDL transistor is placed exactly once, with its type, gate net,
    width and source/drain nets (either order); nothing else is placed."""
    from ..cdl import load_cell_cdl

    sub = load_cell_cdl(cdl_path, cell)
    want = {d.name: d for d in sub.devices}
    seen: set[str] = set()
    errs: list[str] = []
    for isl in plan.islands:
        for i, m in enumerate(isl.seq[1::2]):
            left, right = isl.seq[2 * i], isl.seq[2 * i + 2]
            d = want.get(m.name)
            if d is None:
                errs.append(f"{m.name} is not in the CDL")
                continue
            if m.name in seen:
                errs.append(f"{m.name} placed twice")
            seen.add(m.name)
            if d.is_nmos != (isl.kind == "n"):
                errs.append(f"{m.name}: wrong device type")
            if d.g != m.gate:
                errs.append(f"{m.name}: gate {m.gate}, CDL says {d.g}")
            if abs(d.w * 1e6 - m.w) > 1e-6:
                errs.append(f"{m.name}: w={m.w} um, CDL says {d.w * 1e6:.3f} um")
            if sorted((left, right)) != sorted((d.d, d.s)):
                errs.append(f"{m.name}: source/drain {left},{right}, CDL says {d.d},{d.s}")
            if abs(d.l * 1e6 - gate_l) > 1e-6:
                errs.append(f"{m.name}: l={d.l * 1e6:.3f} um, the slice draws {gate_l} um")
    missing = sorted(set(want) - seen)
    if missing:
        errs.append("not placed: " + ", ".join(missing))
    if errs:
        raise ItselError(f"{cell}: layout plan disagrees with {cdl_path}: " + "; ".join(errs))


def build_layout(cell, tech, out_dir: Path, kit_rules: dict | None = None) -> LayoutResult:
    """Draw ``cell`` (a CellSpec) from its layout script; write
    out_dir/<cell>.gds (top cell = cell name) and out_dir/<cell>.nets.json."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    rules = Rules(tech, kit_rules)
    g = make_geometry(tech, rules)
    plan = load_plan(cell.layout_script, g)
    if plan.name != cell.name:
        raise ItselError(f"{cell.layout_script}: plan is for {plan.name}, not {cell.name}")
    if cell.cdl.is_file():
        check_plan_against_cdl(plan, cell.cdl, cell.name, float(tech.GATE_LENGTH))
    cv, pins, meta = draw_plan(plan, tech, rules)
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
        "height": g.height,
        "labels": {k: labels[k] for k in sorted(labels)},
        "pins": {k: {"layer": v[0], "box": list(v[1])} for k, v in sorted(pins.items())},
        "sd_contacts": {k: meta["sd_contacts"][k] for k in sorted(meta["sd_contacts"])},
        "interlocks": {k: list(v) for k, v in sorted(plan.interlocks.items())},
        "m2_adjacent": [list(x) for x in m2_adjacency(plan, g.track)],
        "devices": meta["devices"],
    }
    nj = out_dir / f"{cell.name}.nets.json"
    nj.write_text(json.dumps(nets, indent=1, sort_keys=False) + "\n")
    notes = list(plan.notes)
    if rules.from_kit:
        notes.append("rules read from the kit DRC JSON (not in the tech file): "
                     + ", ".join(sorted(rules.from_kit)))
    return LayoutResult(gds=gds, top=cell.name, width=plan.width, height=g.height,
                        generator=GENERATOR, pins=pins, notes=notes, nets_json=nj)
