"""Drawing primitives and the slice geometry derived from kit rules.

Every number here comes from ``tech.rule(...)`` (the ITSEL tech file) or, for a
rule the tech file does not state yet, from the kit's DRC JSON
(``Kit.drc_rules()``, keys like ``Cnt_e``); :class:`Rules` records which ones
came from the kit so the build notes can name them.  Lengths in um; shapes are
snapped to the manufacturing grid (``tech.GRID``) and stored in dbu 0.001.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from ..errors import ItselError

DBU = 0.001
# Slice constant (not a device's width): the NMOS band, i.e. the tallest NMOS
# the ring plan leaves room for.  The NMOS gate contacts and the ptap ring's
# top strip sit above it in every cell, so cells abut whatever their widths.
NMOS_W_MAX = 0.74


class Rules:
    """Rule values by kit name ('M1.b'): tech file first, then the kit JSON."""

    def __init__(self, tech, kit_rules: dict[str, float] | None = None):
        self.tech = tech
        self._kit = kit_rules
        self.from_kit: set[str] = set()

    def _kit_rules(self) -> dict[str, float]:
        if self._kit is None:
            from ..kit import Kit

            self._kit = Kit.find().drc_rules()
        return self._kit

    def __call__(self, name: str) -> float:
        if name in self.tech.rules:
            return self.tech.rule(name)
        kit = self._kit_rules()
        key = name.replace(".", "_")
        if key not in kit:
            head, _, tail = name.partition(".")
            if head[:1] in ("M", "V") and head[1:].isdigit() and int(head[1:]) >= 2:
                key = head[0] + "n_" + tail.replace(".", "_")
        if key not in kit:
            raise ItselError(f"rule {name} is neither in {self.tech.path} nor in the kit DRC JSON")
        self.from_kit.add(name)
        return float(kit[key])


def snap(v: float, grid: float = 0.005) -> float:
    return round(round(v / grid) * grid, 6)


def snap_up(v: float, grid: float = 0.005) -> float:
    return round(math.ceil(v / grid - 1e-6) * grid, 6)


@dataclass(frozen=True)
class Geometry:
    """Vertical plan of the 5.04 um slice and device-level dimensions (um)."""

    height: float
    col: float  # 0.48 column pitch
    track: float  # 0.42 Metal2 track pitch (offset track/2)
    rail_w: float
    tap_w: float
    ring_w: float
    # device dimensions
    gate_l: float
    cont: float
    cont_sp: float
    cont_act: float  # Activ enclosure of Cont
    cont_gate: float  # Cont on Activ to gate
    cont_poly_act: float  # Cont on GatPoly to Activ
    poly_cont: float  # GatPoly enclosure of Cont
    poly_ext: float  # gate end cap
    poly_act: float  # field poly to Activ
    act_sp: float
    m1_w: float
    m1_sp: float
    m1_end: float  # M1 end-cap over Cont / Via1
    m1_area: float  # M1.d minimum area (um2)
    v1: float
    v1_side: float  # M1 side enclosure of Via1
    m2_w: float
    m2_sp: float
    m2_end: float
    m2_area: float  # M2.d minimum area (um2)
    v2: float
    m3_w: float
    m3_sp: float
    m3_end: float
    m3_clear: float  # a vertical Metal3 pin ends this far from the top / bottom edges (rail via stacks)
    psd_act_p: float  # pSD over p+ Activ in PWell (ptap)
    psd_act_nw: float  # pSD over p+ Activ in NWell
    psd_n_sp: float  # pSD to n+ Activ in PWell
    psd_ntap_sp: float  # pSD to n+ Activ in NWell
    psd_pgate: float  # pSD over PFET gate
    psd_ngate: float  # pSD to NFET gate
    psd_w: float
    psd_sp: float
    nw_pact: float  # NWell over p+ Activ
    nw_ntap: float  # NWell over ntap
    nw_ptap: float  # NWell to ptap
    grid: float
    nmos_w_max: float = NMOS_W_MAX  # NMOS band (slice constant)

    # ---- derived vertical plan -----------------------------------------
    @property
    def sd_half(self) -> float:
        """Activ beyond a contact-column centre (contact half + Cnt.c)."""
        return self.cont / 2 + self.cont_act

    @property
    def pitch_min(self) -> float:
        """Contacted gate pitch (Gat.a + 2 Cnt.f + Cnt.a)."""
        return self.gate_l + 2 * self.cont_gate + self.cont

    @property
    def nmos_y0(self) -> float:
        a = self.tap_w / 2 + self.psd_act_p + self.psd_ngate
        b = self.tap_w / 2 + self.poly_act + self.poly_ext
        return snap_up(max(a, b))

    def nmos_top(self, wmax: float) -> float:
        return snap(self.nmos_y0 + wmax)

    def npad_cy(self, wmax: float) -> float:
        """Centre of the NMOS gate contacts (above the NMOS islands)."""
        return snap(self.nmos_top(wmax) + self.cont_poly_act + self.cont / 2)

    def ring_y0(self, wmax: float) -> float:
        pad_top = self.npad_cy(wmax) + self.cont / 2 + self.poly_cont
        a = pad_top + self.poly_act
        b = self.nmos_top(wmax) + self.psd_ngate + self.psd_act_p
        return snap_up(max(a, b))

    def ring_y1(self, wmax: float) -> float:
        return snap(self.ring_y0(wmax) + self.ring_w)

    def nwell_y0(self, wmax: float) -> float:
        return snap_up(max(self.ring_y1(wmax) + self.nw_ptap, self.height / 2))

    @property
    def pmos_top(self) -> float:
        a = self.height - self.tap_w / 2 - self.psd_ntap_sp - self.psd_pgate
        b = self.height - self.tap_w / 2 - self.act_sp
        return snap(min(a, b))

    def ppad_cy(self, w: float) -> float:
        return snap(self.pmos_top - w - self.cont_poly_act - self.cont / 2)

    @property
    def psd_top(self) -> float:
        return snap(self.pmos_top + self.psd_pgate)

    @property
    def m1_min_len(self) -> float:
        """Length of a minimum-width Metal1 line that meets M1.d."""
        return snap_up(self.m1_area / self.m1_w)

    @property
    def m2_min_len(self) -> float:
        """Length of a minimum-width Metal2 wire that meets M2.d."""
        return snap_up(self.m2_area / self.m2_w)

    def track_y(self, i: int) -> float:
        return snap(self.track / 2 + i * self.track)

    def column_x(self, i: int) -> float:
        return snap(self.col / 2 + i * self.col)

    # ---- width-dependent device geometry (one place for plan and drawer) ---
    def sd_span(self, kind: str, w: float) -> tuple[float, float]:
        """Activ of a source/drain column next to devices of least width ``w``:
        NMOS from the band's bottom up, PMOS from the band's top down."""
        if kind == "n":
            return self.nmos_y0, snap(self.nmos_y0 + w)
        return snap(self.pmos_top - w), self.pmos_top

    def sd_contacts(self, kind: str, w: float) -> list[float]:
        return self.contacts(*self.sd_span(kind, w))

    def sd_metal(self, kind: str, w: float) -> tuple[float, float]:
        """Metal1 strap over a source/drain column's contacts (y extent)."""
        cys = self.sd_contacts(kind, w)
        hm = self.cont / 2 + self.m1_end
        return snap(cys[0] - hm), snap(cys[-1] + hm)

    def gate_cy(self, kind: str, w: float) -> float:
        """Centre of a gate's contact: NMOS above the NMOS band (fixed), PMOS
        below its own Activ (moves with the width)."""
        return self.npad_cy(self.nmos_w_max) if kind == "n" else self.ppad_cy(w)

    def gate_metal(self, kind: str, w: float) -> tuple[float, float]:
        """Metal1 on a gate contact (y extent)."""
        cy = self.gate_cy(kind, w)
        hm = self.cont / 2 + self.m1_end
        return snap(cy - hm), snap(cy + hm)

    def contacts(self, y0: float, y1: float) -> list[float]:
        """Centres of as many contacts as fit in [y0, y1] (Activ edges), centred."""
        lo, hi = y0 + self.cont_act, y1 - self.cont_act
        n = int(math.floor((hi - lo + self.cont_sp) / (self.cont + self.cont_sp) + 1e-9))
        if n < 1:
            raise ItselError(f"no room for a contact between y={y0} and y={y1}")
        span = n * self.cont + (n - 1) * self.cont_sp
        start = snap(lo + (hi - lo - span) / 2)
        return [snap(start + self.cont / 2 + k * (self.cont + self.cont_sp)) for k in range(n)]


