"""Run LibreCell lclayout 0.0.18 on a cell, bounded and honest.

``run_lclayout`` converts the cell's kit CDL into the netlist lclayout wants
(model names NMOS/PMOS: lclayout takes the channel type from the first letter),
then runs lclayout in a worker process (``python -m itsel.lclayout_run JOB``)
with ITSEL's patches (:mod:`itsel.lclayout_patches`) applied there.  The run is
limited by count only: router iterations (PathFinder) and placement candidates;
hash seed and random seeds are fixed.  The result always carries the transistor
placement lclayout chose, even when routing fails, so the pipeline can use the
placement and fall back to ITSEL's own generator for the rest.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .cdl import load_cell_cdl
from .errors import ItselError

# The 20-transistor DICE latch, December 2026, this machine, all patches: placement 2.2 s (20
# transistors; 54 s without fast_subcell_search).  A full route: 155 s, 57
# PathFinder iterations (20 transistors); 380 s, 196 iterations for the earlier
# 18-transistor version; 1.5-2.5 s per iteration.  The routed GDS fails the kit
# DRC (110: pSD = Activ, no ties, M1.b/Gat.b, min area) and the kit LVS (no
# ties: floating bulks).  Routing costs minutes and gives nothing the gates
# accept, so the default run is placement-only.  Ask for routing with
# placement_only=False; it is bounded by max_router_iterations (a count).
DEFAULT_PLACEMENT_ONLY = True
DEFAULT_MAX_ROUTER_ITERATIONS = 200
DEFAULT_SEED = 1
# The worker's data segment (RLIMIT_DATA: heap and private maps): past it, lclayout's
# allocations fail (MemoryError, recorded as the run's failure) instead of taking the
# machine's memory.  On the 62-transistor DICE flip-flop, lclayout's placer (the meta placer
# counting Euler tours) grew to 18.7 GB in 510 s before its process ended without a result.
WORKER_MEMORY_BYTES = 4 << 30


@dataclass
class PlacedTransistor:
    name: str
    channel: str  # "nmos" | "pmos"
    row: int  # 0 = lower (NMOS) row, 1 = upper (PMOS) row
    column: int  # gate column (pitch = tech GATE_PITCH)
    source: str  # net on the left of the gate
    gate: str
    drain: str  # net on the right of the gate
    gate_x: float = 0.0  # um from the cell's left edge (lclayout: (column + 1) x pitch)
    w: float = 0.0  # channel width, um


@dataclass
class Placement:
    columns: int  # lclayout's cell width in unit cells (cell width = (columns + 1) x pitch)
    rows: dict[str, list[str | None]]  # "nmos"/"pmos" -> transistor name per column (None = gap)
    transistors: list[PlacedTransistor] = field(default_factory=list)
    pitch: float = 0.0  # gate pitch, um (tech GATE_PITCH)

    @property
    def cell_width(self) -> float:
        """lclayout's cell width, um (not a multiple of the 0.48 column: pad it)."""
        return round((self.columns + 1) * self.pitch, 6)

    def by_name(self) -> dict[str, PlacedTransistor]:
        return {t.name: t for t in self.transistors}

    def column_order(self, row: str) -> list[str | None]:
        return list(self.rows[row])

    def describe(self) -> str:
        out = [f"{self.columns} columns"]
        for r in ("pmos", "nmos"):
            out.append(f"{r}: " + " ".join(n or "." for n in self.rows[r]))
        return "\n".join(out)


@dataclass
class LclayoutResult:
    ok: bool  # the requested run succeeded: a placement (placement_only) or a routed GDS
    gds: Path | None
    placement: Placement | None
    runtime_s: float
    failure: str | None
    patches: list[str]  # the patches the worker applied (all of itsel.lclayout_patches)
    stage: str = ""  # last stage reached: netlist | place | route | post | write | done
    routed: bool = False
    lclayout_lvs: bool | None = None  # lclayout's own netlist comparison (not sign-off)
    router_iterations: int | None = None
    placement_only: bool = False
    log: Path | None = None
    netlist: Path | None = None
    repeatable: bool = False  # ran with address randomisation off (same inputs -> same result)

    def summary(self) -> dict:
        d = asdict(self)
        for k in ("gds", "log", "netlist"):
            d[k] = str(d[k]) if d[k] else None
        return d


