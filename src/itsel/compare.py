"""One ITSEL cell beside one kit cell, corner by corner: the rows that
`itsel report --against`, the README table and the datasheet all print.

Every timing, capacitance, energy and leakage figure is
itsel.char.anchor_figures of a Liberty cell (ours: build/<cell>/<cell>_<corner>.lib;
the kit's: its own Liberty), so the three outputs cannot disagree.  Upset
figures are upset_figures(...).as_dict() (ours from summary.json
figures.upset[corner]; the kit's from the same bench on the extracted kit
cell, itsel.kitfigures.kit_upsets).

Rows that measure different things are never one row: single-node Qcrit in
hold, Qcrit of two nodes struck together (same-value and opposite-value
pairs) and single-node Qcrit while the latch closes are separate rows, and
"no flip up to 200 fC" is written as such, never as a number.

Labels name pins by the cell's roles (read from its data), never by a
constant.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from . import corners as corners_mod
from .cells import CellSpec, get_cell
from .errors import ItselError
from .kit import Kit
from .qcritfigures import MISSING, UPSET_FIGURES, UPSET_LABELS, gate_text, pulse_text
from .views import liberty as lb


def anchor_of(lib_cell: lb.Cell, spec: CellSpec, corner: str) -> dict:
    """THE figures of a Liberty cell at the kit's anchor (itsel.char)."""
    from .char import anchor_figures

    return anchor_figures(lib_cell, spec, corners_mod.get(corner).vdd)


# ---------------------------------------------------------------------------
# a side of the comparison
# ---------------------------------------------------------------------------
@dataclass
class Side:
    spec: CellSpec
    anchor: dict[str, dict | None] = field(default_factory=dict)  # corner -> anchor_figures | None
    upset: dict[str, dict | None] = field(default_factory=dict)  # upset corner -> as_dict() | None
    area_um2: float | None = None
    size_um: tuple[float, float] | None = None
    lib_paths: dict[str, str] = field(default_factory=dict)  # corner -> where the Liberty came from
    upset_from: str = ""

    @property
    def name(self) -> str:
        return self.spec.name


def read_summary(path: Path, stage: str = "compare") -> dict:
    """A cell's build/<cell>/summary.json as a dict; a missing file, one that
    is not JSON, not an object or has no "status" raises ItselError naming
    ``stage`` and the file (never read as 'not built')."""
    path = Path(path)
    if not path.is_file():
        raise ItselError(f"{stage}: no {path}")
    try:
        s = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise ItselError(f"{stage}: {path} is not readable JSON ({e}); rebuild the cell or remove the folder") from e
    if not isinstance(s, dict) or "status" not in s:
        raise ItselError(f"{stage}: {path} is not a build summary (no \"status\"); rebuild the cell")
    return s


def built_cells(build_root: Path, cells_dir: Path | None = None) -> list[str]:
    """ITSEL storage cells built under ``build_root`` with every gate passed.
    Folders not named after a cell of ``cells_dir`` (the block, the kit
    cache, kitcheck) are not cells; a cell's summary.json that cannot be
    read raises (read_summary)."""
    from .cells import cell_names

    known = set(cell_names(cells_dir))
    out = []
    for p in sorted(Path(build_root).glob("*/summary.json")):
        if p.parent.name not in known:
            continue
        s = read_summary(p, "compare (built cells)")
        spec = get_cell(p.parent.name, cells_dir)
        if s["status"] == "pass" and spec.is_storage:
            out.append(spec.name)
    return out


def our_side(build_root: Path, name: str, corners=None, cells_dir: Path | None = None,
             libs: dict | None = None) -> Side:
    """A built cell: summary.json and build/<cell>/<cell>_<corner>.lib.  A
    corner without a Liberty has anchor None (shown as not built there).
    ``libs`` (corner -> path | Library) overrides where the Liberty is read."""
    spec = get_cell(name, cells_dir)
    d = Path(build_root) / name
    sp = d / "summary.json"
    if not sp.is_file():
        raise ItselError(f"compare: {name} is not built under {build_root} (no {sp}): run `itsel build {name}`")
    s = read_summary(sp, f"compare ({name})")
    figs = s.get("figures") or {}
    side = Side(spec, area_um2=figs.get("area_um2"),
                size_um=(figs["width_um"], figs["height_um"]) if "width_um" in figs and "height_um" in figs
                else None, upset_from=f"{sp}")
    for c in corners if corners is not None else corners_mod.names():
        src = (libs or {}).get(c, d / f"{name}_{c}.lib")
        if isinstance(src, lb.Library):
            side.anchor[c] = anchor_of(src.cell(name), spec, c)
            side.lib_paths[c] = "(given Library)"
        elif Path(src).is_file():
            side.anchor[c] = anchor_of(lb.read_liberty(src).cell(name), spec, c)
            side.lib_paths[c] = str(src)
        else:
            side.anchor[c] = None
    up = figs.get("upset") or {}
    for c in corners_mod.upset_names():
        side.upset[c] = up.get(c)
    return side


