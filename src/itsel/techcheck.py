"""`itsel tech check FILE`: prove each value of the tech file on the kit's own DRC.

For every rule value the tech file states (RULES) and for the ring/tap
constants (SLICE_CHECKS) a probe pair is drawn:

* at the value: the kit DRC must find nothing there;
* 5 nm past it (narrower / closer / less enclosure / shorter / smaller): the
  kit DRC must flag it with the rule under test.

All at-value probes go into one GDS and all past-value probes into another,
each probe in its own slot (SLOT_PITCH apart, with its own substrate tie and,
where p+ Activ sits in NWell, an NWell tie).  The two probe layouts go into
one kit DRC run side by side (itsel.signoff.run_drc_many: each gets the items
of its own run), so the kit DRC runs once per check (check_techs: once for
the checks of several tech files).  Violations are attributed to the layouts
and then to probes by location (the report database items carry their
geometry).  Each stated value is also compared with the kit's DRC JSON.  Any
disagreement makes the result not ok.
"""
from __future__ import annotations

import re

import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .errors import ItselError
from .kit import Kit
from .tech import Tech, load_tech

STEP = 5  # nm: how far past the value the second probe goes
SLOT_PITCH = 12000  # nm between probe slots
SLOT_COLS = 8
TOP = "ITSEL_TECH_PROBES"

Shape = tuple[str, tuple[int, int, int, int]]  # (kit layer name, box in nm)


# --------------------------------------------------------------------------
# result
# --------------------------------------------------------------------------
@dataclass
class TechCheckRow:
    name: str  # rule name (e.g. M1.b) or slice constant (e.g. RING_ACTIV_WIDTH)
    value: float | None  # value stated by the tech file (um or um2)
    kit_rule: str  # kit rule the value is checked with
    kit_json: float | None  # the kit's value for that rule (DRC JSON; else the maximal deck's text)
    at_result: str  # "clean" | "flagged: <rules>"
    past_result: str  # "flagged: <rules>" | "not flagged"
    ok: bool
    note: str = ""

    def as_list(self) -> list[str]:
        v = "-" if self.value is None else f"{self.value:g}"
        j = "-" if self.kit_json is None else f"{self.kit_json:g}"
        return [self.name, v, self.kit_rule, j, self.at_result, self.past_result,
                "ok" if self.ok else "FAIL", self.note]


@dataclass
class TechCheckResult:
    tech_path: Path
    rows: list[TechCheckRow] = field(default_factory=list)
    runtime_s: float = 0.0
    at_gds: Path | None = None
    past_gds: Path | None = None
    at_counts: dict[str, int] = field(default_factory=dict)
    past_counts: dict[str, int] = field(default_factory=dict)
    stray: list[str] = field(default_factory=list)  # violations outside every probe slot
    drc_runs: int = 0  # kit DRC runs behind at_counts and past_counts

    @property
    def ok(self) -> bool:
        return bool(self.rows) and all(r.ok for r in self.rows) and not self.stray

    @property
    def failed(self) -> list[TechCheckRow]:
        return [r for r in self.rows if not r.ok]


