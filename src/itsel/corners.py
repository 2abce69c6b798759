"""The one table of corners, read by every stage and test.

Each row: the kit's corner name, the ngspice model section of
cornerMOSlv.lib, supply voltage, temperature, the kit's Liberty of the same
corner (libs.ref/sg13g2_stdcell/lib/), and whether the upset gates and
figures run there (the single-event figures are taken at typ and slow).
"""
from __future__ import annotations

from dataclasses import dataclass

from .errors import ItselError


@dataclass(frozen=True)
class Corner:
    name: str
    section: str  # model section of cornerMOSlv.lib
    vdd: float  # V
    temp: float  # deg C
    kit_liberty: str  # file name under libs.ref/sg13g2_stdcell/lib/
    upset: bool  # upset gate and Qcrit figures run at this corner


CORNERS: tuple[Corner, ...] = (
    Corner("typ_1p20V_25C", "mos_tt", 1.20, 25.0, "sg13g2_stdcell_typ_1p20V_25C.lib", True),
    Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C.lib", True),
    Corner("fast_1p32V_m40C", "mos_ff", 1.32, -40.0, "sg13g2_stdcell_fast_1p32V_m40C.lib", False),
)

TYP = CORNERS[0].name


def get(name: str) -> Corner:
    for c in CORNERS:
        if c.name == name:
            return c
    raise ItselError(f"unknown corner {name!r} (known: {', '.join(c.name for c in CORNERS)})")


def names() -> tuple[str, ...]:
    """Every corner: function, characterization and Liberty run at each."""
    return tuple(c.name for c in CORNERS)


def upset_names() -> tuple[str, ...]:
    return tuple(c.name for c in CORNERS if c.upset)


def short(name: str) -> str:
    """typ_1p20V_25C -> typ."""
    return get(name).name.split("_", 1)[0]