def make_geometry(tech, rules: Rules) -> Geometry:
    r = rules
    return Geometry(
        height=float(tech.CELL_HEIGHT), col=float(tech.COLUMN_PITCH), track=float(tech.TRACK_PITCH),
        rail_w=float(tech.RAIL_WIDTH), tap_w=float(tech.TAP_ACTIV_WIDTH), ring_w=float(tech.RING_ACTIV_WIDTH),
        gate_l=float(tech.GATE_LENGTH), cont=r("Cnt.a"), cont_sp=r("Cnt.b"), cont_act=r("Cnt.c"),
        cont_gate=r("Cnt.f"), cont_poly_act=r("Cnt.e"), poly_cont=r("Cnt.d"), poly_ext=r("Gat.c"),
        poly_act=r("Gat.d"), act_sp=r("Act.b"), m1_w=r("M1.a"), m1_sp=r("M1.b"), m1_end=r("M1.c1"), m1_area=r("M1.d"),
        v1=r("V1.a"), v1_side=r("V1.c"), m2_w=r("M2.a"), m2_sp=r("M2.b"), m2_end=r("M2.c1"), m2_area=r("M2.d"),
        v2=r("V2.a"), m3_w=r("M3.a"), m3_sp=r("M3.b"), m3_end=r("M3.c1"),
        m3_clear=float(tech.CLOCK_END_Y), psd_act_p=r("pSD.c1"), psd_act_nw=r("pSD.c"), psd_n_sp=r("pSD.d"), psd_ntap_sp=r("pSD.d1"),
        psd_pgate=r("pSD.i"), psd_ngate=r("pSD.j"), psd_w=r("pSD.a"), psd_sp=r("pSD.b"),
        nw_pact=r("NW.c"), nw_ntap=r("NW.e"), nw_ptap=r("NW.f"), grid=float(tech.GRID),
    )


