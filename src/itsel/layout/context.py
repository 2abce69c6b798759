"""Contexts a cell is used in: tapcap | cell | tapcap, mirrored arrays, and
mixed arrays of different cells in R0 and MY (make_mixed_context).

Rows are mirrored about their shared rails (row r > 0 odd: mirrored about
y = (r+1) H); every row starts and ends with a tapcap cell.  The tapcap is
whatever the caller passes (its GDS, and the CDL for context_cdl); its name
is read from those files (their one top cell / subcircuit) unless given.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..cdl import parse_cdl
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
    tapcap: str = ""  # top cell of the tapcap GDS used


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


def _one_top(gds: Path) -> str:
    ly = db.Layout()
    ly.read(str(gds))
    tops = [c.name for c in ly.top_cells()]
    if len(tops) != 1:
        raise ItselError(f"{gds} has {len(tops)} top cells ({', '.join(tops)}): name the tapcap")
    return tops[0]


def context_cdl(cell_cdl: Path, tapcap_cdl: Path, cell: str, top: str, pins: list[str],
                tapcap: str | None = None) -> str:
    """CDL of the single context: tapcap | cell | tapcap, ports by name.  The
    tapcap is the one subcircuit of ``tapcap_cdl`` (or ``tapcap``); its pins
    (the supplies) are joined to the top's nets of the same names."""
    subs = parse_cdl(tapcap_cdl)
    if tapcap is None:
        if len(subs) != 1:
            raise ItselError(f"{tapcap_cdl} holds {len(subs)} subcircuits: name the tapcap")
        tapcap = next(iter(subs))
    if tapcap not in subs:
        raise ItselError(f"{tapcap_cdl}: no subcircuit {tapcap}")
    tpins = subs[tapcap].pins
    lost = [p for p in tpins if p not in pins]
    if lost:
        raise ItselError(f"tapcap {tapcap} pin(s) {', '.join(lost)} are not among the context's pins "
                         f"{', '.join(pins)}")
    body = [Path(tapcap_cdl).read_text().rstrip(), Path(cell_cdl).read_text().rstrip(),
            f".SUBCKT {top} {' '.join(pins)}",
            f"XTL {' '.join(tpins)} {tapcap}",
            f"XC {' '.join(pins)} {cell}",
            f"XTR {' '.join(tpins)} {tapcap}",
            f".ENDS {top}"]
    return "\n".join(body) + "\n"


