#!/usr/bin/env python3
"""dice_lat_x1's write path: four drivers from D against a shared first inverter, on the extraction.

Usage (from the repository, with ITSEL's venv, after `itsel build dice_lat_x1`):

    .venv/bin/python scripts/shared_inverter_study.py RUN_DIR [--build build] [--jobs 8]

dice_lat_x1 writes X0 and X2 through two non-inverting drivers, each its own
pair of inverters (D -> DI0 -> DB0, D -> DI2 -> DB2), so that D drives four
inverters (DI0, DI2, DN1, DN3).  The other choice shares the first inverter
(D -> DI -> DB0 and DB2): one inverter less on D, but DI writes two nodes.
The variant is measured on the build's own extraction
(build/dice_lat_x1/pex/dice_lat_x1.pex.spice, C only), edited the way its
layout would differ least: the DI2 inverter (both transistors of the first
stage of X2's driver) removed and the net DI2 merged into DI0 (DB2's inverter
now driven by DI0; every capacitor of DI2 kept, on DI0).  Both netlists go
through the product's closing-edge window (itsel.sim.window.closing_window_fast,
the fast plan's settings: -500..+100 ps, 10 ps grid, 50 fC scan, 200 fC top,
8 steps) on every storage node and every write net, both values, at typ and
slow.  Writes RUN_DIR/results.json and prints one line per netlist and corner.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


def shared_variant(text: str, top: str) -> str:
    """The extraction with DI2's inverter removed and DI2 merged into DI0."""
    out, removed = [], 0
    for line in text.splitlines():
        toks = line.split()
        if toks and toks[0].upper().startswith("X") and len(toks) > 5 and "DI2" in (toks[1], toks[3]) \
                and toks[2] == "D":
            removed += 1  # a first-stage transistor of X2's driver: drain or source DI2, gate D
            continue
        out.append(re.sub(r"\bDI2\b", "DI0", line))
    if removed != 2:
        raise SystemExit(f"{top}: expected the two transistors of the DI2 inverter, found {removed}")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run_dir", type=Path)
    ap.add_argument("--build", type=Path, default=REPO / "build")
    ap.add_argument("--jobs", type=int, default=8)
    a = ap.parse_args(argv)
    from itsel.cells import get_cell
    from itsel.kit import Kit
    from itsel.sim.strike import StrikeSession, probe
    from itsel.sim.window import closing_window_fast

    kit = Kit.find()
    cell = get_cell("dice_lat_x1")
    pex = a.build / cell.name / "pex" / f"{cell.name}.pex.spice"
    if not pex.is_file():
        raise SystemExit(f"{pex} is missing: build dice_lat_x1 first")
    run = a.run_dir.resolve()
    run.mkdir(parents=True, exist_ok=True)
    shared = run / f"{cell.name}_shared_di.pex.spice"
    shared.write_text(shared_variant(pex.read_text(), cell.name))
    (latch,) = cell.storage
    writes = tuple((n, p) for n, p in latch.write_nets if n != "DI2")
    shared_cell = dataclasses.replace(cell, storage=(dataclasses.replace(latch, write_nets=writes),),
                                      internal_nets=tuple(n for n in cell.internal_nets if n != "DI2"))
    results = []
    for name, netlist, spec in (("four drivers (drawn)", pex, cell), ("shared first inverter", shared, shared_cell)):
        for corner in CORNERS:
            sess = StrikeSession(kit, netlist, spec, corner, run / name.split()[0] / corner, workers=a.jobs)
            wf = closing_window_fast(sess, probe(sess), "main")
            d = wf.as_dict()
            results.append({"netlist": name, "corner": corner, "qcrit_min_fc": d["qcrit_min_fc"],
                            "qcrit_min_at": d["qcrit_min_at"], "flip_span_ps": d["flip_span_ps"],
                            "flips_at_50fc": d["flips"][:12], "top_fc": d["top_fc"], "simulated": d["simulated"],
                            "cost": sess.ledger.as_dict()})
            q = d["qcrit_min_fc"]
            print(f"{name:24s} {corner:16s} window Qcrit "
                  f"{'none up to %g fC' % d['top_fc'] if q is None else '%.2f fC at %s' % (q, d['qcrit_min_at'])}",
                  flush=True)
    (run / "results.json").write_text(json.dumps(results, indent=1, default=str))
    return 0


if __name__ == "__main__":
    sys.exit(main())
