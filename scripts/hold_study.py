#!/usr/bin/env python3
"""A flip-flop's hold at the fastest edges, on the separate benches (benches/), beside its Liberty.

Usage (from the repository, with ITSEL's venv):

    .venv/bin/python scripts/hold_study.py RUN_DIR [--cells dice_dffr_x1 sg13g2_dfrbp_1]
        [--corners typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C] [--pushouts 0.10 0.20]
        [--point fast|anchor] [--jobs 4]

Netlists: dice_dffr_x1 from the build's extraction (build/dice_dffr_x1/pex/
dice_dffr_x1.pex.spice, C only, as the build characterizes it); the kit's
sg13g2_dfrbp_1 from the kit's schematic SPICE (its Liberty's own netlist).
Liberty files: build/dice_dffr_x1/dice_dffr_x1_<corner>.lib and the kit's.

The bench is the separate benches' hold trial (benches/bench_flop_timing.py,
measure_constraint: a reference trial with D moving 1.5 ns after the clock's
rising edge, then 10 bisection trials on the source offset over +-1.5 ns;
the figure at the pins, 50 % to 50 %, interpolated where the delay margin is
0), with the chains of the fast point (no chain capacitor, stages 4 x and
16 x the x1 chain: benches/bench_flop_timing.FAST_CHAIN_M), so that D and
CLK reach the pins near the Liberty's first slew index, 0.0186 ns, or with
``--point anchor`` the anchor's (the x1 chain with its 12 fF capacitor:
about 0.1 ns at the pins, as the benches' anchor figures).  The
criterion: Q, which holds the new D, keeps the old one (ends within 10 % of
VDD of it) and its CLK->Q delay is at most (1 + PUSHOUT) x the reference
trial's, for each PUSHOUT of --pushouts.  The Liberty's hold_rising
rise_constraint (D rising) and fall_constraint (D falling) are looked up
(bilinear, itsel.libcheck's lookup) at the slews the trial measured at the
pins (D's, CLK's).

Writes RUN_DIR/results.json and RUN_DIR/table.md and prints the table.  At
most --jobs ngspice processes; every deck has ``set num_threads=1``.
"""
from __future__ import annotations

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))

import bench_common as common  # noqa: E402
import bench_flop_timing as timing  # noqa: E402

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
CELLS = ("dice_dffr_x1", "sg13g2_dfrbp_1")
POINTS = {"fast": dict(chain=common.CHAIN_FAST_PF, T=common.PERIOD_ANCHOR_NS, span=1.5, tmax=5.0,
                      chain_m=timing.FAST_CHAIN_M),
          "anchor": dict(chain=common.CHAIN_ANCHOR_PF, T=common.PERIOD_ANCHOR_NS, span=1.5, tmax=10.0,
                         chain_m=(1, 1))}


def _cell_and_files(kit, name: str, corner: str):
    from itsel.cells import get_cell, get_kit_cell
    from itsel.kitcell import kit_schematic

    if name.startswith("sg13g2_"):
        return get_kit_cell(name, kit), kit_schematic(kit, name, None), kit.stdcell_lib(corner)
    net = REPO / "build" / name / "pex" / f"{name}.pex.spice"
    lib = REPO / "build" / name / f"{name}_{corner}.lib"
    for p in (net, lib):
        if not p.is_file():
            raise SystemExit(f"{p.relative_to(REPO)} is missing: build {name} first (make)")
    return get_cell(name), net, lib


def _lib_hold(lib_path: Path, cell, table: str, slews: tuple[float, float]) -> float:
    from itsel.libcheck import _cons_point, _lookup
    from itsel.views.liberty import read_liberty

    lib = read_liberty(lib_path)
    d, ck = cell.pin_by_role("data"), cell.pin_by_role("clock")
    t = next(t for t in lib.cell(cell.name).pin(d).timings
             if t.timing_type == "hold_rising" and t.related_pin == ck)
    return _lookup(lib, t.tables[table], _cons_point(*slews))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run_dir", type=Path)
    ap.add_argument("--cells", nargs="+", default=list(CELLS))
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--pushouts", nargs="+", type=float, default=[0.10, 0.20])
    ap.add_argument("--point", choices=sorted(POINTS), default="fast")
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args(argv)
    run = a.run_dir.resolve()
    if REPO / "build" in [run, *run.parents]:
        raise SystemExit("the run folder must not be under the repository's build/")
    from itsel.kit import Kit

    kit = Kit.find()
    tasks = [(cn, co, new, po) for cn in a.cells for co in a.corners for new in (1, 0) for po in a.pushouts]

    def do(t):
        cn, co, new, po = t
        cell, net, lib = _cell_and_files(kit, cn, co)
        rd = run / cn / co / f"hold_{new}_{round(po * 100)}"
        c = common.Ctx(kit, net, cell, co, rd)
        pt = POINTS[a.point]
        val, slews = timing.measure_constraint(c, "hold", new, pt["chain"], pt["T"], pt["span"], pt["tmax"],
                                               f"{a.point}{round(po * 100)}", chain_m=pt["chain_m"], pushout=po)
        table = "rise_constraint" if new else "fall_constraint"
        return {"cell": cn, "corner": co, "point": a.point, "table": table, "pushout": po, "bench_ns": val,
                "d_slew_ns": slews[0], "clk_slew_ns": slews[1], "liberty_ns": _lib_hold(lib, cell, table, slews),
                "runs": c.ledger.as_dict()}

    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        rows = list(ex.map(do, tasks))
    run.mkdir(parents=True, exist_ok=True)
    (run / "results.json").write_text(json.dumps(rows, indent=1))
    lines = ["| cell | corner | table | slews D / CLK at the pins (ns) | Liberty (ns) | "
             + " | ".join(f"bench, {po * 100:g} % pushout (ns)" for po in a.pushouts) + " |",
             "|---|---|---|---|---|" + "---|" * len(a.pushouts)]
    for cn in a.cells:
        for co in a.corners:
            for table in ("rise_constraint", "fall_constraint"):
                rs = [r for r in rows if (r["cell"], r["corner"], r["table"]) == (cn, co, table)]
                r0 = rs[0]
                lines.append(f"| {cn} | {co} | {table} | {r0['d_slew_ns']:.4f} / {r0['clk_slew_ns']:.4f} | "
                             f"{r0['liberty_ns']:.4f} | " + " | ".join(f"{r['bench_ns']:.4f}" for r in rs) + " |")
    (run / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
