"""Test-time Liberty data for the view writers and the report: a kit cell's
own Liberty cell, renamed to one of ours with each kit pin renamed to our pin
of the same role (e.g. the kit latch sg13g2_dlhq_1 as dice_lat_x1, GATE -> G).
Made in memory or tmp_path at test time, never committed."""
from __future__ import annotations

import copy
from pathlib import Path

from itsel import corners
from itsel.cells import get_cell, get_kit_cell
from itsel.kitfigures import kit_library
from itsel.views import liberty as lb

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
KIT_LATCH = "sg13g2_dlhq_1"


def kit_cell_as(kit, corner: str, kit_name: str, spec) -> lb.Library:
    """The kit cell ``kit_name`` at ``corner`` as a one-cell Library named
    like ``spec`` with ``spec``'s pin names (matched by role)."""
    kl = kit_library(kit, corner, kit_name)
    ks = get_kit_cell(kit_name)
    ren = {p.name: spec.pin_by_role(p.role) for p in ks.pins if p.role and spec.has_role(p.role)}
    cell = copy.deepcopy(kl.cell(kit_name))
    cell.name = spec.name
    for p in cell.pins:
        p.name = ren.get(p.name, p.name)
        for t in p.timings:
            t.related_pin = ren.get(t.related_pin, t.related_pin)
        for ip in p.internal_power:
            if ip.related_pin:
                ip.related_pin = ren.get(ip.related_pin, ip.related_pin)
    if cell.latch is not None:
        cell.latch.enable = ren.get(cell.latch.enable, cell.latch.enable)
        cell.latch.data_in = ren.get(cell.latch.data_in, cell.latch.data_in)
    return lb.Library(name=f"itsel_test_{corner}", nom_voltage=kl.nom_voltage,
                      nom_temperature=kl.nom_temperature, templates=copy.deepcopy(kl.templates),
                      cells=[cell])


def kit_latch_library(kit, corner: str, name: str = "dice_lat_x1") -> lb.Library:
    return kit_cell_as(kit, corner, KIT_LATCH, get_cell(name))


def kit_latch_libs(kit, out_dir: Path, corner_names=CORNERS) -> dict[str, Path]:
    """Write one Liberty file per corner to out_dir; corner -> path."""
    out = {}
    for c in corner_names:
        out[c] = lb.write_liberty(kit_latch_library(kit, c), Path(out_dir) / f"dice_lat_x1_{c}.lib")
    return out


def all_corners() -> tuple[str, ...]:
    return corners.names()