def write_lclayout_netlist(cdl: Path, cell: str, out: Path) -> Path:
    """Copy of the cell's subcircuit with lclayout's model names (NMOS/PMOS)."""
    sub = load_cell_cdl(cdl, cell)
    lines = [f".SUBCKT {sub.name} {' '.join(sub.pins)}"]
    for d in sub.devices:
        model = "NMOS" if d.is_nmos else "PMOS"
        lines.append(f"{d.name} {d.d} {d.g} {d.s} {d.b} {model} w={d.params['w']} l={d.params['l']}")
    lines.append(f".ENDS {sub.name}")
    out.write_text("\n".join(lines) + "\n")
    return out


def _placement_from_file(path: Path, channels: dict[str, str], widths: dict[str, float],
                         pitch: float) -> Placement:
    data = json.loads(path.read_text())
    locs = data["transistor_locations"]
    nets = data["transistor_nets"]
    ncol = max(x for x, _ in locs.values()) + 1
    rows: dict[str, list[str | None]] = {"nmos": [None] * ncol, "pmos": [None] * ncol}
    ts = []
    for name, (x, y) in sorted(locs.items(), key=lambda kv: (kv[1][1], kv[1][0])):
        s, g, d = nets[name]
        row = "nmos" if y == 0 else "pmos"
        if name not in channels and "M" + name in channels:  # lclayout drops the M prefix
            name = "M" + name
        rows[row][x] = name
        ts.append(PlacedTransistor(name, channels.get(name, row), y, x, s, g, d,
                                   gate_x=round((x + 1) * pitch, 6), w=widths.get(name, 0.0)))
    return Placement(columns=ncol, rows=rows, transistors=ts, pitch=pitch)


def _no_aslr_prefix() -> list[str]:
    import platform
    import shutil

    setarch = shutil.which("setarch")
    if not setarch:
        return []
    pre = [setarch, platform.machine(), "-R"]
    try:
        ok = subprocess.run(pre + ["true"], capture_output=True).returncode == 0
    except OSError:
        ok = False
    return pre if ok else []


@dataclass
class LclayoutJob:
    """One lclayout run prepared in its folder: the job file the worker reads,
    and what reading its result back needs."""
    cell: str
    out_dir: Path
    job_file: Path
    netlist: Path
    log: Path
    seed: int
    placement_only: bool
    channels: dict
    widths: dict
    pitch: float


def prepare_job(cell, tech_path: Path, out_dir: Path,
                max_router_iterations: int = DEFAULT_MAX_ROUTER_ITERATIONS,
                *, placement_only: bool = DEFAULT_PLACEMENT_ONLY, seed: int = DEFAULT_SEED,
                place_max_candidates: int = 1, cdl: Path | None = None) -> LclayoutJob:
    """Write lclayout's netlist and the worker's job file into ``out_dir``
    (old results removed)."""
    if max_router_iterations < 1:
        raise ItselError(f"max_router_iterations must be >= 1, got {max_router_iterations}")
    tech_path = Path(tech_path).resolve()
    if not tech_path.is_file():
        raise ItselError(f"tech file not found: {tech_path}")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    src = Path(cdl) if cdl is not None else Path(cell.cdl)
    netlist = write_lclayout_netlist(src, cell.name, out_dir / f"{cell.name}.lclayout.sp")
    devices = load_cell_cdl(src, cell.name).devices
    channels = {d.name: ("nmos" if d.is_nmos else "pmos") for d in devices}
    widths = {d.name: round(d.w * 1e6, 6) for d in devices}
    from .tech import load_tech
    pitch = float(load_tech(tech_path).consts.get("GATE_PITCH", 0.0))
    for old in ("result.json", "placement.json", f"{cell.name}.gds"):
        (out_dir / old).unlink(missing_ok=True)

    job = {"cell": cell.name, "netlist": str(netlist), "tech": str(tech_path), "out_dir": str(out_dir),
           "max_router_iterations": int(max_router_iterations), "placement_only": bool(placement_only),
           "seed": int(seed), "place_max_candidates": int(place_max_candidates),
           "memory_bytes": WORKER_MEMORY_BYTES}
    job_file = out_dir / "job.json"
    job_file.write_text(json.dumps(job, indent=1))
    return LclayoutJob(cell=cell.name, out_dir=out_dir, job_file=job_file, netlist=netlist,
                       log=out_dir / "lclayout.log", seed=int(seed), placement_only=bool(placement_only),
                       channels=channels, widths=widths, pitch=pitch)


