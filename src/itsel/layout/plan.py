"""Cell plans as data, and what a plan is given.

A cell's layout script (``cells/<cell>/layout.py``) defines ``plan(g)``:
``g`` is a :class:`PlanInput` (the slice geometry, the cell's CDL
transistors with their widths, the supply nets from the cell's power/ground
roles) and the result a :class:`CellPlan` (islands of ``Mos(name, gate)``
placed by CDL instance name, and routing as data).  Widths are never written
in a plan: :func:`fill_widths` gives each Mos its CDL width,
:func:`check_device_width` refuses, naming the device, a width the slice
cannot hold, and itsel.layout.plancheck one that the plan's routing cannot
(a short, an open or a Metal1 piece under M1.d, naming shapes and devices).
"""
from __future__ import annotations

import runpy
from dataclasses import dataclass, replace
from pathlib import Path

from ..errors import ItselError
from .primitives import Geometry, snap


# ---------------------------------------------------------------- plan data
@dataclass(frozen=True)
class Mos:
    name: str  # instance name in the CDL
    gate: str  # gate net
    w: float | None = None  # width (um); None: the CDL's, filled in by the generator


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
    notes: tuple = ()


# ---------------------------------------------------------------- plan input
def cdl_devices(cdl_path: Path, cell: str) -> dict[str, tuple[str, float]]:
    """The CDL's transistors: instance name -> ("n" | "p", width in um)."""
    from ..cdl import load_cell_cdl

    sub = load_cell_cdl(cdl_path, cell)
    return {d.name: ("n" if d.is_nmos else "p", round(d.w * 1e6, 6)) for d in sub.devices}


def check_device_width(g: Geometry, kind: str, name: str, w: float) -> None:
    """A width the slice can hold: on the grid, one contact row wide, an NMOS
    inside the NMOS band, a PMOS inside the NWell band (NW.c)."""
    what = "NMOS" if kind == "n" else "PMOS"
    wmin = snap(g.cont + 2 * g.cont_act)
    if abs(w / g.grid - round(w / g.grid)) > 1e-6:
        raise ItselError(f"{name}: {what} w={w} um is not on the {g.grid} um grid")
    if w < wmin - 1e-9:
        raise ItselError(f"{name}: {what} w={w} um is narrower than one source/drain contact row "
                         f"needs ({wmin} um)")
    if kind == "n" and w > g.nmos_w_max + 1e-9:
        raise ItselError(f"{name}: NMOS w={w} um is taller than the slice's NMOS band "
                         f"({g.nmos_w_max} um)")
    wp = snap(g.pmos_top - g.nw_pact - g.nwell_y0(g.nmos_w_max))
    if kind == "p" and w > wp + 1e-9:
        raise ItselError(f"{name}: PMOS w={w} um does not fit in the NWell band (at most {wp} um)")


class PlanInput:
    """What a layout script's ``plan(g)`` is given: every field and method of
    the slice :class:`Geometry`, plus the cell's CDL transistors (widths by
    instance name) and its supply nets (from the power and ground roles).

    ``g.w(name)`` is a device's CDL width; ``g.strap(island, k)`` the Metal1
    strap over source/drain column k of an island and ``g.gate_m1(name)`` the
    Metal1 on a device's gate contact, both exactly as the generator draws
    them for the CDL's widths."""

    def __init__(self, geometry: Geometry, cell: str, devices: dict, power: str, ground: str):
        self.geometry = geometry
        self.cell = cell
        self.devices = dict(devices)  # name -> (kind, w um)
        self.power = power
        self.ground = ground

    def __getattr__(self, attr):
        if attr == "geometry":
            raise AttributeError(attr)
        return getattr(self.geometry, attr)

    def _dev(self, name: str) -> tuple[str, float]:
        if name not in self.devices:
            raise ItselError(f"{self.cell}: the layout plan names {name}, which its CDL does not have")
        return self.devices[name]

    def w(self, name: str) -> float:
        return self._dev(name)[1]

    def _width(self, m: Mos) -> float:
        return m.w if m.w is not None else self.w(m.name)

    def strap(self, island: Island, k: int) -> tuple[float, float]:
        mos = island.seq[1::2]
        adj = [mos[j] for j in (k - 1, k) if 0 <= j < len(mos)]
        if not adj:
            raise ItselError(f"{self.cell}: island at x={island.x} has no source/drain column {k}")
        for m in adj:
            check_device_width(self.geometry, island.kind, m.name, self._width(m))
        return self.geometry.sd_metal(island.kind, min(self._width(m) for m in adj))

    def gate_m1(self, name: str) -> tuple[float, float]:
        kind, w = self._dev(name)
        check_device_width(self.geometry, kind, name, w)
        return self.geometry.gate_metal(kind, w)


def load_plan(script: Path, g) -> CellPlan:
    if not Path(script).is_file():
        raise ItselError(f"no layout script {script}")
    ns = runpy.run_path(str(script))
    if "plan" not in ns:
        raise ItselError(f"{script} defines no plan(g)")
    p = ns["plan"](g)
    if not isinstance(p, CellPlan):
        raise ItselError(f"{script}: plan(g) must return a CellPlan")
    return p


def fill_widths(plan: CellPlan, devices: dict) -> CellPlan:
    """The plan with every Mos that carries no width given its CDL width."""
    islands = []
    for isl in plan.islands:
        seq = []
        for item in isl.seq:
            if isinstance(item, Mos) and item.w is None:
                if item.name not in devices:
                    raise ItselError(f"{plan.name}: {item.name} is placed but not in the CDL")
                item = replace(item, w=devices[item.name][1])
            seq.append(item)
        islands.append(replace(isl, seq=tuple(seq)))
    return replace(plan, islands=tuple(islands))


def check_plan_against_cdl(plan: CellPlan, cdl_path: Path, cell: str, gate_l: float) -> None:
    """Every CDL transistor is placed exactly once, with its type, gate net
    and source/drain nets (either order), and with the CDL's width where the
    plan states one (the generator fills in the others from this CDL);
    nothing else is placed."""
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
            if m.w is not None and abs(d.w * 1e6 - m.w) > 1e-6:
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
