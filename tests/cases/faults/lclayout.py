"""Deliberate test bug: lclayout run with only some of ITSEL's fixes.

Not product code.  The product's itsel.lclayout_run.run_lclayout always
applies every patch of itsel.lclayout_patches.  The tests that show a bug
with its patch off (tests/test_lclayout_patches.py) load this file with
conftest's load_case("faults/lclayout.py") and call
:func:`run_lclayout_with`, which does what run_lclayout does, from the
product's own pieces (write_lclayout_netlist, the worker
itsel.lclayout_run._worker, _placement_from_file, _no_aslr_prefix), except
that its worker process applies only the patches named here: it replaces
itsel.lclayout_patches.patched in that process before calling the worker.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
import time
from pathlib import Path

import itsel.lclayout_run as lr
from itsel.cdl import load_cell_cdl
from itsel.errors import ItselError
from itsel.lclayout_patches import PATCHES

# Runs in the worker process: the product's worker, with `patched` applying
# only the names given on the command line (comma-separated; "" = none).
_WORKER = """\
import sys
import itsel.lclayout_patches as lp
import itsel.lclayout_run as lr
names = [n for n in sys.argv[2].split(",") if n]
only = lp.patched
lp.patched = lambda *a, **k: only(names)
sys.exit(lr._worker(sys.argv[1]))
"""


def run_lclayout_with(cell, tech_path: Path, out_dir: Path, patches,
                      max_router_iterations: int = lr.DEFAULT_MAX_ROUTER_ITERATIONS, *,
                      placement_only: bool = lr.DEFAULT_PLACEMENT_ONLY, seed: int = lr.DEFAULT_SEED,
                      place_max_candidates: int = 1, cdl: Path | None = None) -> lr.LclayoutResult:
    """lclayout on ``cell`` with only the named ``patches`` applied (``[]``:
    lclayout 0.0.18 as released); otherwise as run_lclayout."""
    patches = list(patches)
    unknown = [p for p in patches if p not in PATCHES]
    if unknown:
        raise ItselError(f"unknown lclayout patch(es): {', '.join(unknown)}")
    tech_path = Path(tech_path).resolve()
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    src = Path(cdl) if cdl is not None else Path(cell.cdl)
    netlist = lr.write_lclayout_netlist(src, cell.name, out_dir / f"{cell.name}.lclayout.sp")
    devices = load_cell_cdl(src, cell.name).devices
    channels = {d.name: ("nmos" if d.is_nmos else "pmos") for d in devices}
    widths = {d.name: round(d.w * 1e6, 6) for d in devices}
    from itsel.tech import load_tech
    pitch = float(load_tech(tech_path).consts.get("GATE_PITCH", 0.0))
    for old in ("result.json", "placement.json", f"{cell.name}.gds"):
        (out_dir / old).unlink(missing_ok=True)
    job = {"cell": cell.name, "netlist": str(netlist), "tech": str(tech_path), "out_dir": str(out_dir),
           "max_router_iterations": int(max_router_iterations), "placement_only": bool(placement_only),
           "seed": int(seed), "place_max_candidates": int(place_max_candidates)}
    job_file = out_dir / "job.json"
    job_file.write_text(json.dumps(job, indent=1))
    env = dict(os.environ, PYTHONHASHSEED=str(seed))
    log = out_dir / "lclayout.log"
    deterministic = lr._no_aslr_prefix()
    t0 = time.perf_counter()
    with open(log, "w") as lf:
        p = subprocess.run(deterministic + [sys.executable, "-c", _WORKER, str(job_file), ",".join(patches)],
                           stdout=lf, stderr=subprocess.STDOUT, env=env, cwd=out_dir)
    runtime = time.perf_counter() - t0
    res_file = out_dir / "result.json"
    res = json.loads(res_file.read_text()) if res_file.is_file() else {}
    pfile = out_dir / "placement.json"
    placement = lr._placement_from_file(pfile, channels, widths, pitch) if pfile.is_file() else None
    gds = out_dir / f"{cell.name}.gds"
    failure = res.get("failure")
    if not res:
        failure = f"lclayout worker exited {p.returncode} without a result; see {log}"
    ok = bool(res.get("ok")) and (placement is not None if placement_only else gds.is_file())
    return lr.LclayoutResult(
        ok=ok, gds=gds if gds.is_file() else None, placement=placement, runtime_s=round(runtime, 2),
        failure=failure, patches=list(res.get("patches", [])), stage=res.get("stage", ""), routed=bool(res.get("routed")),
        lclayout_lvs=res.get("lclayout_lvs"), router_iterations=res.get("router_iterations"),
        placement_only=placement_only, log=log, netlist=netlist, repeatable=bool(deterministic))