def make_context(kind: str, cell_gds: Path, cell: str, tapcap_gds: Path, tech, out_dir: Path,
                 cols: int = 2, rows: int = 2, flat: bool = False,
                 tapcap: str | None = None) -> ContextResult:
    """Place ``cell`` between tapcap cells (``tapcap``, default: the one top
    cell of ``tapcap_gds``): kind 'single' (one row, one cell, pin labels
    lifted to the top), 'array' (cols x rows, mirrored rows) or 'row' (one
    row with flipped cells and tapcaps inside the row).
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
    tapcap = tapcap or _one_top(Path(tapcap_gds))
    t = _read_cell(ly, Path(tapcap_gds), tapcap) if tapcap != cell else c
    pb = tech.layers["prBoundary"]
    cw, ch = _width(c, ly, pb)
    tw, th = _width(t, ly, pb)
    if ch != th:
        raise ItselError(f"{cell} is {ch * DBU} um high but {tapcap} is {th * DBU} um")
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
                         width=bb.width() * DBU, height=bb.height() * DBU, tapcap=tapcap)


def mixed_pattern(n_cells: int, row: int) -> list[tuple[int, bool]]:
    """(cell index, mirrored about its vertical axis) from left to right of
    row ``row`` of a mixed array of ``n_cells`` different cells: every cell
    twice, once as drawn (R0) and once mirrored (MY), alternating, so each
    cell meets every other one on both of its sides in both orientations;
    odd rows start with the next cell (different neighbours across the rail)."""
    if n_cells < 1:
        raise ItselError("a mixed array needs at least one cell")
    order = [(k + row) % n_cells for k in range(n_cells)]
    seq = order + order
    # orientations alternate along the row; with an even count the second
    # pass starts on the other one, so every cell is placed R0 once and MY once
    return [(k, (j + (j // n_cells if n_cells % 2 == 0 else 0)) % 2 == 1) for j, k in enumerate(seq)]


def make_mixed_context(cells: list[tuple[Path, str]], tapcap_gds: Path, tech, out_dir: Path,
                       rows: int = 2, tapcap: str | None = None, name: str = "mixed") -> ContextResult:
    """Rows of different cells (``cells``: (GDS, top cell)) between end-caps:
    each row is end-cap | the cells of mixed_pattern() in R0 and MY | end-cap
    (MY), rows mirrored about their shared rails as in make_context's arrays.
    ``cols`` of the result is the number of cell instances per row."""
    if rows < 1:
        raise ItselError("a mixed array needs at least one row")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = DBU
    top = ly.create_cell(name)
    pb = tech.layers["prBoundary"]
    cs = [_read_cell(ly, Path(g), n) for g, n in cells]
    tapcap = tapcap or _one_top(Path(tapcap_gds))
    t = _read_cell(ly, Path(tapcap_gds), tapcap)
    tw, th = _width(t, ly, pb)
    widths = []
    for (g, n), c in zip(cells, cs):
        w, h = _width(c, ly, pb)
        if h != th:
            raise ItselError(f"{n} is {h * DBU} um high but {tapcap} is {th * DBU} um")
        widths.append(w)
    n_inst = 0
    for r in range(rows):
        y, ymir = (r * th, False) if r % 2 == 0 else ((r + 1) * th, True)
        top.insert(db.CellInstArray(t.cell_index(), db.Trans(db.Trans.M0 if ymir else db.Trans.R0, -tw, y)))
        x = 0
        pattern = mixed_pattern(len(cs), r)
        for k, my in pattern:
            w = widths[k]
            if my:  # mirrored about its vertical axis (and about the rail in odd rows)
                tr = db.Trans(db.Trans.R180 if ymir else db.Trans.M90, x + w, y)
            else:
                tr = db.Trans(db.Trans.M0 if ymir else db.Trans.R0, x, y)
            top.insert(db.CellInstArray(cs[k].cell_index(), tr))
            x += w
        top.insert(db.CellInstArray(t.cell_index(), db.Trans(db.Trans.R180 if ymir else db.Trans.M90, x + tw, y)))
        n_inst = len(pattern)
    gds = out_dir / f"{name}.gds"
    write_gds(ly, gds)
    bb = top.bbox_per_layer(ly.find_layer(*pb))
    return ContextResult(gds=gds, top=name, kind="mixed", cols=n_inst, rows=rows,
                         width=bb.width() * DBU, height=bb.height() * DBU, tapcap=tapcap)


def _read_top(gds: Path, top: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    if c is None:
        raise ItselError(f"{gds} has no cell {top}")
    return ly, c


def _strap_pads(box: db.Box, dbu: float, tech, reach: float) -> db.Region:
    """The pads of the rail-to-strap via stacks on one layer: a band of
    ``reach`` on each side of every rail (each multiple of the cell height)
    across the whole width of ``box``."""
    h = int(round(float(tech.CELL_HEIGHT) / dbu))
    r = int(round(reach / dbu))
    pads = db.Region()
    for k in range(-(-box.bottom // h), box.top // h + 1):
        pads.insert(db.Box(box.left, k * h - r, box.right, k * h + r))
    return pads


def strap_shorts(gds_in: Path, top: str, tech) -> dict[str, int]:
    """Per layer of the tech's RAIL_VIA_REACH: the cell's shapes (merged) that
    touch or overlap the pads of the rail via stacks.  The pads are the
    rail's net; a signal shape that reaches them merges with them, a short
    the kit's spacing rules no longer see in the under-strap copy.  Empty
    when nothing touches."""
    ly, c = _read_top(gds_in, top)
    box = c.bbox()
    out = {}
    for layer, reach in tech.RAIL_VIA_REACH.items():
        li = ly.find_layer(*tech.layers[layer])
        if li is None:
            continue
        shapes = db.Region(c.begin_shapes_rec(li)).merged()
        n = shapes.interacting(_strap_pads(box, ly.dbu, tech, reach)).count()
        if n:
            out[layer] = n
    return out


def under_strap(gds_in: Path, top: str, gds_out: Path, tech) -> Path:
    """A cell (or context) as it sits under a PDN strap: the pads of the
    platform's rail-to-strap via stacks on the layers a cell draws (the tech's
    RAIL_VIA_REACH) drawn on every rail (each multiple of the cell height
    within the layout) across the whole width, a strap anywhere."""
    ly, c = _read_top(gds_in, top)
    box = c.bbox()
    for layer, reach in tech.RAIL_VIA_REACH.items():
        c.shapes(ly.layer(*tech.layers[layer])).insert(_strap_pads(box, ly.dbu, tech, reach))
    write_gds(ly, Path(gds_out))
    return Path(gds_out)
