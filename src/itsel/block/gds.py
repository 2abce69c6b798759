"""The block's layout for sign-off: the routed DEF streamed out with our cells'
GDS under the instances, pins on the kit pin purpose, and the LVS schematic
(OpenROAD's write_cdl netlist + our cells' subcircuits)."""
from __future__ import annotations

from pathlib import Path

from ..errors import ItselError


def merge_gds(def_file: Path, lefs: list[Path], cell_gds: list[Path], layer_map: Path, top: str,
              out: Path) -> Path:
    """Stream out the routed DEF with KLayout (kit layer map: pins on x/2,
    pin names on x/25) and put our cells' own layout under the instances."""
    import klayout.db as db

    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(layer_map)
    cfg.lef_files = [str(p) for p in lefs]
    cfg.read_lef_with_def = False
    ly = db.Layout()
    ly.read(str(def_file), opt)
    topc = ly.cell(top)
    if topc is None:
        raise ItselError(f"{def_file}: no top cell {top} after reading the DEF")
    masters = set()
    for ci in topc.each_child_cell():
        c = ly.cell(ci)
        if not c.name.startswith("VIA_") and not c.name.endswith("_DEF_FILL"):
            masters.add(c.name)
            c.clear()
    for g in cell_gds:
        ly.read(str(g))
    merged = db.Layout()
    merged.dbu = ly.dbu
    t = merged.create_cell(top)
    t.copy_tree(ly.cell(top))
    empty = [c.name for c in merged.each_cell() if c.is_empty() and c.name in masters]
    if empty:
        raise ItselError(f"no GDS layout for cell(s) {', '.join(sorted(empty))} (given: "
                         f"{', '.join(str(g) for g in cell_gds)})")
    merged.write(str(out))
    return out


def lvs_cdl(routed_cdl: Path, master_cdls: list[Path], out: Path) -> Path:
    """The schematic for the kit LVS: OpenROAD's ``write_cdl -include_fillers``
    netlist (instances only) followed by our cells' subcircuits."""
    parts = [Path(routed_cdl).read_text().rstrip() + "\n"]
    for m in master_cdls:
        parts.append(f"\n* ---- {Path(m).name}\n" + Path(m).read_text().rstrip() + "\n")
    out.write_text("".join(parts))
    return out


def pins_to_pin_purpose(gds: Path, out: Path) -> Path:
    """Copy any shapes on the LEF/DEF pin datatype 16 to the kit pin purpose 2
    (KLayout's default LEF/DEF mapping); a no-op for the kit map's own output."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    for li in list(ly.layer_indexes()):
        info = ly.get_info(li)
        if info.datatype == 16:
            dst = ly.layer(info.layer, 2)
            for c in ly.each_cell():
                c.shapes(dst).insert(c.shapes(li))
    ly.write(str(out))
    return out
