"""Test-time Liberty data for the view writers: the kit's sg13g2_dlhq_1 timing,
renamed to dice_lat_x1 with pin GATE -> G (made in tmp_path at test time,
never committed; only until our own characterised Liberty exists)."""
from __future__ import annotations

import copy
from pathlib import Path

from itsel.views import liberty as lb

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


def kit_latch_library(kit, corner: str, name: str = "dice_lat_x1") -> lb.Library:
    kl = lb.read_liberty(kit.stdcell_lib(corner))
    cell = copy.deepcopy(kl.cell("sg13g2_dlhq_1"))
    cell.name = name
    for p in cell.pins:
        if p.name == "GATE":
            p.name = "G"
        for t in p.timings:
            if t.related_pin == "GATE":
                t.related_pin = "G"
        for ip in p.internal_power:
            if ip.related_pin == "GATE":
                ip.related_pin = "G"
    cell.latch.enable = "G"
    return lb.Library(name=f"itsel_test_{corner}", nom_voltage=kl.nom_voltage,
                      nom_temperature=kl.nom_temperature, templates=copy.deepcopy(kl.templates),
                      cells=[cell])


def kit_latch_libs(kit, out_dir: Path) -> dict[str, Path]:
    """Write one Liberty file per corner to out_dir; corner -> path."""
    out = {}
    for c in CORNERS:
        out[c] = lb.write_liberty(kit_latch_library(kit, c), Path(out_dir) / f"dice_lat_x1_{c}.lib")
    return out