def format_table(result: TechCheckResult) -> str:
    head = ["name", "value", "kit rule", "kit value", "at value", "5 nm past", "result", "note"]
    rows = [head] + [r.as_list() for r in result.rows]
    widths = [max(len(r[i]) for r in rows) for i in range(len(head))]
    lines = ["  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip() for r in rows]
    lines.insert(1, "  ".join("-" * w for w in widths))
    for s in result.stray:
        lines.append(f"stray violation outside the probes: {s}")
    n_bad = len(result.failed)
    verdict = "OK" if result.ok else f"FAILED ({n_bad} row(s) disagree with the kit)"
    lines.append(f"tech check of {result.tech_path}: {verdict}; "
                 f"{len(result.rows)} rows, {result.runtime_s:.1f} s")
    return "\n".join(lines)


# --------------------------------------------------------------------------
# probe drawing (nm, slot-local coordinates; slots are 8 um of drawing room)
# --------------------------------------------------------------------------
class Ctx:
    """Values the probes need besides the one under test (from the tech file)."""

    def __init__(self, tech: Tech):
        self.tech = tech

    def nm(self, rule: str) -> int:
        return int(round(self.tech.rule(rule) * 1000))


def _b(x1, y1, x2, y2) -> tuple[int, int, int, int]:
    return (int(x1), int(y1), int(x2), int(y2))


def _cont_pad(c: Ctx, cx: int, cy: int, base: str, pad=(400, 400), m1=(260, 400)) -> list[Shape]:
    """A Cont centred at (cx, cy) on a `base` (GatPoly/Activ) pad, with a Metal1 pad."""
    a = c.nm("Cnt.a") // 2
    out = [("Cont", _b(cx - a, cy - a, cx + a, cy + a)),
           ("Metal1", _b(cx - m1[0] // 2, cy - m1[1] // 2, cx + m1[0] // 2, cy + m1[1] // 2))]
    if base:
        out.append((base, _b(cx - pad[0] // 2, cy - pad[1] // 2, cx + pad[0] // 2, cy + pad[1] // 2)))
    return out


def _ptap(c: Ctx, x: int, y: int) -> list[Shape]:
    """Substrate tie: p+ Activ 400 x 400 with pSD 100 around, one Cont, Metal1."""
    return (_cont_pad(c, x + 200, y + 200, "Activ", pad=(400, 400), m1=(320, 320))
            + [("pSD", _b(x - 100, y - 100, x + 500, y + 500))])


def _ntap(c: Ctx, x: int, y: int) -> list[Shape]:
    """NWell tie (caller provides the NWell): n+ Activ 400 x 400, one Cont, Metal1."""
    return _cont_pad(c, x + 200, y + 200, "Activ", pad=(400, 400), m1=(320, 320))


def _via_stack(c: Ctx, cx, cy, via: str, lo: str, hi: str, size: int, pad=400) -> list[Shape]:
    h = 95  # lower-left on grid whatever the size
    p = pad // 2
    return [(via, (cx - h, cy - h, cx + size - h, cy + size - h)),
            (lo, (cx - p, cy - p, cx + p, cy + p)), (hi, (cx - p, cy - p, cx + p, cy + p))]


def _width(layer: str) -> Callable[[Ctx, int], list[Shape]]:
    def draw(c: Ctx, v: int) -> list[Shape]:
        if layer == "Cont":
            a = 80  # lower-left stays on grid; the past cut is 5 nm smaller
            return ([("Cont", _b(2000 - a, 2000 - a, 2000 - a + v, 2000 - a + v)),
                     ("GatPoly", _b(1800, 1800, 2200, 2200)), ("Metal1", _b(1800, 1800, 2200, 2200))])
        if layer == "Via1":
            return _via_stack(c, 2000, 2000, "Via1", "Metal1", "Metal2", v)
        if layer == "Via2":
            return _via_stack(c, 2000, 2000, "Via2", "Metal2", "Metal3", v)
        length = 3000 if layer == "NWell" else 2000
        return [(layer, _b(2000, 1000, 2000 + v, 1000 + length))]
    return draw


def _space(layer: str) -> Callable[[Ctx, int], list[Shape]]:
    def draw(c: Ctx, v: int) -> list[Shape]:
        if layer == "Cont":
            a = c.nm("Cnt.a")
            x0, y0 = 2000, 2000
            pad = _b(x0 - 120, y0 - 120, x0 + 2 * a + v + 120, y0 + a + 120)
            return [("Cont", _b(x0, y0, x0 + a, y0 + a)), ("Cont", _b(x0 + a + v, y0, x0 + 2 * a + v, y0 + a)),
                    ("GatPoly", pad), ("Metal1", pad)]
        if layer in ("Via1", "Via2"):
            a = c.nm("V1.a" if layer == "Via1" else "V2.a")
            lo, hi = ("Metal1", "Metal2") if layer == "Via1" else ("Metal2", "Metal3")
            x0, y0 = 2000, 2000
            pad = _b(x0 - 100, y0 - 100, x0 + 2 * a + v + 100, y0 + a + 100)
            return [(layer, _b(x0, y0, x0 + a, y0 + a)), (layer, _b(x0 + a + v, y0, x0 + 2 * a + v, y0 + a)),
                    (lo, pad), (hi, pad)]
        if layer == "NWell":  # a U: the notch between its legs (one polygon, one net)
            return [("NWell", _b(1000, 1000, 2000, 5000)), ("NWell", _b(2000 + v, 1000, 3000 + v, 5000)),
                    ("NWell", _b(1000, 1000, 3000 + v, 2000))]
        w = {"Activ": 300, "GatPoly": 130, "pSD": 500}.get(layer, 200)
        return [(layer, _b(2000, 1000, 2000 + w, 3000)), (layer, _b(2000 + w + v, 1000, 2000 + 2 * w + v, 3000))]
    return draw


def _area(layer: str, width_rule: str) -> Callable[[Ctx, int], list[Shape]]:
    """Rectangle of the stated area; past: 5 nm shorter."""
    def draw(c: Ctx, v: int, past: bool = False) -> list[Shape]:
        area = v  # nm2
        w = c.nm(width_rule)
        while area % w or (area // w) % 5:
            w += 5
            if w > 2000:
                raise ItselError(f"no on-grid rectangle of area {area} nm2 for {layer}")
        length = area // w - (STEP if past else 0)
        return [(layer, _b(2000, 1000, 2000 + w, 1000 + length))]
    return draw


# --- probes with their own drawing ---------------------------------------
def _p_gat_d(c: Ctx, v: int) -> list[Shape]:  # field GatPoly to Activ
    return [("Activ", _b(2000, 1000, 2400, 3000)), ("GatPoly", _b(2400 + v, 1000, 2530 + v, 3000))]


def _transistor(c: Ctx, ext_cap: int, ext_cap_top: int, cnt_gap: int | None) -> list[Shape]:
    """NMOS: Activ 740 high, vertical gate; optional contacts cnt_gap from the gate."""
    g = c.nm("Gat.a")
    a = c.nm("Cnt.a")
    enc = c.nm("Cnt.c")
    sd = (cnt_gap + a + enc) if cnt_gap is not None else 485
    x0, y0, h = 2000, 2000, 740
    gx = x0 + sd
    out: list[Shape] = [("Activ", _b(x0, y0, gx + g + sd, y0 + h)),
                        ("GatPoly", _b(gx, y0 - ext_cap, gx + g, y0 + h + ext_cap_top))]
    if cnt_gap is not None:
        cy = y0 + h // 2
        for cx in (gx - cnt_gap - a // 2, gx + g + cnt_gap + a // 2):
            out += _cont_pad(c, cx, cy, "", m1=(260, 400))
    return out


def _p_cnt_f(c: Ctx, v: int) -> list[Shape]:
    return _transistor(c, c.nm("Gat.c"), c.nm("Gat.c"), v)


def _p_gat_c(c: Ctx, v: int, past: bool = False) -> list[Shape]:
    at = v + STEP if past else v
    return _transistor(c, at, v, None)  # past: only the top end cap is short


def _p_cnt_e(c: Ctx, v: int) -> list[Shape]:  # Cont on GatPoly to Activ
    a = c.nm("Cnt.a")
    d = c.nm("Cnt.d")
    cx0, cy0 = 2000, 2000  # cont lower-left
    out = [("Cont", _b(cx0, cy0, cx0 + a, cy0 + a)),
           ("GatPoly", _b(cx0 - 400, cy0 - d, cx0 + a + d, cy0 + a + d)),
           ("Metal1", _b(cx0 - 100, cy0 - 120, cx0 + a + 50, cy0 + a + 120)),
           ("Activ", _b(cx0 + a + v, cy0 - 500, cx0 + a + v + 400, cy0 + a + 500))]
    return out


def _p_psd_d(c: Ctx, v: int) -> list[Shape]:  # pSD to n+ Activ
    return [("pSD", _b(2000, 1000, 2600, 3000)), ("Activ", _b(2600 + v, 1000, 2900 + v, 3000))]


def _p_psd_d1(c: Ctx, v: int) -> list[Shape]:  # pSD to the n+ Activ of an ntap (in NWell)
    out = [("NWell", _b(1000, 1000, 4000, 4000))] + _ntap(c, 2000, 2000)
    return out + [("pSD", _b(2400 + v, 1700, 3000 + v, 2700))]


def _p_psd_j(c: Ctx, v: int) -> list[Shape]:  # pSD to an NMOS gate (above the Activ)
    out = _transistor(c, c.nm("Gat.c"), c.nm("Gat.c"), None)  # Activ y 2000..2740
    return out + [("pSD", _b(2000, 2740 + v, 3100, 2740 + v + 600))]


def _p_nw_d(c: Ctx, v: int) -> list[Shape]:  # NWell to n+ Activ
    return [("NWell", _b(1000, 1000, 2500, 4000)), ("Activ", _b(2500 + v, 1500, 2800 + v, 3500))]


def _p_nw_f(c: Ctx, v: int) -> list[Shape]:  # NWell to a ptap
    return [("NWell", _b(1000, 1000, 2500, 4000))] + _ptap_strip(c, 2500 + v, 1500, 400, 600)


def _ptap_strip(c: Ctx, x: int, y: int, w: int, h: int, psd_enc=None, shrink_right=0) -> list[Shape]:
    """p+ Activ (w x h) with pSD around it (pSD.c1 unless given) and Cont + Metal1."""
    e = c.nm("pSD.c1") if psd_enc is None else psd_enc
    cx = x + w // 2
    out = _cont_pad(c, cx, y + h // 2, "", m1=(260, 400))
    out += [("Activ", _b(x, y, x + w, y + h)), ("pSD", _b(x - e, y - e, x + w + e - shrink_right, y + h + e))]
    return out


def _enc(outer: str, inner: str, rule: str) -> Callable[..., list[Shape]]:
    def draw(c: Ctx, v: int, past: bool = False) -> list[Shape]:
        s = STEP if past else 0
        vv = v + s  # drawn enclosure on the untouched sides; right (or bottom) side gets v
        a = c.nm("Cnt.a")
        if rule == "Cnt.c":  # Activ over Cont (n+ in PWell)
            x0, y0 = 2000, 2000
            return ([("Cont", _b(x0 + vv, y0 + 170, x0 + vv + a, y0 + 170 + a)),
                     ("Activ", _b(x0, y0, x0 + vv + a + v, y0 + 500)),
                     ("Metal1", _b(x0 + vv - 50, y0 + 50, x0 + vv + a + 50, y0 + 450))])
        if rule == "Cnt.d":  # GatPoly over Cont
            x0, y0 = 2000, 2000
            return ([("Cont", _b(x0 + vv, y0 + 170, x0 + vv + a, y0 + 170 + a)),
                     ("GatPoly", _b(x0, y0, x0 + vv + a + v, y0 + 500)),
                     ("Metal1", _b(x0 + vv - 50, y0 + 50, x0 + vv + a + 50, y0 + 450))])
        if rule in ("M1.c1", "V1.c1", "M2.c1", "M3.c1", "V2.c1"):
            # a line as wide as the cut allows on its sides, the end cap under test at the bottom
            cut, side, line, pad_layer, pad_layers = {
                "M1.c1": ("Cont", 0, "Metal1", "GatPoly", ("GatPoly",)),
                "V1.c1": ("Via1", 10, "Metal1", "Metal2", ("Metal2",)),
                "M2.c1": ("Via1", 5, "Metal2", "Metal1", ("Metal1",)),
                "M3.c1": ("Via2", 5, "Metal3", "Metal2", ("Metal2",)),
                "V2.c1": ("Via2", 5, "Metal2", "Metal3", ("Metal3",)),
            }[rule]
            size = a if cut == "Cont" else c.nm("V1.a" if cut == "Via1" else "V2.a")
            if rule == "V1.c1":
                side = max(side, 10)
            lw = size + 2 * side
            if line == "Metal2" or line == "Metal3":
                lw = max(lw, c.nm("M2.a" if line == "Metal2" else "M3.a"))
            x0, y0 = 2000, 2000  # cut lower-left
            side_l = (lw - size) // 2
            out = [(cut, _b(x0, y0, x0 + size, y0 + size)),
                   (line, _b(x0 - side_l, y0 - v, x0 - side_l + lw, y0 + size + 1000))]
            for pl in pad_layers:
                out.append((pl, _b(x0 - 120, y0 - 120, x0 + size + 120, y0 + size + 120)))
            return out
        if rule == "V1.c":  # Metal1 side enclosure of Via1; end caps keep V1.c1
            x0, y0 = 2000, 2000
            size = c.nm("V1.a")
            end = c.nm("V1.c1")
            return [("Via1", _b(x0, y0, x0 + size, y0 + size)),
                    ("Metal1", _b(x0 - vv, y0 - end, x0 + size + v, y0 + size + 300)),
                    ("Metal2", _b(x0 - 105, y0 - 105, x0 + size + 105, y0 + size + 105))]
        if rule == "pSD.i":  # pSD over a PMOS gate (in NWell, with an NWell tie)
            x0, y0, g = 2000, 2000, c.nm("Gat.a")
            e = c.nm("pSD.c")
            out = [("Activ", _b(x0, y0, x0 + 1100, y0 + 600)),
                   ("GatPoly", _b(x0 + 485, y0 - c.nm("Gat.c"), x0 + 485 + g, y0 + 600 + c.nm("Gat.c"))),
                   ("pSD", _b(x0 - e, y0 - vv, x0 + 1100 + e, y0 + 600 + v)),
                   ("NWell", _b(x0 - 800, y0 - 800, x0 + 3000, y0 + 1400))]
            return out + _ntap(c, x0 + 1900, y0 + 100)
        if rule == "pSD.c":  # pSD over p+ Activ in NWell
            x0, y0 = 2000, 2000
            out = [("Activ", _b(x0, y0, x0 + 400, y0 + 600)),
                   ("pSD", _b(x0 - vv, y0 - vv, x0 + 400 + v, y0 + 600 + vv)),
                   ("NWell", _b(x0 - 700, y0 - 700, x0 + 2800, y0 + 1300))]
            return out + _ntap(c, x0 + 1600, y0 + 100)
        if rule == "pSD.c1":  # pSD over a ptap (p+ Activ in PWell)
            return _ptap_strip(c, 2000, 2000, 400, 600, psd_enc=vv, shrink_right=s)
        if rule == "NW.c":  # NWell over p+ Activ
            x0, y0 = 2000, 2000
            e = c.nm("pSD.c")
            out = [("Activ", _b(x0, y0, x0 + 400, y0 + 600)),
                   ("pSD", _b(x0 - e, y0 - e, x0 + 400 + e, y0 + 600 + e)),
                   ("NWell", _b(x0 - v, y0 - vv, x0 + 2200, y0 + 600 + vv))]
            return out + _ntap(c, x0 + 1300, y0 + 100)
        if rule == "NW.e":  # NWell over an ntap
            x0, y0 = 2000, 2000
            return [("NWell", _b(x0 - vv, y0 - vv, x0 + 400 + v, y0 + 400 + vv))] + _ntap(c, x0, y0)
        raise ItselError(f"no enclosure probe for {rule}")
    draw.takes_past = True  # type: ignore[attr-defined]
    return draw


def _contacted_strip(kind: str) -> Callable[..., list[Shape]]:
    """A tap/ring Activ strip of the stated width holding a column of Conts;
    past: 5 nm narrower on one side (the Cont enclosure there drops below Cnt.c)."""
    def draw(c: Ctx, v: int, past: bool = False) -> list[Shape]:
        s = STEP if past else 0
        w = v + s  # Cont centred for the stated width; the past strip loses 5 nm on the right
        a = c.nm("Cnt.a")
        pitch = c.nm("Cnt.a") + c.nm("Cnt.b")
        x0, y0, h = 2000, 1500, 3 * pitch + 200
        cx = x0 + w // 2
        out: list[Shape] = [("Activ", _b(x0, y0, x0 + w - s, y0 + h)),
                            ("Metal1", _b(cx - 130, y0 + 50, cx + 130, y0 + h - 50))]
        for k in range(3):
            cy = y0 + 100 + k * pitch
            out.append(("Cont", _b(cx - a // 2, cy, cx - a // 2 + a, cy + a)))
        if kind == "ptap":
            e = c.nm("pSD.c1")
            out.append(("pSD", _b(x0 - e, y0 - e, x0 + w - s + e, y0 + h + e)))
        else:  # ntap in NWell
            e = c.nm("NW.e") + 200
            out.append(("NWell", _b(x0 - e, y0 - e, x0 + w + e, y0 + h + e)))
        return out
    draw.takes_past = True  # type: ignore[attr-defined]
    return draw


def _ring_to_nplus(c: Ctx, v: int) -> list[Shape]:
    w = int(round(c.tech.RING_ACTIV_WIDTH * 1000))
    out = _ptap_strip(c, 2000, 1500, w, 2000)
    return out + [("Activ", _b(2000 + w + v, 1500, 2000 + w + v + 400, 3500))]


def _probe_for_rule(name: str, kind: str, layers: tuple[str, ...]):
    special = {"Gat.d": _p_gat_d, "Cnt.f": _p_cnt_f, "Cnt.e": _p_cnt_e, "pSD.d": _p_psd_d,
               "NW.d": _p_nw_d, "NW.f": _p_nw_f, "Gat.c": _p_gat_c, "pSD.d1": _p_psd_d1,
               "pSD.j": _p_psd_j}
    if name in special:
        f = special[name]
        return f
    if kind == "width" and len(layers) == 1:
        return _width(layers[0])
    if kind == "space" and len(layers) == 1:
        return _space(layers[0])
    if kind == "enclosure":
        return _enc(layers[0], layers[1], name)
    if kind == "area" and len(layers) == 1:
        wr = {"Metal1": "M1.a", "Metal2": "M2.a", "Metal3": "M3.a", "Activ": "Act.a", "GatPoly": "Gat.a"}
        if layers[0] in wr:
            f = _area(layers[0], wr[layers[0]])
            f.raw_value = True  # type: ignore[attr-defined]
            return f
    return None


_p_gat_c.takes_past = True  # type: ignore[attr-defined]

SLICE_PROBES = {"contacted_strip": None, "ring_to_nplus": _ring_to_nplus}


# --------------------------------------------------------------------------
# the check
# --------------------------------------------------------------------------
@dataclass
class _Probe:
    name: str
    value: float
    kit_rule: str
    draw: Callable
    value_nm: int
    unit_scale: float = 1000.0


def _probes(tech: Tech) -> tuple[list[_Probe], list[TechCheckRow]]:
    probes: list[_Probe] = []
    rows: list[TechCheckRow] = []
    for name, (value, kind, layers) in tech.rules.items():
        f = _probe_for_rule(name, kind, layers)
        vnm = int(round(value * (1e6 if kind == "area" else 1000)))
        if f is None:
            rows.append(TechCheckRow(name, value, name, None, "-", "-", False,
                                     f"no probe for a {kind} rule on {'/'.join(layers)}"))
            continue
        probes.append(_Probe(name, value, name, f, vnm))
    checks = tech.consts.get("SLICE_CHECKS", {})
    for const, (rule, pkind) in checks.items():
        if const not in tech.consts:
            raise ItselError(f"{tech.path}: SLICE_CHECKS names {const}, which the tech file does not state")
        value = float(tech.consts[const])
        if pkind == "contacted_strip":
            f = _contacted_strip("ntap" if const.startswith("TAP") else "ptap")
        elif pkind in SLICE_PROBES and SLICE_PROBES[pkind]:
            f = SLICE_PROBES[pkind]
        else:
            rows.append(TechCheckRow(const, value, rule, None, "-", "-", False, f"unknown probe kind {pkind}"))
            continue
        probes.append(_Probe(const, value, rule, f, int(round(value * 1000))))
    return probes, rows


def _draw(probe: _Probe, ctx: Ctx, past: bool) -> list[Shape]:
    if getattr(probe.draw, "raw_value", False):  # area: the drawing itself shrinks by STEP
        return probe.draw(ctx, probe.value_nm, past=past)
    if getattr(probe.draw, "takes_past", False):
        return probe.draw(ctx, probe.value_nm - (STEP if past else 0), past=past)
    return probe.draw(ctx, probe.value_nm - (STEP if past else 0))


def _slot_origin(i: int) -> tuple[int, int]:
    return (i % SLOT_COLS) * SLOT_PITCH, (i // SLOT_COLS) * SLOT_PITCH


def _write_gds(path: Path, tech: Tech, probes: list[_Probe], ctx: Ctx, past: bool) -> None:
    import klayout.db as db

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    idx = {}
    for i, p in enumerate(probes):
        ox, oy = _slot_origin(i)
        shapes = _draw(p, ctx, past)
        shapes += _ptap(ctx, 7000, 7000)  # substrate tie in every slot (LU.b)
        for layer, (x1, y1, x2, y2) in shapes:
            if layer not in tech.layers:
                raise ItselError(f"{tech.path}: LAYERS has no {layer}")
            if layer not in idx:
                idx[layer] = ly.layer(*tech.layers[layer])
            top.shapes(idx[layer]).insert(db.Box(ox + x1, oy + y1, ox + x2, oy + y2))
        t = ly.layer(*tech.layers.get("Metal1.text", (8, 25)))
        top.shapes(t).insert(db.Text(p.name, db.Trans(ox + 200, oy + 200)))
    ly.write(str(path))


def _violations_by_slot(markers, n: int) -> tuple[dict[int, set[str]], list[str]]:
    """The items of a probe layout's kit DRC (signoff.DrcMarker, boxes in the
    layout's coordinates) by probe slot: slot -> rules; items outside every
    slot are stray."""
    by_slot: dict[int, set[str]] = {}
    stray: list[str] = []
    for m in markers:
        if not m.boxes:
            stray.append(f"{m.rule} (no geometry)")
            continue
        for bb in m.boxes:
            cx, cy = bb.center().x * 1000, bb.center().y * 1000
            col, row = int(cx // SLOT_PITCH), int(cy // SLOT_PITCH)
            i = row * SLOT_COLS + col
            if 0 <= col < SLOT_COLS and 0 <= i < n:
                by_slot.setdefault(i, set()).add(m.rule)
            else:
                stray.append(f"{m.rule} at ({cx / 1000:.3f}, {cy / 1000:.3f})")
    return by_slot, stray


def _json_key(rule: str) -> str:
    """Kit JSON key of a rule: M1.b -> M1_b; Metal2/3 and Via2 use the Mn/Vn keys."""
    import re

    m = re.fullmatch(r"(M|V)([2-5])\.(.+)", rule)
    if m:
        return f"{m.group(1)}n_{m.group(3).replace('.', '_')}"
    return rule.replace(".", "_")


def kit_rule_value(kit: Kit, kit_rules: dict[str, float], rule: str) -> tuple[float | None, str]:
    """The kit's value of a rule: from the DRC JSON, else from the text of the
    maximal deck's output for that rule ('... = 0.05').  Returns (value, source)."""
    import re

    v = kit_rules.get(_json_key(rule))
    if isinstance(v, (int, float)):
        return float(v), "json"
    deck = kit.klayout_tech / "drc/rule_decks/sg13g2_maximal.drc"
    if deck.is_file():
        m = re.search(r'output\("' + re.escape(rule) + r'",\s*"[^"]*?=\s*([0-9.]+)\s*"', deck.read_text())
        if m:
            return float(m.group(1)), "maximal deck"
    return None, ""


def kit_layers(kit: Kit) -> dict[str, tuple[int, int]]:
    """The kit's layer names and GDS numbers (libs.tech/klayout/tech/sg13g2.lyp):
    'Activ.drawing' -> (1, 0), 'Metal1.pin' -> (8, 2), 'prBoundary.boundary' -> (189, 4)..."""
    import xml.etree.ElementTree as ET

    out: dict[str, tuple[int, int]] = {}
    for props in ET.parse(kit.klayout_tech / "sg13g2.lyp").getroot().iter("properties"):
        name, src = props.findtext("name"), props.findtext("source")
        m = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", src or "")
        if name and m:
            out[name.strip()] = (int(m.group(1)), int(m.group(2)))
    return out


# ITSEL's layer name -> the kit's purpose where the plain name is not '.drawing'
_PURPOSE = {"prBoundary": "boundary"}


def layer_rows(tech: Tech, kit: Kit) -> list[TechCheckRow]:
    """Each LAYERS entry of the tech file against the kit's layer properties."""
    kl = kit_layers(kit)
    rows = []
    for name, ld in sorted(tech.layers.items()):
        kname = name if "." in name else f"{name}.{_PURPOSE.get(name, 'drawing')}"
        k = kl.get(kname)
        ok = k is not None and tuple(ld) == k
        rows.append(TechCheckRow(
            f"layer {name}", None, f"lyp {kname}", None, f"{ld[0]}/{ld[1]}",
            f"kit {k[0]}/{k[1]}" if k else "kit: no such layer", ok,
            "" if ok else "layer/datatype differs from the kit's layer properties"))
    return rows


def check_tech(tech_path: Path | str, kit: Kit, run_dir: Path | str) -> TechCheckResult:
    """Probe every stated value of the tech file on the kit DRC (one DRC run
    of both probe layouts)."""
    return check_techs([tech_path], kit, run_dir)[0]


def check_techs(tech_paths: list, kit: Kit, run_dir: Path | str) -> list[TechCheckResult]:
    """check_tech of several tech files (each in run_dir/<k>, k = 0, 1, ...),
    the probe layouts of all of them in one kit DRC run
    (signoff.run_drc_many: each layout gets the items of its own run, in its
    own coordinates; should they need runs of their own, two at a time)."""
    from .signoff import run_drc_many

    t0 = time.perf_counter()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    kit_rules = kit.drc_rules()
    setups = []
    layouts = {}
    for k, tech_path in enumerate(tech_paths):
        tech = load_tech(tech_path)
        d = run_dir / str(k) if len(tech_paths) > 1 else run_dir
        d.mkdir(parents=True, exist_ok=True)
        ctx = Ctx(tech)
        probes, rows = _probes(tech)
        at_gds, past_gds = d / "probes_at.gds", d / "probes_past.gds"
        _write_gds(at_gds, tech, probes, ctx, past=False)
        _write_gds(past_gds, tech, probes, ctx, past=True)
        layouts[f"{k}_at"], layouts[f"{k}_past"] = (at_gds, TOP), (past_gds, TOP)
        setups.append((tech_path, tech, probes, rows, at_gds, past_gds))
    drc = run_drc_many(kit, layouts, run_dir / "drc", jobs=2)
    out = []
    for k, (tech_path, tech, probes, rows, at_gds, past_gds) in enumerate(setups):
        at, past = drc[f"{k}_at"], drc[f"{k}_past"]
        res = _verdicts(tech_path, tech, kit, kit_rules, probes, rows, at, past)
        res.at_gds, res.past_gds = at_gds, past_gds
        res.drc_runs = len({r.joint or r.run_dir for r in drc.values()})
        res.runtime_s = time.perf_counter() - t0
        out.append(res)
    return out


def _verdicts(tech_path, tech: Tech, kit: Kit, kit_rules: dict, probes: list, rows: list, at, past
              ) -> TechCheckResult:
    """The rows of one tech file from its probe layouts' kit DRC results."""
    at_slots, at_stray = _violations_by_slot(at.markers, len(probes))
    past_slots, past_stray = _violations_by_slot(past.markers, len(probes))

    for i, p in enumerate(probes):
        j, src = kit_rule_value(kit, kit_rules, p.kit_rule)
        at_v = sorted(at_slots.get(i, set()))
        past_v = sorted(past_slots.get(i, set()))
        at_ok = not at_v
        past_ok = p.kit_rule in past_v
        notes = []
        json_ok = True
        if p.name == p.kit_rule:  # a kit rule value: must equal the kit's JSON
            if j is None:
                notes.append("no kit value found for this rule")
            else:
                if src != "json":
                    notes.append(f"kit value from the {src}")
                if abs(j - p.value) > 1e-9:
                    json_ok = False
                    notes.append(f"differs from the kit ({'looser' if p.value < j else 'stricter'})")
        if not at_ok:
            notes.append("at-value probe flagged")
        if not past_ok:
            notes.append(f"{p.kit_rule} not flagged 5 nm past")
        rows.append(TechCheckRow(
            p.name, p.value, p.kit_rule, j,
            "clean" if at_ok else "flagged: " + ",".join(at_v),
            ("flagged: " + ",".join(past_v)) if past_v else "not flagged",
            at_ok and past_ok and json_ok, "; ".join(notes)))

    rows += layer_rows(tech, kit)

    for label, (holds, why) in tech.consts.get("SLICE_ASSERTS", {}).items():
        rows.append(TechCheckRow(label, None, "arithmetic", None, "-", "-", bool(holds),
                                 "" if holds else f"does not hold: {why}"))

    return TechCheckResult(tech_path=Path(tech_path), rows=rows, at_counts=dict(at.counts),
                           past_counts=dict(past.counts),
                           stray=[f"at: {s}" for s in at_stray] + [f"past: {s}" for s in past_stray])