@dataclass
class Canvas:
    """A klayout.db cell plus layer lookup by the tech's layer names."""

    layout: db.Layout
    cell: db.Cell
    tech: object
    _idx: dict = field(default_factory=dict)

    @classmethod
    def new(cls, tech, name: str) -> "Canvas":
        ly = db.Layout()
        ly.dbu = DBU
        c = ly.create_cell(name)
        cv = cls(ly, c, tech)
        for lname in sorted(tech.layers):
            cv.layer(lname)
        return cv

    def layer(self, name: str) -> int:
        if name not in self._idx:
            if name not in self.tech.layers:
                raise ItselError(f"layer {name} is not in the tech file's LAYERS")
            ln, dt = self.tech.layers[name]
            self._idx[name] = self.layout.layer(ln, dt)
        return self._idx[name]

    @staticmethod
    def dbox(x1: float, y1: float, x2: float, y2: float) -> db.Box:
        return db.Box(int(round(min(x1, x2) / DBU)), int(round(min(y1, y2) / DBU)),
                      int(round(max(x1, x2) / DBU)), int(round(max(y1, y2) / DBU)))

    def box(self, lname: str, x1: float, y1: float, x2: float, y2: float) -> None:
        self.cell.shapes(self.layer(lname)).insert(self.dbox(x1, y1, x2, y2))

    def square(self, lname: str, cx: float, cy: float, size: float) -> None:
        h = size / 2
        self.box(lname, cx - h, cy - h, cx + h, cy + h)

    def text(self, lname: str, s: str, x: float, y: float) -> None:
        t = db.Text(s, db.Trans(int(round(x / DBU)), int(round(y / DBU))))
        t.size = 200
        self.cell.shapes(self.layer(lname)).insert(t)

    def merge_layers(self) -> None:
        """Merge each drawing layer (not texts) into non-overlapping polygons,
        in a fixed order, so the GDS is canonical."""
        for lname in sorted(self._idx):
            if lname.endswith(".text"):
                continue
            li = self._idx[lname]
            sh = self.cell.shapes(li)
            reg = db.Region(sh)
            if lname == "Cont" or lname.startswith("Via"):
                reg = db.Region(sorted(reg.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)))
            else:
                reg.merge()
            sh.clear()
            polys = sorted((p for p in reg.each()),
                           key=lambda p: (p.bbox().bottom, p.bbox().left, p.bbox().top, p.bbox().right))
            for p in polys:
                if p.is_box():
                    sh.insert(p.bbox())
                else:
                    sh.insert(p)


def write_gds(layout: db.Layout, path) -> None:
    """Deterministic GDS: no time stamps, fixed library name."""
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.gds2_libname = "ITSEL"
    layout.write(str(path), opt)