def side_from_libs(spec: CellSpec, libs: dict, figures: dict | None = None) -> Side:
    """A cell from Liberty objects/paths and a figures dict (the datasheet's input)."""
    figs = figures or {}
    side = Side(spec, area_um2=figs.get("area_um2"),
                size_um=(figs["width_um"], figs["height_um"]) if "width_um" in figs and "height_um" in figs
                else None)
    for c in corners_mod.names():
        src = libs.get(c)
        if src is None:
            side.anchor[c] = None
            continue
        lib = src if isinstance(src, lb.Library) else lb.read_liberty(src)
        side.anchor[c] = anchor_of(lib.cell(spec.name), spec, c)
        side.lib_paths[c] = "(given Library)" if isinstance(src, lb.Library) else str(src)
    up = figs.get("upset") or {}
    for c in corners_mod.upset_names():
        side.upset[c] = up.get(c)
    return side


def kit_side(kit: Kit, spec: CellSpec, corners=None, upset: dict | None = None) -> Side:
    """A kit cell: its Liberty at each corner, its LEF size, and upset figures
    (corner -> dict) from itsel.kitfigures.kit_upsets when given."""
    from .kitfigures import kit_lib_cell, kit_size_um

    side = Side(spec, size_um=kit_size_um(kit, spec.name),
                upset_from="ITSEL's upset bench on the kit cell extracted from the kit's GDS")
    for c in corners if corners is not None else corners_mod.names():
        cell = kit_lib_cell(kit, c, spec.name)
        side.area_um2 = cell.area
        side.anchor[c] = anchor_of(cell, spec, c)
        side.lib_paths[c] = str(kit.stdcell_lib(c))
    for c in corners_mod.upset_names():
        side.upset[c] = (upset or {}).get(c)
    return side


# ---------------------------------------------------------------------------
# pins by role
# ---------------------------------------------------------------------------
def timing_pin(spec: CellSpec) -> str | None:
    """The enable (latch) or clock (flop) pin."""
    for role in ("enable", "clock"):
        if spec.has_role(role):
            return spec.pin_by_role(role)
    return None


def pin_of(spec: CellSpec, role: str) -> str | None:
    return spec.pin_by_role(role) if spec.has_role(role) else None


def names(spec: CellSpec) -> dict[str, str]:
    """Pin names by role for labels: clk (enable or clock), d, q, clr."""
    return {"clk": timing_pin(spec) or "clock", "d": pin_of(spec, "data") or "data",
            "q": pin_of(spec, "q") or "output", "clr": pin_of(spec, "clear") or "clear",
            "edge": "falling (closing) edge" if spec.kind == "latch" else "rising edge"}


# ---------------------------------------------------------------------------
# timing / power rows
# ---------------------------------------------------------------------------
# (label with {clk} {d} {q} {clr} {edge}, anchor keys, unit, digits)
TIMING_ROWS = (
    ("{clk}->{q} delay, {q} rise / fall", ("clk_q_rise_ns", "clk_q_fall_ns"), "ns", 3),
    ("{clk}->{q} transition, {q} rise / fall", ("clk_q_rise_tran_ns", "clk_q_fall_tran_ns"), "ns", 3),
    ("{d}->{q} delay (transparent), {q} rise / fall", ("d_q_rise_ns", "d_q_fall_ns"), "ns", 3),
    ("setup, {d} rise / fall to the {edge} of {clk}", ("setup_rise_ns", "setup_fall_ns"), "ns", 3),
    ("hold, {d} rise / fall after the {edge} of {clk}", ("hold_rise_ns", "hold_fall_ns"), "ns", 3),
    ("minimum {clk} pulse, high / low", ("mpw_high_ns", "mpw_low_ns"), "ns", 3),
    ("{clr}->{q} delay", ("clear_q_ns",), "ns", 3),
    ("recovery / removal of {clr}", ("recovery_ns", "removal_ns"), "ns", 3),
    ("energy per output toggle, incl. the anchor load", ("energy_toggle_fJ",), "fJ", 1),
    ("leakage", ("leakage_pW",), "pW", 1),
)
CAP_ROLES = (("data",), ("enable", "clock"), ("clear",))


@dataclass
class Row:
    label: str
    unit: str
    cells: dict[tuple[int, str], str]  # (side index, corner) -> text

    def text(self, i: int, corner: str) -> str:
        return self.cells.get((i, corner), "")


def _num(v, digits: int) -> str | None:
    return None if v is None else f"{v:.{digits}f}"


