"""Markdown datasheet of one cell, beside the kit cell of its kind.

The datasheet is a model (:class:`Datasheet` of :class:`Section` s holding
paragraphs and :class:`Table` s) rendered to markdown in one place.  It is
generic: sections follow the cell's kind, labels its pins' roles, columns the
corners of itsel.corners.  The kit cell it is set beside is data
(targets.json ``compare_with``: kind -> kit cell).

Every timing, capacitance, energy and leakage figure, ours and the kit's, is
itsel.char.anchor_figures of a Liberty cell (through itsel.compare); the rows
are the same ones `itsel report --against` prints.  Upset figures: ours from
``figures["figures"]["upset"][corner]`` (upset_figures(...).as_dict()), the
kit's from the same bench on the kit cell extracted the same way
(``kit_upset``: corner -> dict, itsel.kitfigures.kit_upsets).  Hold, pair and
closing-edge Qcrit are separate rows.

Accepted ``figures`` keys:
  libs: {corner: path | Library}     (every corner, for a latch or flop)
  figures: {area_um2, width_um, height_um, upset: {corner: dict}}
  gates: [...]                         (not read; kept for the build's call)
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import compare as cmp
from .. import corners as corners_mod
from ..cells import CellSpec, get_kit_cell
from ..errors import ItselError
from ..kit import Kit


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
    figures: dict[str, dict[str, dict | None]] = field(default_factory=dict)  # ours / kit: corner -> anchor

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


def _table(sides: list[cmp.Side], rows: list[cmp.Row], corners) -> Table:
    head, body = cmp.grid(sides, rows, corners)
    return Table(["Quantity"] + head[1:], body)


def _storage_text(cell: CellSpec) -> list[str]:
    out = []
    for s in cell.storage:
        ones = [n for n, v in s.nodes if v == 1]
        zeros = [n for n, v in s.nodes if v == 0]
        t = (f"Storage {s.name}: {len(s.nodes)} nodes; {', '.join(ones)} hold the stored value, "
             f"{', '.join(zeros)} its complement")
        if s.pairs:
            t += "; sensitive pairs (struck together they can flip it): " + \
                 ", ".join(f"{a}+{b}" for a, b in s.pairs)
        if s.holds_when:
            t += "; holds while " + ", ".join(f"{cell.pin_by_role(r)} = {v}" for r, v in s.holds_when)
        out.append(t + ".")
    return out


def _corner_text() -> str:
    return "; ".join(f"{corners_mod.short(c.name)} = {c.name} ({c.section}, {c.vdd:.2f} V, {c.temp:g} °C)"
                     for c in corners_mod.CORNERS)


def datasheet_model(cell: CellSpec, figures: dict, kit: Kit, kit_upset: dict | None = None,
                    targets: dict | None = None) -> Datasheet:
    from ..kitfigures import compare_with
    from ..report import anchor_text

    corners = corners_mod.names()
    layout = figures.get("figures", {}) or {}
    libs = figures.get("libs") or {}
    sheet = Datasheet(title=f"{cell.name} — ITSEL datasheet (IHP SG13G2)")

    s = Section("Function")
    s.paragraphs.append(cell.function[:1].upper() + cell.function[1:] + "." if cell.function else
                        f"A {cell.kind} cell.")
    s.paragraphs += _storage_text(cell)
    sheet.sections.append(s)

    if not cell.is_storage:
        pins = Table(["Pin", "Direction", "Use", "Role"],
                     [[p.name, p.direction, p.use, p.role] for p in cell.pins])
        sheet.sections.append(Section("Pins", tables=[pins]))
        a = layout.get("area_um2")
        area = Table(["Quantity", cell.name, "Unit"], [["Area", cmp._num(a, 2) or cmp.MISSING, "um²"]])
        if "width_um" in layout and "height_um" in layout:
            area.rows.append(["Size (W × H)", f"{layout['width_um']:.2f} × {layout['height_um']:.2f}", "um"])
        sheet.sections.append(Section("Area", tables=[area]))
        return sheet

    missing = [c for c in corners if c not in libs]
    if missing:
        raise ItselError(f"datasheet of {cell.name} needs our Liberty for {', '.join(missing)} (figures['libs'])")
    ours = cmp.side_from_libs(cell, libs, layout)
    kname = compare_with(cell.kind, targets)
    kspec = get_kit_cell(kname, kit)
    kit_s = cmp.kit_side(kit, kspec, corners, kit_upset)
    sides = [ours, kit_s]
    sheet.figures = {"ours": dict(ours.anchor), "kit": dict(kit_s.anchor)}

    # -- pins ------------------------------------------------------------------
    pins = Table(["Pin", "Direction", "Use", "Role"] + [f"Capacitance {corners_mod.short(c)} (fF)"
                                                       for c in corners])
    for p in cell.pins:
        caps = [cmp._num((ours.anchor[c].get("cap_fF") or {}).get(p.name), 2) or cmp.MISSING
                if p.direction == "input" else "" for c in corners]
        pins.rows.append([p.name, p.direction, p.use, p.role] + caps)
    sheet.sections.append(Section("Pins", tables=[pins]))

    # -- area ------------------------------------------------------------------
    area = Table(["Quantity", cell.name, kname, "Unit"])
    area.rows.append(["Area", cmp._num(ours.area_um2, 2) or cmp.MISSING,
                      cmp._num(kit_s.area_um2, 2) or cmp.MISSING, "um²"])
    if ours.size_um:
        area.rows.append(["Size (W × H)", f"{ours.size_um[0]:.2f} × {ours.size_um[1]:.2f}",
                          f"{kit_s.size_um[0]:.2f} × {kit_s.size_um[1]:.2f}", "um"])
    sheet.sections.append(Section("Area", tables=[area]))

    # -- timing and power --------------------------------------------------------
    rows = [r for r in cmp.timing_rows(sides, corners) if not r.label.startswith("area")]
    sec = Section("Timing and power (from the Liberty files)", tables=[_table(sides, rows, corners)])
    sec.paragraphs.append(
        f"Corners: {_corner_text()}.  Values at {anchor_text()}, by the one computation "
        f"(itsel.char.anchor_figures) for our Liberty and for the kit's own "
        f"(libs.ref/sg13g2_stdcell/lib/).  Energy per output toggle: the mean of the rising and "
        f"falling internal energy of the output arc plus the anchor load's C·VDD²/2.")
    rn = cmp.role_note(cell, kspec)
    if rn:
        sec.paragraphs.append(f"Pins by role: {rn}.")
    sheet.sections.append(sec)

    # -- upset -----------------------------------------------------------------
    up = [c for c in corners if c in corners_mod.upset_names()]
    sec = Section("Single-event upset", tables=[_table(sides, cmp.upset_rows(sides, up), up)])
    sec.paragraphs.append(
        "Double-exponential current pulses into storage nodes of the extracted cell, on ITSEL's "
        f"upset bench; {kname} on the same bench, extracted the same way from the kit's GDS.  "
        "Four different measurements, each its own row: one node struck in hold (weakest node and "
        "stored value), two same-value nodes struck together, two opposite-value nodes struck "
        "together, and one node struck while the latch closes (swept over a window around the "
        "closing edge).  \"No flip up to X fC\" means nothing flipped at the top charge tried; it is "
        "a bound, not a Qcrit.  Compare only at the same pulse shape.")
    if not any((kit_upset or {}).get(c) for c in up):
        sec.paragraphs.append(f"The kit's upset figures were not given to this sheet (`itsel report "
                              f"--against {kname}` computes and caches them).")
    pt = _pairs_table(cell, layout, up)
    if pt is not None:
        sec.tables.append(pt)
        sec.paragraphs.append(
            "Sensitive pairs (the cell data's): two nodes struck together in hold, the lower pair Qcrit of "
            "the two stored values, from this build's upset figures; and how far apart the two nodes' "
            "drains are drawn (itsel.layout.spacing: the nearest centre-to-centre distance between their "
            "source/drain contact rows, NMOS to NMOS and PMOS to PMOS; \"-\": a node without a row of "
            "that kind).")
    sheet.sections.append(sec)
    before = _before_section(cell, sides, corners)
    if before is not None:
        sheet.sections.append(before)
    return sheet


BEFORE_FILE = "before.json"  # cells/<cell>/: the figures of an earlier design of the cell, by label


def _before_section(cell: CellSpec, sides: list, corners) -> Section | None:
    """The cell beside an earlier design of it, where cells/<cell>/before.json
    holds that design's figures ({"build", "figures": {label: {corner:
    text}}}, labels and texts as the comparison table writes them): one row
    per label of either, this build's text from the same rows as the tables
    above; a label one side lacks shows "—"."""
    import json

    path = cell.dir / BEFORE_FILE
    if not path.is_file():
        return None
    try:
        d = json.loads(path.read_text())
        old, build = d["figures"], str(d["build"])
        if not isinstance(old, dict) or not all(isinstance(v, dict) for v in old.values()):
            raise ValueError("figures: label -> {corner: text}")
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise ItselError(f"{path}: not a before-figures file ({e})") from e
    rows = cmp.timing_rows(sides, corners) + cmp.upset_rows(sides, corners)
    now = {r.label + (f" ({r.unit})" if r.unit else ""): {c: r.text(0, c) for c in corners} for r in rows}
    labels = list(now) + [k for k in old if k not in now]
    t = Table(["Figure"] + [f"{w} {corners_mod.short(c)}" for c in corners for w in ("before", "this build")])
    for k in labels:
        t.rows.append([k] + [x or cmp.MISSING for c in corners
                             for x in ((old.get(k) or {}).get(c, ""), (now.get(k) or {}).get(c, ""))])
    return Section("Before and after", paragraphs=[
        f"\"before\" (the build of {build}, cells/{cell.name}/{BEFORE_FILE}): {d.get('_doc', '')}; "
        f"\"this build\": the figures of the tables above."], tables=[t])


def _pair_qcrit(upset: dict | None, latch: str, a: str, b: str) -> float | None | str:
    """The lower pair Qcrit of the two stored values of a+b in one corner's
    upset figures (None: no flip up to the top charge; "" not swept)."""
    if not upset:
        return ""
    fig = upset[latch] if "latches" in upset else upset
    q = (fig.get("pair") or {}).get("qcrit_fc") or {}
    vals = [q.get(f"{x}+{y}/{v}") for x, y in ((a, b), (b, a)) for v in (0, 1) if f"{x}+{y}/{v}" in q]
    if not vals:
        return ""
    found = [v for v in vals if v is not None]
    return min(found) if found else None


def _pairs_table(cell: CellSpec, layout: dict, corners) -> Table | None:
    spacing = layout.get("pair_spacing_um") or {}
    rows = []
    for s in cell.storage:
        pol = dict(s.nodes)
        for a, b in s.pairs:
            sp = spacing.get(f"{a}+{b}") or {}
            qs = []
            for c in corners:
                v = _pair_qcrit((layout.get("upset") or {}).get(c), s.name, a, b)
                top = (((layout.get("upset") or {}).get(c) or {}).get("pair") or {}).get("top_fc", 200)
                qs.append(cmp.MISSING if v == "" else f"none up to {top:g}" if v is None else f"{v:.2f}")
            rows.append([f"{a}+{b}", "same" if pol[a] == pol[b] else "opposite"] + qs +
                        [cmp._num(sp.get("n"), 2) or "-", cmp._num(sp.get("p"), 2) or "-"])
    if not rows:
        return None
    return Table(["Pair", "Values"] + [f"Pair Qcrit {corners_mod.short(c)} (fC)" for c in corners] +
                 ["NMOS drains apart (um)", "PMOS drains apart (um)"], rows)


def write_datasheet(cell: CellSpec, figures: dict, kit: Kit, path: Path, kit_upset: dict | None = None,
                    targets: dict | None = None) -> DatasheetResult:
    sheet = datasheet_model(cell, figures, kit, kit_upset, targets)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sheet.render())
    return DatasheetResult(path=path, sheet=sheet)
