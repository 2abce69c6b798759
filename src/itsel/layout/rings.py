"""Ring-closure check: every NMOS n+ Activ island lies in a hole of the ptap
region that holds no other island.

ptap   = (Activ AND pSD) NOT NWell  (p+ substrate tie)
island = (Activ NOT pSD) NOT NWell, merged (connected n+ Activ, gates included)
Evaluated on the flattened top cell, i.e. in the context given (a cell between
its tapcap cells, or an array).

The check cannot pass on a layer it cannot see: a layer name missing from the
tech's layer map is an error, and so is a layout with Activ but no pSD or no
NWell under its top cell (n+ and p+, PWell and NWell could not be told apart).
A layout with no Activ at all is an error too, unless the caller states that
0 NMOS islands are expected (a cell without diffusion: nothing to ring).
``island_count_problems`` compares the islands found in each context with
the count the cells' data expect (``expected_islands``).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..errors import ItselError


@dataclass
class RingResult:
    ok: bool
    islands: int
    problems: list[str] = field(default_factory=list)
    holes: int = 0


NEEDED_LAYERS = ("Activ", "pSD", "NWell")


def _layer(tech, name: str) -> tuple[int, int]:
    try:
        return tech.layers[name]
    except KeyError:
        raise ItselError(f"ring closure: the tech's layer map has no {name} layer "
                         f"(it needs {', '.join(NEEDED_LAYERS)})") from None


def _region(ly: db.Layout, top: db.Cell, tech, name: str) -> db.Region:
    """``name``'s shapes under ``top`` (merged); empty if the layout has none."""
    ln, dt = _layer(tech, name)
    li = ly.find_layer(ln, dt)
    if li is None:
        return db.Region()
    r = db.Region(top.begin_shapes_rec(li))
    r.merge()
    return r


def check_rings(gds: Path, top: str, tech, expect_islands: int | None = None) -> RingResult:
    """Every n+ island of ``top`` in ``gds`` inside its own closed ptap ring.
    ``expect_islands`` (the count the cells' data give for this layout) is
    used for one thing only: a layout without Activ is accepted when it is 0.
    Comparing the count found with the data is ``island_count_problems``."""
    layers = {n: _layer(tech, n) for n in NEEDED_LAYERS}
    if not Path(gds).is_file():
        raise ItselError(f"ring closure: no layout {gds}")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise ItselError(f"ring closure: {gds} is not a layout klayout can read ({e})") from e
    c = ly.cell(top)
    if c is None:
        raise ItselError(f"{gds} has no cell {top}")
    act = _region(ly, c, tech, "Activ")
    psd = _region(ly, c, tech, "pSD")
    nw = _region(ly, c, tech, "NWell")

    def absent(name: str) -> ItselError:
        ln, dt = layers[name]
        return ItselError(f"ring closure: {gds} has no {name} (GDS layer {ln}/{dt}) under {top}")

    if act.is_empty():
        if expect_islands == 0:
            return RingResult(ok=True, islands=0, problems=[], holes=0)
        raise absent("Activ")
    for name, reg in (("pSD", psd), ("NWell", nw)):
        if reg.is_empty():
            raise absent(name)
    ptap = ((act & psd) - nw).merged()
    islands = sorted(((act - psd) - nw).merged().each(),
                     key=lambda p: (p.bbox().left, p.bbox().bottom))
    holes = []
    for poly in ptap.each():
        for h in range(poly.holes()):
            holes.append(db.Polygon(list(poly.each_point_hole(h))))
    holes.sort(key=lambda p: (p.bbox().left, p.bbox().bottom))
    dbu = ly.dbu
    problems: list[str] = []
    members: dict[int, list[int]] = {}

    def where(p: db.Polygon) -> str:
        b = p.bbox()
        return f"({b.left * dbu:.3f},{b.bottom * dbu:.3f};{b.right * dbu:.3f},{b.top * dbu:.3f})"

    for i, isl in enumerate(islands):
        ir = db.Region(isl)
        found = None
        for j, hp in enumerate(holes):
            if not isl.bbox().inside(hp.bbox()):
                continue
            if (ir - db.Region(hp)).is_empty():
                found = j
                break
        if found is None:
            problems.append(f"n+ island {where(isl)} is not inside a closed ptap ring")
        else:
            members.setdefault(found, []).append(i)
    for j in sorted(members):
        if len(members[j]) > 1:
            problems.append(f"ptap ring hole {where(holes[j])} holds {len(members[j])} n+ islands: "
                            + ", ".join(where(islands[i]) for i in members[j]))
    return RingResult(ok=not problems,
                      islands=len(islands), problems=problems, holes=len(holes))


def expected_islands(cell_islands: int, cap_islands: int, cols: int = 1, rows: int = 1) -> int:
    """NMOS islands in a context of ``rows`` rows of ``cols`` copies of a cell
    with ``cell_islands`` islands, each row between two end-caps with
    ``cap_islands`` (end-cap | cell | end-cap is cols = rows = 1)."""
    for what, v in (("cell_islands", cell_islands), ("cap_islands", cap_islands), ("cols", cols),
                    ("rows", rows)):
        if isinstance(v, bool) or not isinstance(v, int) or v < 0:
            raise ItselError(f"expected_islands: {what} must be a count, got {v!r}")
    return rows * (cols * cell_islands + 2 * cap_islands)


def island_count_problems(expected: dict[str, int], found: dict[str, int]) -> list[str]:
    """The contexts (by name) whose NMOS island count found differs from the
    count expected from the cells' data; a context in one table and not the
    other is a problem too.  Empty when every count agrees."""
    out: list[str] = []
    for k in expected:
        if k not in found:
            out.append(f"{k}: {expected[k]} NMOS island(s) expected, none counted")
        elif found[k] != expected[k]:
            out.append(f"{k}: {expected[k]} NMOS island(s) expected from the cell data, {found[k]} found")
    for k in found:
        if k not in expected:
            out.append(f"{k}: {found[k]} NMOS island(s) found, no count expected")
    return out
