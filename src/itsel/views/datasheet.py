"""Markdown datasheet of one cell, beside the kit's sg13g2_dlhq_1.

The datasheet is a model (:class:`Datasheet` of :class:`Section` s holding
paragraphs and :class:`Table` s) rendered to markdown in one place.

Our figures come from our Liberty files (``figures["libs"]``: corner -> path or
itsel.views.liberty.Library) at the kit anchor point (input slew 0.0966 ns,
load 0.0234 pF; constraint checks at 0.0966 ns on both pins), plus layout and
upset figures from ``figures["figures"]`` / ``figures["gates"]`` (the shape
``itsel.build`` passes).  The kit's figures are read from the kit's own Liberty
files at the same point; the kit latch's Qcrit (8.55 fC tt, 6.76 fC ss 125 C,
double exponential 5/50 ps, weakest node, schematic) is the measured anchor in
/work/shared/notes/tool-facts.md.

Accepted ``figures`` keys (all optional except ``libs`` for a latch):
  libs: {corner: path | Library}
  figures: {area_um2, width_um, height_um, qcrit_fc: float | {corner: float},
            tau_r_ps, tau_f_ps, upset_charge_fc}
  gates: [{"gate": name, "ok": bool, "brief": str, ...}]  (upset_<corner> gates
         give charge_fc / tau_r_ps / tau_f_ps)
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import CellSpec
from ..errors import ItselError
from ..kit import Kit
from . import liberty as lb
from .verilog import KIT_ANCHOR, OperatingPoint, lookup_table

TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
CORNERS = (TYP, SLOW)
KIT_CELL = "sg13g2_dlhq_1"
# tool-facts.md: Qcrit of sg13g2_dlhq_1 (schematic, hold, weakest node,
# double exponential tau_r/tau_f = 5/50 ps): tt 8.55 fC, ss 125 C 6.76 fC.
KIT_QCRIT_FC = {TYP: 8.55, SLOW: 6.76}
KIT_QCRIT_PULSE_PS = (5.0, 50.0)


# --------------------------------------------------------------------------
# Model
# --------------------------------------------------------------------------
@dataclass
class Table:
    columns: list[str]
    rows: list[list[str]] = field(default_factory=list)

    def render(self) -> list[str]:
        out = ["| " + " | ".join(self.columns) + " |",
               "|" + "|".join("---" for _ in self.columns) + "|"]
        out += ["| " + " | ".join(r) + " |" for r in self.rows]
        return out


@dataclass
class Section:
    title: str
    paragraphs: list[str] = field(default_factory=list)
    tables: list[Table] = field(default_factory=list)


@dataclass
class Datasheet:
    title: str
    sections: list[Section] = field(default_factory=list)
    figures: dict[str, dict[str, float | None]] = field(default_factory=dict)  # ours / kit

    def render(self) -> str:
        out = [f"# {self.title}", ""]
        for s in self.sections:
            out += [f"## {s.title}", ""]
            for p in s.paragraphs:
                out += [p, ""]
            for t in s.tables:
                out += t.render() + [""]
        return "\n".join(out)


@dataclass
class DatasheetResult:
    path: Path
    sheet: Datasheet


# --------------------------------------------------------------------------
# Figures from a Liberty cell
# --------------------------------------------------------------------------
def _kit_library(kit: Kit, corner: str, cell: str) -> lb.Library:
    """Header (units, templates) + the one cell of the kit Liberty, parsed."""
    path = kit.stdcell_lib(corner)
    if not path.is_file():
        raise ItselError(f"kit Liberty not found: {path}")
    text = path.read_text()
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    m = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text, re.M)
    if not first or not m:
        raise ItselError(f"{path}: no cell {cell}")
    depth, i = 0, m.end() - 1
    while True:
        c = text[i]
        depth += c == "{"
        depth -= c == "}"
        i += 1
        if depth == 0:
            break
    return lb.parse_liberty(text[:first.start()] + "\n" + text[m.start():i] + "\n}\n")


def _get(fn):
    try:
        return fn()
    except (ItselError, KeyError, IndexError, AttributeError):
        return None


def cell_figures(lib: lb.Library, name: str, point: OperatingPoint = KIT_ANCHOR) -> dict:
    """Datasheet figures of a latch cell (times ns, caps fF, leakage nW, energy fJ);
    a figure the Liberty does not have is None."""
    c = lib.cell(name)
    f: dict[str, float | None] = {"area": c.area, "leakage_nw": c.cell_leakage_power / 1000.0}
    outs = [p for p in c.pins if p.direction == "output"]
    if c.latch is None or len(outs) != 1:
        return f
    en, d, q = c.latch.enable.strip(), c.latch.data_in.strip(), outs[0].name
    f["_pins"] = (d, en, q)

    def t(pin, rel, ttype, kind):
        def go():
            tab = c.pin(pin).timing(rel, ttype).tables[kind]
            return lookup_table(lib, tab, point, f"{name}/{pin} {ttype} {kind}")
        return _get(go)

    f["gq_rise"], f["gq_fall"] = t(q, en, "rising_edge", "cell_rise"), t(q, en, "rising_edge", "cell_fall")
    f["dq_rise"], f["dq_fall"] = t(q, d, "combinational", "cell_rise"), t(q, d, "combinational", "cell_fall")
    f["setup_rise"] = t(d, en, "setup_falling", "rise_constraint")
    f["setup_fall"] = t(d, en, "setup_falling", "fall_constraint")
    f["hold_rise"] = t(d, en, "hold_falling", "rise_constraint")
    f["hold_fall"] = t(d, en, "hold_falling", "fall_constraint")
    f["mpw_high"] = t(en, en, "min_pulse_width", "rise_constraint")
    for role, pin in (("d", d), ("g", en)):
        cap = _get(lambda: c.pin(pin).capacitance)
        f[f"cap_{role}_ff"] = cap * 1000.0 if cap is not None else None

    def energy(pin, related, which):
        def go():
            ips = [ip for ip in c.pin(pin).internal_power if ip.related_pin in (related, None)
                   and getattr(ip, which) is not None]
            if related is not None:
                ips = [ip for ip in ips if ip.related_pin == related]
            plain = [ip for ip in ips if not ip.when]
            use = plain or ips
            if not use:
                raise KeyError(f"no internal power {pin}<-{related}")
            vals = [lookup_table(lib, getattr(ip, which), point, f"{name}/{pin} {which}")
                    for ip in use]
            return 1000.0 * sum(vals) / len(vals)  # pJ -> fJ
        return _get(go)

    f["e_gq_rise"], f["e_gq_fall"] = energy(q, en, "rise_power"), energy(q, en, "fall_power")
    f["e_g_rise"], f["e_g_fall"] = energy(en, None, "rise_power"), energy(en, None, "fall_power")
    return f


# --------------------------------------------------------------------------
# Building the sheet
# --------------------------------------------------------------------------
def _fmt(v, digits=3) -> str:
    if v is None:
        return "—"
    return f"{v:.{digits}f}"


def _libs(figures: dict) -> dict[str, lb.Library]:
    libs = figures.get("libs") or {}
    out = {}
    for corner, v in libs.items():
        out[corner] = v if isinstance(v, lb.Library) else lb.read_liberty(v)
    return out


def _upset(figures: dict) -> dict:
    figs = figures.get("figures", {}) or {}
    u = {"qcrit": {}, "tau_r": figs.get("tau_r_ps"), "tau_f": figs.get("tau_f_ps"), "gates": {}}
    q = figs.get("qcrit_fc")
    if isinstance(q, dict):
        u["qcrit"] = dict(q)
    elif q is not None:
        u["qcrit"] = {TYP: float(q)}
    for g in figures.get("gates", []) or []:
        m = re.match(r"upset_(.+)$", str(g.get("gate", "")))
        if m:
            u["gates"][m.group(1)] = g
            u["tau_r"] = u["tau_r"] if u["tau_r"] is not None else g.get("tau_r_ps")
            u["tau_f"] = u["tau_f"] if u["tau_f"] is not None else g.get("tau_f_ps")
    return u


def datasheet_model(cell: CellSpec, figures: dict, kit: Kit,
                    point: OperatingPoint = KIT_ANCHOR) -> Datasheet:
    libs = _libs(figures)
    if cell.kind == "latch":
        missing = [c for c in CORNERS if c not in libs]
        if missing:
            raise ItselError(f"datasheet of {cell.name} needs our Liberty for "
                             f"{', '.join(missing)} (figures['libs'])")
    ours = {c: cell_figures(libs[c], cell.name, point) for c in CORNERS if c in libs}
    kitf = {c: cell_figures(_kit_library(kit, c, KIT_CELL), KIT_CELL, point) for c in CORNERS}
    layout = figures.get("figures", {}) or {}
    sheet = Datasheet(title=f"{cell.name} — ITSEL datasheet (IHP SG13G2)")
    sheet.figures = {"ours": {c: {k: v for k, v in f.items() if not k.startswith("_")}
                              for c, f in ours.items()},
                     "kit": {c: {k: v for k, v in f.items() if not k.startswith("_")}
                             for c, f in kitf.items()}}

    # -- summary / function ------------------------------------------------
    s = Section("Function")
    if cell.kind == "latch" and TYP in ours and "_pins" in ours[TYP]:
        d, en, q = ours[TYP]["_pins"]
        s.paragraphs.append(f"Transparent-high D latch: `{q}` follows `{d}` while `{en}` = 1 and "
                            f"holds its value while `{en}` = 0 (captured on the falling edge of "
                            f"`{en}`).")
        if cell.name.startswith("dice"):
            s.paragraphs.append("Storage: dual interlocked cell (DICE), four nodes X0, X2 (= D) "
                                "and X1, X3 (= !D); a single disturbed node is restored by the "
                                "other three.")
    else:
        s.paragraphs.append("Ring end-cap and well/substrate tap cell: no logic function; "
                            "supplies only.")
    sheet.sections.append(s)

    # -- pins ------------------------------------------------------------------
    pins = Table(["Pin", "Direction", "Use", "Capacitance typ (fF)", "Capacitance slow (fF)"])
    for p in cell.pins:
        caps = []
        for c in CORNERS:
            cap = _get(lambda c=c: libs[c].cell(cell.name).pin(p.name).capacitance)
            caps.append(_fmt(cap * 1000.0 if cap is not None else None, 2))
        pins.rows.append([p.name, p.direction, p.use] + caps)
    sheet.sections.append(Section("Pins", tables=[pins]))

    # -- area ---------------------------------------------------------------------
    area = Table(["Quantity", cell.name, KIT_CELL, "Unit"])
    lib_area = ours.get(TYP, {}).get("area")
    a = layout.get("area_um2", lib_area)
    area.rows.append(["Area", _fmt(a, 2), _fmt(kitf[TYP]["area"], 2), "um²"])
    if "width_um" in layout and "height_um" in layout:
        from .lef import read_lef

        km = read_lef(kit.stdcell_lef).macros.get(KIT_CELL)
        ksize = f"{km.width:.2f} × {km.height:.2f}" if km else "—"
        area.rows.append(["Size (W × H)", f"{layout['width_um']:.2f} × {layout['height_um']:.2f}",
                          ksize, "um"])
    sheet.sections.append(Section("Area", tables=[area]))

    # -- timing / power -----------------------------------------------------------
    if cell.kind == "latch":
        cols = ["Quantity", "Condition", f"{cell.name} typ", f"{cell.name} slow",
                f"{KIT_CELL} typ", f"{KIT_CELL} slow", "Unit"]
        cond = f"slew {point.slew} ns, load {point.load} pF"
        ccond = f"D and G slew {point.slew} / {point.related_slew} ns"
        spec = [
            ("G→Q delay, Q rising", cond, "gq_rise", 3, "ns"),
            ("G→Q delay, Q falling", cond, "gq_fall", 3, "ns"),
            ("D→Q delay (transparent), Q rising", cond, "dq_rise", 3, "ns"),
            ("D→Q delay (transparent), Q falling", cond, "dq_fall", 3, "ns"),
            ("Setup D↑ to G↓", ccond, "setup_rise", 3, "ns"),
            ("Setup D↓ to G↓", ccond, "setup_fall", 3, "ns"),
            ("Hold D↑ after G↓", ccond, "hold_rise", 3, "ns"),
            ("Hold D↓ after G↓", ccond, "hold_fall", 3, "ns"),
            ("Minimum G high pulse", f"G slew {point.slew} ns", "mpw_high", 3, "ns"),
            ("D pin capacitance", "", "cap_d_ff", 2, "fF"),
            ("G pin capacitance", "", "cap_g_ff", 2, "fF"),
            ("Leakage (state average)", "", "leakage_nw", 3, "nW"),
            ("Internal energy G→Q, Q rising", cond, "e_gq_rise", 2, "fJ"),
            ("Internal energy G→Q, Q falling", cond, "e_gq_fall", 2, "fJ"),
            ("Internal energy G↑, Q steady", f"G slew {point.slew} ns", "e_g_rise", 2, "fJ"),
            ("Internal energy G↓, Q steady", f"G slew {point.slew} ns", "e_g_fall", 2, "fJ"),
        ]
        t = Table(cols)
        for label, cnd, key, dig, unit in spec:
            t.rows.append([label, cnd] + [_fmt(ours.get(c, {}).get(key), dig) for c in CORNERS]
                          + [_fmt(kitf[c].get(key), dig) for c in CORNERS] + [unit])
        sec = Section("Timing and power (from the Liberty files)", tables=[t])
        sec.paragraphs.append(
            f"Corners: typ = {TYP} (mos_tt, 1.20 V, 25 °C), slow = {SLOW} (mos_ss, 1.08 V, "
            f"125 °C).  Values interpolated in the Liberty tables at the kit anchor point; the "
            f"kit columns are read from libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_<corner>.lib.  "
            f"Kit pin GATE is our G.  Energies are the Liberty internal energy (pF·V² = pJ, shown "
            f"in fJ); for G with Q steady, the unconditional table if the Liberty has one, "
            f"else the mean over its state (when) tables.")
        sheet.sections.append(sec)

        # -- upset -------------------------------------------------------------------
        u = _upset(figures)
        ut = Table(["Quantity", f"{cell.name} typ", f"{cell.name} slow", f"{KIT_CELL} typ",
                    f"{KIT_CELL} slow", "Unit"])
        def qcrit(c):
            if isinstance(u["qcrit"].get(c), str):  # a bound, e.g. "> 200 (no upset up to the bisection's top)"
                return u["qcrit"][c]
            if u["qcrit"].get(c) is not None:
                return _fmt(u["qcrit"][c], 2)
            g = u["gates"].get(c)
            if g is not None and g.get("ok") and g.get("charge_fc") is not None:
                return f"> {g['charge_fc']:.1f} (no upset at that charge; not bisected)"
            return "—"

        ut.rows.append(["Qcrit, weakest storage node"] + [qcrit(c) for c in CORNERS]
                       + [_fmt(KIT_QCRIT_FC[c], 2) for c in CORNERS] + ["fC"])
        for c in CORNERS:
            g = u["gates"].get(c)
            if g is not None:
                ut.rows.append([f"Single-node pulse of {_fmt(g.get('charge_fc'), 1)} fC, every "
                                f"storage node, both values ({c})",
                                ("no upset" if g.get("ok") else "UPSET") if c == TYP else "",
                                ("no upset" if g.get("ok") else "UPSET") if c == SLOW else "",
                                "", "", ""])
        ut.rows.append(["Pulse shape tau_r / tau_f",
                        f"{_fmt(u['tau_r'], 0)} / {_fmt(u['tau_f'], 0)}", "",
                        f"{KIT_QCRIT_PULSE_PS[0]:.0f} / {KIT_QCRIT_PULSE_PS[1]:.0f}", "", "ps"])
        sec = Section("Single-event upset", tables=[ut])
        sec.paragraphs.append(
            "Double-exponential current pulse I(t) = I0·(exp(−t/tau_f) − exp(−t/tau_r)) into one "
            "storage node of the latch in hold.  The kit latch's Qcrit (schematic, hold) is the "
            "measured anchor of the ITSEL notes; the pulse shape moves Qcrit by up to 2.4×, so "
            "compare only at the same tau_r / tau_f.")
        sheet.sections.append(sec)
    return sheet


def write_datasheet(cell: CellSpec, figures: dict, kit: Kit, path: Path,
                    point: OperatingPoint = KIT_ANCHOR) -> DatasheetResult:
    sheet = datasheet_model(cell, figures, kit, point)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sheet.render())
    return DatasheetResult(path=path, sheet=sheet)
