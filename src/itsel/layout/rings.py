"""Ring-closure check: every NMOS n+ Activ island lies in a hole of the ptap
region that holds no other island.

ptap   = (Activ AND pSD) NOT NWell  (p+ substrate tie)
island = (Activ NOT pSD) NOT NWell, merged (connected n+ Activ, gates included)
Evaluated on the flattened top cell, i.e. in the context given (a cell between
its tapcap cells, or an array).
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


def _region(ly: db.Layout, top: db.Cell, tech, name: str) -> db.Region:
    ln, dt = tech.layers[name]
    li = ly.find_layer(ln, dt)
    if li is None:
        return db.Region()
    r = db.Region(top.begin_shapes_rec(li))
    r.merge()
    return r


def check_rings(gds: Path, top: str, tech) -> RingResult:
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    if c is None:
        raise ItselError(f"{gds} has no cell {top}")
    act = _region(ly, c, tech, "Activ")
    psd = _region(ly, c, tech, "pSD")
    nw = _region(ly, c, tech, "NWell")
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
