"""Contexts a cell is used in: tapcap | cell | tapcap, and mirrored arrays.

Rows are mirrored about their shared rails (row r > 0 odd: mirrored about
y = (r+1) H); every row starts and ends with a tapcap cell.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..errors import ItselError
from .primitives import DBU, write_gds


@dataclass
class ContextResult:
    gds: Path
    top: str
    kind: str
    cols: int
    rows: int
    width: float
    height: float


def _read_cell(target: db.Layout, gds: Path, name: str) -> db.Cell:
    src = db.Layout()
    src.read(str(gds))
    c = src.cell(name)
    if c is None:
        raise ItselError(f"{gds} has no cell {name}")
    new = target.create_cell(name)
    new.copy_tree(c)
    return new


def _width(cell: db.Cell, layout: db.Layout, boundary_layer: tuple[int, int]) -> tuple[int, int]:
    li = layout.find_layer(*boundary_layer)
    if li is None:
        raise ItselError(f"cell {cell.name} has no prBoundary")
    bb = cell.bbox_per_layer(li)
    return bb.width(), bb.height()


def _lift_pin_labels(ly: db.Layout, top: db.Cell, cell: db.Cell, tech) -> None:
    """Copy the middle cell's pin labels (x.text layers) into the context's top
    cell, so the context has the cell's ports (LVS of a context)."""
    for lname in sorted(tech.layers):
        if not lname.endswith(".text"):
            continue
        li = ly.find_layer(*tech.layers[lname])
        if li is None:
            continue
        for s in cell.shapes(li).each(db.Shapes.STexts):
            top.shapes(li).insert(s.text)


def context_cdl(cell_cdl: Path, tapcap_cdl: Path, cell: str, top: str, pins: list[str]) -> str:
    """CDL of the single context: tapcap_x1 | cell | tapcap_x1 (ports by name)."""
    body = [Path(tapcap_cdl).read_text().rstrip(), Path(cell_cdl).read_text().rstrip(),
            f".SUBCKT {top} {' '.join(pins)}",
            "XTL VDD VSS tapcap_x1",
            f"XC {' '.join(pins)} {cell}",
            "XTR VDD VSS tapcap_x1",
            f".ENDS {top}"]
    return "\n".join(body) + "\n"


def make_context(kind: str, cell_gds: Path, cell: str, tapcap_gds: Path, tech, out_dir: Path,
                 cols: int = 2, rows: int = 2, flat: bool = False) -> ContextResult:
    """Place ``cell`` between tapcap_x1 cells: kind 'single' (one row, one cell,
    pin labels lifted to the top), 'array' (cols x rows, mirrored rows) or
    'row' (one row with flipped cells and tapcaps inside the row).
    ``flat`` flattens the result (LVS of a context against context_cdl())."""
    if kind not in ("single", "array", "row"):
        raise ItselError(f"context kind must be 'single', 'array' or 'row', not {kind!r}")
    if kind in ("single", "row"):
        cols, rows = 1, 1
    if cols < 1 or rows < 1:
        raise ItselError("an array needs at least one column and one row")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = DBU
    top_name = f"{cell}_array{cols}x{rows}" if kind == "array" else f"{cell}_{kind}"
    if flat:
        top_name += "_flat"
    top = ly.create_cell(top_name)
    c = _read_cell(ly, Path(cell_gds), cell)
    t = _read_cell(ly, Path(tapcap_gds), "tapcap_x1") if cell != "tapcap_x1" else c
    pb = tech.layers["prBoundary"]
    cw, ch = _width(c, ly, pb)
    tw, th = _width(t, ly, pb)
    if ch != th:
        raise ItselError(f"{cell} is {ch * DBU} um high but tapcap_x1 is {th * DBU} um")
    if kind == "row":
        # every abutment a placer can make: T|C, C|C(MY), C(MY)|C, C|T(MY),
        # T(MY)|T (tapcaps back to back), T|C(MY), C(MY)|T(MY)
        x = 0
        for inst, mirror in ((t, False), (c, False), (c, True), (c, False), (t, True), (t, False),
                             (c, True), (t, True)):
            w = tw if inst is t else cw
            tr = db.Trans(db.Trans.M90, x + w, 0) if mirror else db.Trans(db.Trans.R0, x, 0)
            top.insert(db.CellInstArray(inst.cell_index(), tr))
            x += w
        rows = 0
    for r in range(rows):
        # even rows as drawn, odd rows mirrored about their top rail (MX);
        # the right-hand tapcap is mirrored about its vertical axis (MY)
        y, ymir = (r * ch, False) if r % 2 == 0 else ((r + 1) * ch, True)
        left = db.Trans(db.Trans.M0 if ymir else db.Trans.R0, -tw, y)
        right = db.Trans(db.Trans.R180 if ymir else db.Trans.M90, cols * cw + tw, y)
        top.insert(db.CellInstArray(t.cell_index(), left))
        for k in range(cols):
            tr = db.Trans(db.Trans.M0 if ymir else db.Trans.R0, k * cw, y)
            top.insert(db.CellInstArray(c.cell_index(), tr))
        top.insert(db.CellInstArray(t.cell_index(), right))
    if kind == "single":
        _lift_pin_labels(ly, top, c, tech)
    if flat:
        top.flatten(-1, True)
    gds = out_dir / f"{top_name}.gds"
    write_gds(ly, gds)
    bb = top.bbox_per_layer(ly.find_layer(*pb))
    return ContextResult(gds=gds, top=top_name, kind=kind, cols=cols, rows=max(rows, 1),
                         width=bb.width() * DBU, height=bb.height() * DBU)