def run_job(job: LclayoutJob, worker: list[str]) -> LclayoutResult:
    """Run ``worker`` (the argv after the Python interpreter) on the job, in
    its folder, with address randomisation off where the machine allows it,
    and read its result back."""
    env = dict(os.environ)
    env["PYTHONHASHSEED"] = str(job.seed)
    t0 = time.perf_counter()
    # lclayout's results depend on set/dict order of objects hashed by address
    # (e.g. hash(None) in Python 3.11): with address randomisation off, a run is
    # repeatable.  PYTHONHASHSEED alone is not enough.
    deterministic = _no_aslr_prefix()
    with open(job.log, "w") as lf:
        p = subprocess.run(deterministic + [sys.executable] + list(worker),
                           stdout=lf, stderr=subprocess.STDOUT, env=env, cwd=job.out_dir)
    runtime = time.perf_counter() - t0
    res_file = job.out_dir / "result.json"
    res = json.loads(res_file.read_text()) if res_file.is_file() else {}
    placement = None
    pfile = job.out_dir / "placement.json"
    if pfile.is_file():
        placement = _placement_from_file(pfile, job.channels, job.widths, job.pitch)
    gds = job.out_dir / f"{job.cell}.gds"
    failure = res.get("failure")
    if not res or (p.returncode != 0 and not failure) or (not res.get("ok") and not failure):
        tail = job.log.read_text().strip().splitlines()[-3:] if job.log.is_file() else []
        failure = (f"lclayout worker exited {p.returncode} " +
                   (f"in stage {res.get('stage')!r} without a failure recorded: " if res else "without a result: ")
                   + " | ".join(tail))
    if job.placement_only:
        ok = bool(res.get("ok")) and placement is not None
    else:
        ok = bool(res.get("ok")) and gds.is_file()
    return LclayoutResult(
        ok=ok, gds=gds if gds.is_file() else None, placement=placement, runtime_s=round(runtime, 2),
        failure=failure, patches=list(res.get("patches", [])), stage=res.get("stage", ""),
        routed=bool(res.get("routed")), lclayout_lvs=res.get("lclayout_lvs"),
        router_iterations=res.get("router_iterations"), placement_only=job.placement_only, log=job.log,
        netlist=job.netlist, repeatable=bool(deterministic))


def run_lclayout(cell, tech_path: Path, out_dir: Path,
                 max_router_iterations: int = DEFAULT_MAX_ROUTER_ITERATIONS,
                 *, placement_only: bool = DEFAULT_PLACEMENT_ONLY, seed: int = DEFAULT_SEED,
                 place_max_candidates: int = 1, cdl: Path | None = None) -> LclayoutResult:
    """Run lclayout on ``cell`` (a CellSpec, or anything with .name and .cdl)
    with every fix in itsel.lclayout_patches applied, in its own process.

    ``placement_only`` stops after lclayout's placer (no routing).  ``cdl``
    overrides the cell's netlist.
    """
    job = prepare_job(cell, tech_path, out_dir, max_router_iterations, placement_only=placement_only,
                      seed=seed, place_max_candidates=place_max_candidates, cdl=cdl)
    return run_job(job, ["-m", "itsel.lclayout_run", str(job.job_file)])


