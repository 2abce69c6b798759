"""XOR check against the kit's standard cells: is our layout a kit cell?

Our cell's Activ (1/0), GatPoly (5/0) and Metal1 (8/0) are compared with those
of every cell in libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds.  Both sides
are flattened and merged, and aligned on the lower-left corner of the bounding
box of the three layers together (so any translation is caught, not only a
shared origin).  Our cell is tried as drawn (R0) and mirrored (MX, MY, R180).
A kit cell is skipped without an XOR when the per-layer bounding-box sizes
differ; otherwise it is "equal" when the XOR of each of the three layers is
empty.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .errors import ItselError
from .kit import Kit

XOR_LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
ORIENTATIONS = {
    "R0": kdb.Trans.R0,
    "MX": kdb.Trans.M0,  # mirrored about the x axis (rows are mirrored so)
    "MY": kdb.Trans.M90,  # mirrored about the y axis
    "R180": kdb.Trans.R180,
}


@dataclass
class XorResult:
    equal_to: list[str]  # kit cells whose three layers all equal ours (XOR empty)
    orientations: dict[str, list[str]] = field(default_factory=dict)  # kit cell -> ours' orients
    compared: int = 0  # kit cells XOR-ed in at least one orientation
    skipped: int = 0  # kit cells skipped on bounding-box size alone
    kit_cells: int = 0

    @property
    def ok(self) -> bool:
        """True when our layout equals no kit cell."""
        return not self.equal_to


@dataclass
class _Shapes:
    layers: dict[str, kdb.Region]
    sizes: tuple[tuple[int, int], ...]  # per-layer bbox (w, h), normalised

    @classmethod
    def of(cls, layers: dict[str, kdb.Region]) -> "_Shapes":
        box = kdb.Box()
        for r in layers.values():
            box += r.bbox()
        shift = kdb.Trans(-box.left, -box.bottom) if not box.empty() else kdb.Trans()
        norm = {k: r.transformed(shift) for k, r in layers.items()}
        sizes = tuple((r.bbox().width(), r.bbox().height()) if not r.is_empty() else (0, 0)
                      for _, r in sorted(norm.items()))
        return cls(norm, sizes)

    def transformed(self, t: kdb.Trans) -> "_Shapes":
        return _Shapes.of({k: r.transformed(t) for k, r in self.layers.items()})

    def equals(self, other: "_Shapes") -> bool:
        if self.sizes != other.sizes:
            return False
        return all((self.layers[k] ^ other.layers[k]).is_empty() for k in XOR_LAYERS)


def _layers(ly: kdb.Layout, cell: kdb.Cell) -> dict[str, kdb.Region]:
    out = {}
    for name, (l, d) in XOR_LAYERS.items():
        li = ly.find_layer(l, d)
        out[name] = (kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None
                     else kdb.Region())
    return out


def _read(gds: Path) -> kdb.Layout:
    gds = Path(gds)
    if not gds.is_file():
        raise ItselError(f"GDS not found: {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly


def xor_against_kit(gds: Path, top: str, kit: Kit, kit_gds: Path | None = None) -> XorResult:
    """Kit cells whose Activ, GatPoly and Metal1 equal those of ``top`` in ``gds``
    (in any of R0/MX/MY/R180 of our cell, after aligning the bounding boxes)."""
    ly = _read(gds)
    if not ly.has_cell(top):
        raise ItselError(f"{gds}: no cell {top!r}")
    ours0 = _Shapes.of(_layers(ly, ly.cell(top)))
    if all(r.is_empty() for r in ours0.layers.values()):
        raise ItselError(f"{gds} ({top}): no Activ, GatPoly or Metal1 to compare with the kit")
    ours = {name: ours0.transformed(t) for name, t in ORIENTATIONS.items()}
    sizes = {s.sizes for s in ours.values()}
    kly = _read(kit_gds or kit.stdcell_gds)
    res = XorResult(equal_to=[])
    for kc in kly.each_cell():
        res.kit_cells += 1
        theirs = _Shapes.of(_layers(kly, kc))
        if theirs.sizes not in sizes:
            res.skipped += 1
            continue
        res.compared += 1
        hits = [o for o, s in ours.items() if s.equals(theirs)]
        if hits:
            res.equal_to.append(kc.name)
            res.orientations[kc.name] = hits
    res.equal_to.sort()
    return res
