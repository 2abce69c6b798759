"""`itsel bench char CELL --corner C`: what one cell-corner of the build's
characterization and upset figures costs, per stage.

The same calls as the build (:func:`itsel.char.characterize` with the default
plan, :func:`itsel.sim.upset.upset_figures` with the default plan) on the
cell's extracted netlist, each ngspice run's CPU (user + system of the
process) and simulated time points summed per stage (``Ledger``).  CPU is a
benchmark, never a gate: a figure in the README names the command and the
commit that made it.

The netlist: ``<build>/<cell>/pex/<cell>.pex.spice`` when the cell's build
passed its extraction gate; otherwise the cell's layout is generated and
extracted into ``<build>/bench/<cell>/`` (the front of the build's line,
without its sign-off: enough to measure cost, never a sign-off).
"""
from __future__ import annotations

import json
import subprocess
import time
from pathlib import Path

from .cells import REPO, CellSpec, get_cell
from .char.bench import STAGES as _CHAR_STAGES
from .errors import ItselError
from .kit import Kit
from .sim.strike import STAGES as _UPSET_STAGES


def _commit() -> str:
    """The commit of the checkout, "-dirty" when a tracked file other than the
    bench record itself (bench_char.json) differs from it."""
    try:
        r = subprocess.run(["git", "-C", str(REPO), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        d = subprocess.run(["git", "-C", str(REPO), "diff", "--quiet", "HEAD", "--", ".", ":!bench_char.json"],
                           capture_output=True, text=True)
    except OSError:
        return "unknown"
    head = r.stdout.strip()
    if r.returncode != 0 or not head:
        return "unknown"
    return head + ("-dirty" if d.returncode != 0 else "")


def bench_netlist(kit: Kit, cell: CellSpec, build_root: Path, tech_path: Path) -> tuple[Path, str]:
    """(extracted netlist, where it came from)."""
    built = build_root / cell.name / "pex" / f"{cell.name}.pex.spice"
    summ = build_root / cell.name / "summary.json"
    if built.is_file() and summ.is_file():
        gates = json.loads(summ.read_text()).get("gates", [])
        g = next((x for x in gates if isinstance(x, dict) and x.get("gate") == "extraction"), None)
        if g is not None and g.get("ok") is True:
            return built, f"the build's extraction ({_shown(built, build_root)})"
    from .layout import build_layout
    from .pex import extract_cell
    from .sim.netlist import require_parasitics
    from .tech import load_tech

    out = build_root / "bench" / cell.name
    lay = build_layout(cell, load_tech(tech_path), out)
    pex = extract_cell(kit, lay.gds, cell, out / "pex")
    require_parasitics(pex.netlist)
    return pex.netlist, f"generated and extracted for the bench ({_shown(pex.netlist, build_root)}; no sign-off)"


def _shown(path: Path, build_root: Path) -> str:
    """A path as a record names it: relative to the repository, or under build/."""
    path = Path(path).resolve()
    for base, head in ((REPO, ""), (Path(build_root).resolve(), "build/")):
        if path.is_relative_to(base):
            return head + str(path.relative_to(base))
    return path.name


def bench_char(cell_name: str, corner: str, build_root: Path, tech_path: Path, jobs: int = 4,
               cells_dir: Path | None = None, upset: bool = True) -> dict:
    """Run the characterization and (storage cells) the upset figures of one
    cell at one corner; returns the record written to
    ``<build>/bench/<cell>_<corner>.json``."""
    from . import corners
    from .char import characterize, seeds
    from .sim.upset import upset_figures

    corners.get(corner)
    kit = Kit.find()
    cell = get_cell(cell_name, cells_dir)
    if not cell.is_storage:
        raise ItselError(f"{cell.name} is not a storage cell: nothing to characterize")
    netlist, source = bench_netlist(kit, cell, Path(build_root), Path(tech_path))
    run_dir = Path(build_root) / "bench" / f"{cell.name}_{corner}"
    rec: dict = {"cell": cell.name, "corner": corner, "jobs": jobs, "netlist": source, "commit": _commit(),
                 "command": f"itsel bench char {cell.name} --corner {corner}"
                            + (f" --cells {cells_dir}" if cells_dir else "") + f" --jobs {jobs}",
                 "stages": {}}
    t0 = time.monotonic()
    sd = seeds.load(cell.dir, corner)
    rec["seeds"] = sd.source if sd is not None else None
    lc = characterize(kit, netlist, cell, corner, run_dir / "char", jobs=jobs, area=1.0, seeds=sd)
    rec["stages"].update(lc.char_log.cost)
    rec["liberty_wall_s"] = round(time.monotonic() - t0, 1)
    if upset:
        t0 = time.monotonic()
        uf = upset_figures(kit, netlist, cell, corner, run_dir / "upset", workers=jobs)
        rec["stages"].update(uf.cost)
        rec["upset_wall_s"] = round(time.monotonic() - t0, 1)
    rec["liberty"] = _sum(rec["stages"], lambda k: not k.startswith("upset_"))
    rec["upset"] = _sum(rec["stages"], lambda k: k.startswith("upset_")) if upset else None
    out = Path(build_root) / "bench" / f"{cell.name}_{corner}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rec, indent=1) + "\n")
    rec["record"] = _shown(out, build_root)
    return rec


BENCH_RECORD = REPO / "bench_char.json"


def write_record(rec: dict, path: Path = BENCH_RECORD) -> None:
    """Keep one cell-corner's figures in the committed record (bench_char.json,
    read by the CPU budget items of targets.json's release section): its CPU
    minutes per group, runs and points per stage, and the run that made them."""
    data = json.loads(path.read_text()) if path.is_file() else {}
    data["_doc"] = ("CPU per cell-corner of the characterization (liberty_cpu_min) and the upset figures "
                    "(upset_cpu_min), with ngspice runs, time points and CPU seconds per stage, as `itsel bench "
                    "char ... --write` measured them (run: the command and commit); one core's CPU, summed "
                    "over the runs. A benchmark: the release's budget items read it, no test times anything.")
    cell = data.setdefault(rec["cell"], {})
    cell[rec["corner"]] = {
        "liberty_cpu_min": rec["liberty"]["cpu_min"],
        **({"upset_cpu_min": rec["upset"]["cpu_min"]} if rec.get("upset") else {}),
        "run": f"{rec['command']} (commit {rec['commit']}, {rec['jobs']} jobs; netlist: {rec['netlist']})",
        "stages": rec["stages"]}
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def _sum(stages: dict, pick) -> dict:
    rows = [v for k, v in stages.items() if pick(k)]
    cpu = sum(v["cpu_s"] for v in rows)
    return {"runs": sum(v["runs"] for v in rows), "points": sum(v["points"] for v in rows),
            "cpu_s": round(cpu, 1), "cpu_min": round(cpu / 60, 2)}


def bench_table(rec: dict) -> str:
    lines = [f"{rec['command']}  (commit {rec['commit']}; netlist: {rec['netlist']})",
             f"{'stage':<18} {'runs':>6} {'points':>10} {'CPU s':>9}"]
    for k in sorted(rec["stages"]):
        v = rec["stages"][k]
        lines.append(f"{k:<18} {v['runs']:>6} {v['points']:>10} {v['cpu_s']:>9.1f}")
    for k in ("liberty", "upset"):
        v = rec.get(k)
        if v:
            lines.append(f"{k + ' (total)':<18} {v['runs']:>6} {v['points']:>10} {v['cpu_s']:>9.1f}"
                         f"   = {v['cpu_min']:.2f} CPU-minutes")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# budgets by count (targets.json "char_budgets"): ngspice runs and simulated
# time points per cell-corner, from the build's summary.json (figures.cost)
# ---------------------------------------------------------------------------
LIBERTY_STAGES = tuple(dict.fromkeys(_CHAR_STAGES.values()))
UPSET_STAGES = tuple(_UPSET_STAGES.values())


def load_budgets(targets: dict | None = None) -> dict:
    from .kitfigures import load_targets

    t = load_targets() if targets is None else targets
    b = t.get("char_budgets")
    if not isinstance(b, dict) or not b.get("cells"):
        raise ItselError("targets.json has no char_budgets.cells")
    return b["cells"]


def budget_problems(cost: dict, budget: dict, where: str = "") -> list[str]:
    """What is over the budget, missing or unreadable in one cell-corner's
    cost record (stage -> {runs, points, cpu_s}).  ``budget``: {"liberty":
    {"runs", "points"}, "upset": {...}} -- the group totals may not exceed
    them; every stage of a group the budget names must be in the record."""
    out: list[str] = []
    if not isinstance(cost, dict) or not cost:
        return [f"{where}: no cost record"]
    unknown = sorted(set(cost) - set(LIBERTY_STAGES) - set(UPSET_STAGES))
    if unknown:  # a run under a stage no budget counts would escape every budget
        out.append(f"{where}: stage(s) {', '.join(unknown)} in the cost record belong to no budget group")
    for group, stages in (("liberty", LIBERTY_STAGES), ("upset", UPSET_STAGES)):
        lim = budget.get(group)
        if lim is None:
            continue
        missing = [s for s in stages if s not in cost]
        if missing:
            out.append(f"{where}: {group} stage(s) {', '.join(missing)} not in the cost record")
            continue
        for k in ("runs", "points"):
            vals = [cost[s].get(k) if isinstance(cost[s], dict) else None for s in stages]
            if any(isinstance(v, bool) or not isinstance(v, int) for v in vals):
                out.append(f"{where}: {group} {k}: not a count in every stage ({vals})")
                continue
            total = sum(vals)
            if not isinstance(lim.get(k), int):
                out.append(f"{where}: the {group} budget has no count {k!r}")
            elif total > lim[k]:
                out.append(f"{where}: {group} {k} {total} over the budget {lim[k]}"
                           + (" (a build whose searches started from stale seeds costs more: `itsel seeds CELL` "
                              "writes them from its build)" if group == "liberty" else ""))
    return out