# --------------------------------------------------------------------------
# worker (runs in its own process)
# --------------------------------------------------------------------------
def _worker(job_file: str) -> int:
    import logging
    import random
    import traceback

    import resource

    job = json.loads(Path(job_file).read_text())
    out_dir = Path(job["out_dir"])
    result = {"ok": False, "stage": "start", "routed": False, "failure": None}
    limit = int(job.get("memory_bytes", WORKER_MEMORY_BYTES))
    resource.setrlimit(resource.RLIMIT_DATA, (limit, limit))

    def save():
        (out_dir / "result.json").write_text(json.dumps(result, indent=1))

    logging.basicConfig(format="%(asctime)s %(module)16s %(levelname)8s: %(message)s",
                        level=logging.INFO, stream=sys.stdout)
    random.seed(job["seed"])
    try:
        import numpy
        numpy.random.seed(job["seed"])
    except ImportError:
        pass
    import klayout.db as pya
    from lclayout import tech_util
    from lclayout.graphrouter.hv_router import HVGraphRouter
    from lclayout.graphrouter.pathfinder import PathFinderGraphRouter
    from lclayout.graphrouter.signal_router import DijkstraRouter
    from lclayout.place import meta_placer
    from lclayout.standalone import LcLayout

    from .lclayout_patches import patched

    # count the router's iterations (log records "Routing iteration N")
    iters = {"n": None}

    class _IterCounter(logging.Handler):
        def emit(self, record):
            msg = record.getMessage()
            if msg.startswith("Routing iteration "):
                iters["n"] = int(msg.split()[-1]) + 1

    logging.getLogger("lclayout.graphrouter.pathfinder").addHandler(_IterCounter())

    with patched() as applied:
        result["patches"] = list(applied)
        try:
            tech = tech_util.load_tech_file(job["tech"])
            layout = pya.Layout()
            router = PathFinderGraphRouter(DijkstraRouter(), max_iterations=job["max_router_iterations"])
            router = HVGraphRouter(router, orientation_change_penalty=tech.orientation_change_penalty)
            lc = LcLayout(tech=tech, layout=layout, placer=meta_placer.MetaTransistorPlacer(), router=router)
            lc._place_max_candidates = job["place_max_candidates"]
            placement_file = str(out_dir / "placement.json")
            result["stage"] = "netlist"
            save()
            if job["placement_only"]:
                lc._00_00_check_tech()
                lc._00_01_prepare_tech()
                lc._01_load_netlist(job["netlist"], job["cell"])
                result["stage"] = "place"
                save()
                lc._03_1_init_placer()
                lc._03_2_next_placement()
                lc.store_placement(placement_file)
                result.update(ok=True, stage="done", failure=None)
                save()
                return 0
            def staged(name, method):
                def run(*a, **k):
                    result["stage"] = name
                    save()
                    out = method(*a, **k)
                    if name == "route":
                        result["router_iterations"] = iters["n"]
                    return out
                return run
            lc._03_2_next_placement = staged("place", lc._03_2_next_placement)
            lc._06_route = staged("route", lc._06_route)
            lc._08_2_insert_well_taps = staged("welltaps", lc._08_2_insert_well_taps)
            lc._09_post_process = staged("post", lc._09_post_process)
            cell, pins, _ = lc.create_cell_layout(job["cell"], job["netlist"], placement_file)
            result["routed"] = True
            result["stage"] = "write"
            save()
            try:
                from lclayout.lvs import lvs
                ref = lvs.read_netlist_mos4_to_mos3(job["netlist"])
                top = ref.circuit_by_name(job["cell"])
                for c in [c for c in ref.each_circuit() if c != top]:
                    ref.remove(c)
                result["lclayout_lvs"] = bool(lvs.compare_netlist(lvs.extract_netlist(layout, cell), ref))
            except Exception as e:  # lclayout's own LVS is informative only
                result["lclayout_lvs"] = None
                result["lclayout_lvs_error"] = f"{type(e).__name__}: {e}"
            for w in tech.output_writers:
                w.write_layout(layout=layout, pin_geometries=pins, top_cell=cell, output_dir=str(out_dir))
            result.update(ok=True, stage="done")
        except BaseException as e:  # report every failure as data
            if result["stage"] == "route":
                result["router_iterations"] = iters["n"]
            msg = f"{type(e).__name__}: {e}".strip()
            if result["stage"] == "route" and "Failed to create layout" in msg:
                msg = f"routing failed within {job['max_router_iterations']} router iteration(s)"
            result["failure"] = f"{result['stage']}: {msg}"
            result["traceback"] = traceback.format_exc()[-4000:]
            print(result["traceback"])
        save()
    return 0


if __name__ == "__main__":
    sys.exit(_worker(sys.argv[1]))