def _vals(a: dict | None, keys, digits) -> str:
    if a is None:
        return "not built at this corner"
    vs = [_num(a.get(k), digits) for k in keys]
    if all(v is None for v in vs):
        return MISSING
    return " / ".join(v if v is not None else MISSING for v in vs)


def area_row(sides: list[Side], corners) -> Row:
    def t(s: Side) -> str:
        if s.area_um2 is None:
            return MISSING
        return f"{s.area_um2:.2f}" + (f" ({s.size_um[0]:.2f} x {s.size_um[1]:.2f})" if s.size_um else "")

    return Row("area, width x height", "um2", {(i, c): t(s) for i, s in enumerate(sides) for c in corners})


def cap_rows(sides: list[Side], corners) -> list[Row]:
    rows = []
    for roles in CAP_ROLES:
        pins = [next((s.spec.pin_by_role(r) for r in roles if s.spec.has_role(r)), None) for s in sides]
        if all(p is None for p in pins):
            continue
        label = f"pin capacitance, {' or '.join(roles)} pin: " + " / ".join(
            p if i == 0 else f"kit {p}" for i, (s, p) in enumerate(zip(sides, pins)) if p is not None)
        cells = {}
        for i, (s, p) in enumerate(zip(sides, pins)):
            for c in corners:
                a = s.anchor.get(c)
                cells[(i, c)] = ("not built at this corner" if a is None else MISSING if p is None
                                 else _num((a.get("cap_fF") or {}).get(p), 2) or MISSING)
        rows.append(Row(label, "fF", cells))
    return rows


def timing_rows(sides: list[Side], corners) -> list[Row]:
    """Area, delays, constraints, pin capacitance, energy, leakage: each
    side at each corner, one row per figure (rows no side has are left out)."""
    nm = names(sides[0].spec)
    rows = [area_row(sides, corners)]
    caps = cap_rows(sides, corners)
    for label, keys, unit, digits in TIMING_ROWS:
        if not any(a is not None and any(a.get(k) is not None for k in keys)
                   for s in sides for a in s.anchor.values()):
            continue
        if label.startswith("energy"):
            rows += caps
            caps = []
        rows.append(Row(label.format(**nm), unit,
                        {(i, c): _vals(s.anchor.get(c), keys, digits) for i, s in enumerate(sides)
                         for c in corners}))
    return rows + caps


# ---------------------------------------------------------------------------
# upset rows: hold, pair and window Qcrit, each on its own
# ---------------------------------------------------------------------------
def upset_rows(sides: list[Side], corners=None) -> list[Row]:
    """Pulse shape, the 50 fC gate, then hold, pair (same / opposite) and
    closing-edge Qcrit, each its own row, at the upset corners."""
    cs = [c for c in (corners if corners is not None else corners_mod.names()) if c in corners_mod.upset_names()]

    def row(label, unit, fn):
        return Row(label, unit, {(i, c): fn(s.upset.get(c), s.spec) if s.upset.get(c) is not None
                                 else "not run" for i, s in enumerate(sides) for c in cs})

    rows = [row("pulse shape, double exponential tau_r / tau_f", "ps", pulse_text),
            row("hold, one storage node struck, every node and value (gate)", "", gate_text)]
    for key, label in UPSET_LABELS.items():
        rows.append(row(label, "fC", lambda d, s, key=key: UPSET_FIGURES[key](d, s).text()))
    return rows


# ---------------------------------------------------------------------------
# markdown
# ---------------------------------------------------------------------------
def grid(sides: list[Side], rows: list[Row], corners) -> tuple[list[str], list[list[str]]]:
    """Header and cells: figure | <side0> <corner> | <side1> <corner> | ... per corner."""
    cs = [c for c in corners if any((i, c) in r.cells for r in rows for i in range(len(sides)))]
    head = ["figure"] + [f"{s.name} {corners_mod.short(c)}" for c in cs for s in sides]
    body = [[r.label + (f" ({r.unit})" if r.unit else "")] + [r.text(i, c) for c in cs for i in range(len(sides))]
            for r in rows]
    return head, body


def table(sides: list[Side], rows: list[Row], corners) -> list[str]:
    """The grid as markdown lines."""
    head, body = grid(sides, rows, corners)
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(b) + " |" for b in body]


def role_note(ours: CellSpec, kit: CellSpec) -> str:
    """Which kit pin is which of ours (by role)."""
    pairs = []
    for roles in CAP_ROLES + (("q",), ("qn",)):
        a = next((ours.pin_by_role(r) for r in roles if ours.has_role(r)), None)
        b = next((kit.pin_by_role(r) for r in roles if kit.has_role(r)), None)
        if a and b and a != b:
            pairs.append(f"the kit's {b} is our {a}")
    return "; ".join(pairs)
