"""A small build tree made at test time: build/<cell>/summary.json (status
pass, area, upset figures from dice_upset.json) and the cell's Liberty at
every corner (the kit latch's own Liberty cell renamed to the cell, pins by
role), with chosen tables and pin capacitances scaled; and build/kitcheck/summary.json,
the characterizer's record on the kit's cells (kitcheck_rows.json: every type within
tolerance) for the corner, tolerance and plan of targets.json."""
from __future__ import annotations

import json
from pathlib import Path

from itsel import corners
from itsel.cells import get_cell
from itsel.views import liberty as lb

HERE = Path(__file__).resolve().parent
CELL = "dice_lat_x1"


def load(name: str) -> dict:
    d = json.loads((HERE / name).read_text())
    d.pop("_doc", None)
    return d


def make_build(root: Path, kit, kll, cell: str = CELL, scale: dict | None = None, caps: dict | None = None,
               upset: dict | None = None, corner_names=None, status: str = "pass",
               kitcheck: dict | None = None, kit_cell: str | None = None, area: float = 55.6416) -> Path:
    """scale: {(corner, timing_type, table kind): factor} on every arc of the
    q pin of that type; caps: {(corner, role): factor} on that pin's capacitance.
    upset: corner -> as_dict() (default dice_upset.json); None values drop a corner.
    kitcheck: kit cell -> rows of the kitcheck record (default kitcheck_rows.json);
    a None value drops the cell's record.  kit_cell: the kit cell whose Liberty
    stands for the cell (default the kit latch); area: the summary's area."""
    spec = get_cell(cell)
    d = Path(root) / cell
    d.mkdir(parents=True, exist_ok=True)
    up = load("dice_upset.json") if upset is None else upset
    summary = {"cell": cell, "status": status, "failed_gate": None, "gates": [], "paths": {},
               "figures": {"width_um": round(area / 5.04, 4), "height_um": 5.04, "area_um2": area,
                           "upset": {c: v for c, v in up.items() if v is not None}}}
    (d / "summary.json").write_text(json.dumps(summary, indent=1))
    q = spec.pin_by_role("q")
    for c in corner_names if corner_names is not None else corners.names():
        lib = kll.kit_cell_as(kit, c, kit_cell or kll.KIT_LATCH, spec)
        lc = lib.cell(cell)
        for (sc, ttype, kind), f in (scale or {}).items():
            if sc != c:
                continue
            for t in lc.pin(q).timings:
                if t.timing_type == ttype and kind in t.tables:
                    t.tables[kind] = t.tables[kind].map(lambda v, f=f: v * f)
        for (sc, role), f in (caps or {}).items():
            if sc == c:
                p = lc.pin(spec.pin_by_role(role))
                p.capacitance *= f
        lb.write_liberty(lib, d / f"{cell}_{c}.lib")
    write_kitcheck(Path(root), load("kitcheck_rows.json") if kitcheck is None else kitcheck)
    return Path(root)


def write_kitcheck(root: Path, rows: dict) -> Path:
    """build/kitcheck/summary.json with these rows per kit cell (None: no record)."""
    from itsel.kitcheck import FLOORS
    from itsel.kitfigures import load_targets

    sec = load_targets()["kit_reproduction"]
    cells = {n: {"key": {}, "lib": f"kitcheck/{n}_{sec['corner']}.lib", "runtime_s": 1.0, "error": None, "rows": r}
             for n, r in rows.items() if r is not None}
    p = Path(root) / "kitcheck" / "summary.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"corner": sec["corner"], "tolerance": sec["tolerance"], "floors_ns": FLOORS,
                             "plan": sec["plan"], "cells": cells}, indent=1))
    return p


def write_chain(root: Path, cell: str, corner: str, rate_mhz: float, stages: int = 8) -> Path:
    """A chain record as `itsel chain CELL --stages N --corner C` writes it
    (build/chain/<cell>_<corner>_<N>/chain.json), with the fields the report
    reads: the cell, corner, stage count, rate and bracket."""
    d = Path(root) / "chain" / f"{cell}_{corner}_{stages}"
    d.mkdir(parents=True, exist_ok=True)
    period = 1e6 / rate_mhz
    rec = {"cell": cell, "corner": corner, "stages": stages, "rate_mhz": rate_mhz,
           "period_ps": round(period, 3), "bracket_ps": {"pass": round(period, 3), "fail": round(period * 0.98, 3)}}
    (d / "chain.json").write_text(json.dumps(rec, indent=1))
    return d / "chain.json"
