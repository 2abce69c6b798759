"""The cells ITSEL knows, as data.  A cell's sources live in cells/<name>/."""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

from .errors import ItselError

REPO = Path(__file__).resolve().parents[2]
CELLS_DIR = REPO / "cells"


@dataclass(frozen=True)
class PinSpec:
    name: str
    direction: str  # input | output | inout
    use: str  # signal | clock | power | ground


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str  # "latch" (storage cell) | "tapcap" (ring end-cap + tap)
    pins: tuple[PinSpec, ...]
    base: Path = CELLS_DIR  # folder holding cells/<name>/ (tests point it elsewhere)

    @property
    def dir(self) -> Path:
        return Path(self.base) / self.name

    @property
    def cdl(self) -> Path:
        return self.dir / f"{self.name}.cdl"

    @property
    def verilog(self) -> Path:
        return self.dir / f"{self.name}.v"

    @property
    def layout_script(self) -> Path:
        return self.dir / "layout.py"

    @property
    def pin_names(self) -> list[str]:
        return [p.name for p in self.pins]

    @property
    def signal_pins(self) -> list[PinSpec]:
        return [p for p in self.pins if p.use in ("signal", "clock")]


_SUPPLY = (PinSpec("VDD", "inout", "power"), PinSpec("VSS", "inout", "ground"))

CELLS: dict[str, CellSpec] = {
    "dice_lat_x1": CellSpec(
        "dice_lat_x1", "latch",
        (PinSpec("D", "input", "signal"), PinSpec("G", "input", "clock"),
         PinSpec("Q", "output", "signal")) + _SUPPLY),
    "tapcap_x1": CellSpec("tapcap_x1", "tapcap", _SUPPLY),
}


def get_cell(name: str, cells_dir: Path | None = None) -> CellSpec:
    if name not in CELLS:
        raise ItselError(f"unknown cell {name!r}; known cells: {', '.join(sorted(CELLS))}")
    cell = CELLS[name]
    if cells_dir is not None:
        cell = replace(cell, base=Path(cells_dir))
        if not cell.cdl.is_file():
            raise ItselError(f"cell {name}: no schematic {cell.cdl}")
    return cell
