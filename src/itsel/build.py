"""`itsel build CELL`: one cell from its hand schematic through every gate.

Order (stops at the first gate that misses, naming it):
  inputs -> layout (klayout.db) -> kit XOR -> ring closure
  -> kit DRC (cell in context, abutment array, end-cap alone) -> kit LVS
  -> extraction with parasitics -> function (typ, slow) -> single-node upset
  (typ, slow) -> characterization -> views (CDL, LEF, Liberty, Verilog, datasheet)

Beside the line, in its own thread, lclayout places and routes the cell and
its layout goes through the ring, DRC and LVS gates as it stands; the record
says which it failed (it draws no rings, so the klayout.db generator's cell
is the one that goes on).
Inputs are checked before anything is written, so bad input leaves no file.
Views are written only after every gate has passed, each one atomically.
build/CELL/summary.json records paths, what lclayout did, which generator drew
the cell, and each gate's result with its figures.
"""
from __future__ import annotations

import json
import os
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from .cdl import load_cell_cdl
from .cells import CellSpec, get_cell
from .errors import GateFailed, ItselError
from .kit import Kit
from .tech import Tech, load_tech

LIB_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
TAPCAP = "tapcap_x1"
LATCH = "dice_lat_x1"
UPSET = {"charge_fc": 50.0, "tau_r_ps": 5.0, "tau_f_ps": 50.0}
QCRIT_TOP_FC = 200.0  # top of the Qcrit bisection
QCRIT_STEPS = 8  # bisection steps (resolution 200/2**8 = 0.8 fC)


@dataclass
class BuildResult:
    cell: str
    out_dir: Path
    summary_path: Path
    gates: list[dict] = field(default_factory=list)
    paths: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    ok: bool = False


class _Run:
    """Collects gate results and writes summary.json after every step."""

    def __init__(self, cell: CellSpec, out: Path):
        self.cell = cell
        self.out = out
        self.res = BuildResult(cell.name, out, out / "summary.json")
        self.info: dict = {}

    def gate(self, name: str, ok: bool, brief: str = "", **figs) -> None:
        self.res.gates.append({"gate": name, "ok": bool(ok), "brief": brief, **figs})
        self.save()
        if not ok:
            raise GateFailed(name, brief or "see summary.json", self.res)

    def save(self) -> None:
        data = {
            "cell": self.cell.name,
            "status": "pass" if self.res.ok else ("fail" if any(not g["ok"] for g in self.res.gates)
                                                  or "error" in self.info else "running"),
            "failed_gate": next((g["gate"] for g in self.res.gates if not g["ok"]), None),
            **self.info,
            "paths": {k: _rel(v) for k, v in self.res.paths.items()},
            "gates": self.res.gates,
            "figures": self.res.figures,
        }
        _atomic_write(self.res.summary_path, json.dumps(data, indent=2, default=str) + "\n")


def _rel(v):
    if isinstance(v, dict):
        return {k: _rel(x) for k, x in v.items()}
    if isinstance(v, Path):
        return str(v)
    return v


def _atomic_write(path: Path, text: str) -> None:
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def _atomic_copy(src: Path, dst: Path) -> None:
    tmp = dst.with_name(dst.name + ".tmp")
    shutil.copyfile(src, tmp)
    os.replace(tmp, dst)


def check_inputs(cell_name: str, tech_path: Path, cells_dir: Path | None = None) -> tuple[CellSpec, Tech, Kit]:
    """Everything that can be bad input, checked before any file is written."""
    cell = get_cell(cell_name, cells_dir)
    load_cell_cdl(cell.cdl, cell.name, cell.pin_names)
    tech = load_tech(tech_path)
    kit = Kit.find()
    return cell, tech, kit


def build_cell(cell_name: str, tech_path: Path, build_root: Path, jobs: int = 4,
               cells_dir: Path | None = None) -> BuildResult:
    cell, tech, kit = check_inputs(cell_name, tech_path, cells_dir)
    out = Path(build_root) / cell.name
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    run = _Run(cell, out)
    _atomic_copy(cell.cdl, out / f"{cell.name}.cdl")
    run.res.paths["cdl"] = out / f"{cell.name}.cdl"
    try:
        _pipeline(run, cell, tech, kit, jobs)
    except GateFailed:
        run.save()
        raise
    except ItselError as e:  # a stage that could not run: recorded, then reported
        run.info["error"] = str(e)
        run.save()
        raise
    run.res.ok = True
    run.save()
    return run.res


def _pipeline(run: _Run, cell: CellSpec, tech: Tech, kit: Kit, jobs: int) -> None:
    """lclayout, where it serves, runs beside the line in its own thread."""
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=1) as lcl_pool:
        lcl = lcl_pool.submit(_try_lclayout, cell, tech, kit, run.out / "lclayout")
        try:
            _line(run, cell, tech, kit, jobs)
        finally:
            run.info["lclayout"] = lcl.result()
            run.save()


def _line(run: _Run, cell: CellSpec, tech: Tech, kit: Kit, jobs: int) -> None:
    from .layout import build_layout, check_rings, make_context
    from .layout.context import context_cdl
    from .signoff import run_drc, run_lvs
    from .xor import xor_against_kit

    out = run.out
    # -- layout: ITSEL's deterministic klayout.db generator -----------------
    lay = build_layout(cell, tech, out)
    run.info["generator"] = lay.generator
    run.info["layout_notes"] = list(getattr(lay, "notes", []))
    run.res.paths["gds"] = lay.gds
    run.res.figures["width_um"] = round(lay.width, 3)
    run.res.figures["height_um"] = round(lay.height, 3)
    run.res.figures["area_um2"] = round(lay.width * lay.height, 4)
    run.gate("layout", lay.gds.is_file(), f"{lay.width:.2f} x {lay.height:.2f} um by {lay.generator}")

    xr = xor_against_kit(lay.gds, lay.top, kit)
    run.gate("kit_xor", not xr.equal_to, "equal to kit cell(s): " + ", ".join(xr.equal_to) if xr.equal_to
             else "no kit cell has equal Activ/GatPoly/Metal1")

    # -- context: the cell between end-caps, and an abutment array ----------
    # The tapcap is judged where it is used: around the latch it closes.
    ctx_dir = out / "context"
    if cell.name == TAPCAP:
        tap_gds, inner = lay.gds, build_layout(get_cell(LATCH), tech, ctx_dir / LATCH)
    else:
        tap_gds, inner = build_layout(get_cell(TAPCAP), tech, ctx_dir / TAPCAP).gds, lay
    inner_cell = get_cell(inner.top)
    single = make_context("single", inner.gds, inner.top, tap_gds, tech, ctx_dir / "single")
    array = make_context("array", inner.gds, inner.top, tap_gds, tech, ctx_dir / "array")
    run.res.paths["context_single"] = single.gds
    run.res.paths["context_array"] = array.gds

    rings = [check_rings(c.gds, c.top, tech) for c in (single, array)]
    run.gate("ring_closure", all(r.ok for r in rings),
             "; ".join(p for r in rings for p in r.problems)[:400] or
             f"{rings[0].islands} NMOS island(s) in tapcap|{inner.top}|tapcap, {rings[1].islands} in the "
             f"array, each in its own closed ptap ring",
             islands=[r.islands for r in rings])

    drc_runs = {"single": (single.gds, single.top), "array": (array.gds, array.top),
                "cell": (lay.gds, lay.top)}
    if cell.name != TAPCAP:
        drc_runs.pop("cell")  # a tapless cell is checked between tap cells
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(drc_runs)))) as ex:
        futs = {k: ex.submit(run_drc, kit, g, t, out / "drc" / k) for k, (g, t) in drc_runs.items()}
        drc = {k: f.result() for k, f in futs.items()}
    counts = {k: r.counts for k, r in drc.items()}
    run.gate("kit_drc", all(r.clean for r in drc.values()),
             "clean: " + ", ".join(drc) if all(r.clean for r in drc.values()) else f"violations {counts}",
             violations=counts)

    if cell.name == TAPCAP:
        # a cell without devices extracts to an empty netlist: compare it flat in
        # tapcap | latch | tapcap against that context's CDL
        flat = make_context("single", inner.gds, inner.top, tap_gds, tech, ctx_dir / "flat", flat=True)
        ccdl = ctx_dir / "flat" / f"{flat.top}.cdl"
        ccdl.write_text(context_cdl(inner_cell.cdl, cell.cdl, inner.top, flat.top, inner_cell.pin_names))
        lvs = run_lvs(kit, flat.gds, ccdl, flat.top, out / "lvs")
    else:
        lvs = run_lvs(kit, lay.gds, out / f"{cell.name}.cdl", cell.name, out / "lvs")
    run.gate("kit_lvs", lvs.match, "match" if lvs.match else "; ".join(lvs.mismatches[:8]),
             lvsdb=str(lvs.lvsdb))

    if cell.kind != "latch":
        from .views.verilog import write_verilog

        _write_physical_views(run, cell, tech, kit, lay)
        v = out / f"{cell.name}.v"
        write_verilog(cell, {}, v)
        run.res.paths["verilog"] = v
        return

    # -- second opinion: Magic extraction + netgen ------------------------------
    from .pex import lvs_netlist, netgen_lvs, run_pex

    ng_ok, ng_summary = netgen_lvs(kit, lvs_netlist(kit, lay.gds, cell.name, out / "netgen"),
                                   out / f"{cell.name}.cdl", cell.name, out / "netgen")
    run.gate("netgen_lvs", ng_ok, ng_summary[:300])

    # -- extraction with parasitics --------------------------------------------
    from .sim.netlist import require_parasitics

    pex = run_pex(kit, lay.gds, cell.name, out / "pex")
    require_parasitics(pex.netlist)
    run.res.paths["pex"] = pex.netlist
    run.gate("extraction", pex.n_caps > 0, f"{pex.tool}: {pex.n_caps} C, {pex.n_res} R",
             n_caps=pex.n_caps, n_res=pex.n_res, tool=pex.tool)

    # -- function and single-node upset at typ and slow ----------------------------
    from .sim.func import check_function
    from .sim.upset import check_upsets

    for corner in LIB_CORNERS:
        fr = check_function(kit, pex.netlist, cell, corner, out / "sim" / corner / "func")
        run.gate(f"function_{corner}", fr.ok,
                 f"{len(fr.checks)} check points match the Verilog model" if fr.ok else f"mismatches {fr.mismatches}")
    for corner in LIB_CORNERS:
        ur = check_upsets(kit, pex.netlist, cell, corner, out / "sim" / corner / "upset", workers=jobs, **UPSET)
        flipped = [r for r in ur.rows if r.flipped]
        run.gate(f"upset_{corner}", ur.ok,
                 f"{len(ur.rows)} node/value pulses of {UPSET['charge_fc']} fC "
                 f"({UPSET['tau_r_ps']}/{UPSET['tau_f_ps']} ps): "
                 + ("none flipped" if ur.ok else f"flipped {[(r.node, r.stored) for r in flipped]}"),
                 **UPSET)

    # -- Qcrit figure: 50 fC is the gate; bisect where the top charge flips --------
    from .sim.upset import qcrit_search

    qcrit = {}
    for corner in LIB_CORNERS:
        top = check_upsets(kit, pex.netlist, cell, corner, out / "sim" / corner / "upset_top",
                           charge_fc=QCRIT_TOP_FC, tau_r_ps=UPSET["tau_r_ps"], tau_f_ps=UPSET["tau_f_ps"],
                           workers=jobs)
        flipped = [r for r in top.rows if r.flipped]
        if not flipped:
            qcrit[corner] = f"> {QCRIT_TOP_FC:.0f} (no node flips at {QCRIT_TOP_FC:.0f} fC)"
            continue
        qs = [qcrit_search(kit, pex.netlist, cell, corner, r.node, r.stored,
                           out / "sim" / corner / f"qcrit_{r.node}_{r.stored}", steps=QCRIT_STEPS,
                           hi_fc=QCRIT_TOP_FC, tau_r_ps=UPSET["tau_r_ps"], tau_f_ps=UPSET["tau_f_ps"]).qcrit_fc
              for r in flipped]
        qcrit[corner] = round(min(qs), 2)
    run.res.figures["qcrit_fc"] = qcrit
    run.res.figures["tau_r_ps"] = UPSET["tau_r_ps"]
    run.res.figures["tau_f_ps"] = UPSET["tau_f_ps"]
    run.save()

    # -- characterization -> Liberty, then the views -----------------------------
    from .char import characterize, make_library

    libs = {}
    for corner in LIB_CORNERS:
        lc = characterize(kit, pex.netlist, cell, corner, out / "char" / corner, jobs=jobs)
        libs[corner] = make_library([lc], corner)
    _write_physical_views(run, cell, tech, kit, lay)
    _write_timing_views(run, cell, kit, libs)


def _try_lclayout(cell: CellSpec, tech: Tech, kit: Kit, out_dir: Path) -> dict:
    """lclayout places and routes the cell (bounded by router iterations, fixed
    seed); its layout is then put through the ring-closure, kit DRC and kit LVS
    gates as it stands.  The record says what it did and which gates it failed;
    never fatal."""
    if cell.kind != "latch":
        return {"ran": False, "reason": "no transistors: drawn by the klayout.db generator"}
    from .layout import check_rings
    from .lclayout_run import run_lclayout
    from .signoff import run_drc, run_lvs

    try:
        r = run_lclayout(cell, tech.path, out_dir, placement_only=False)
    except ItselError as e:
        return {"ran": True, "ok": False, "routed": False, "failure": str(e), "used": False,
                "why_not_used": "lclayout failed to run"}
    rec = {"ran": True, "ok": bool(r.ok), "routed": bool(r.routed),
           "mode": "placement only" if r.placement_only else "place and route",
           "failure": r.failure, "runtime_s": round(r.runtime_s, 1),
           "router_iterations": r.router_iterations, "patches": list(r.patches),
           "placement": ({"columns": r.placement.columns, "rows": r.placement.rows,
                          "gate_pitch_um": r.placement.pitch, "cell_width_um": r.placement.cell_width}
                         if r.placement else None),
           "gds": str(r.gds) if r.gds else None, "gates": {}, "used": False}
    if r.routed and r.gds:
        rings = check_rings(r.gds, cell.name, tech)
        drc = run_drc(kit, r.gds, cell.name, out_dir / "drc")
        lvs = run_lvs(kit, r.gds, cell.cdl, cell.name, out_dir / "lvs")
        rec["gates"] = {
            "ring_closure": {"ok": rings.ok, "islands": rings.islands, "problems": rings.problems[:4]},
            "kit_drc": {"ok": drc.clean, "total": drc.total, "counts": drc.counts},
            "kit_lvs": {"ok": lvs.match, "mismatches": lvs.mismatches[:4]}}
    failed = [g for g, v in rec["gates"].items() if not v["ok"]]
    rec["why_not_used"] = (
        ("its layout fails " + ", ".join(failed) + " (lclayout draws no ptap rings or ties, and its "
         "placement shares diffusion between the NMOS of X0 and X2, and of X1 and X3)") if failed else
        "no routed layout" if not rec["gates"] else
        "it passes the three gates, but only the klayout.db generator's cell goes on through the line")
    rec["why_not_used"] += ("; ITSEL's klayout.db generator draws the cell from the explicit placement "
                            "in cells/<cell>/layout.py on the 0.48 column grid")
    return rec


def _write_physical_views(run: _Run, cell: CellSpec, tech: Tech, kit: Kit, lay) -> None:
    from .views.lef import check_lef_vs_gds, itsel_site, lef_from_gds, write_lef

    macro = lef_from_gds(lay.gds, lay.top, cell, tech)
    lef = run.out / f"{cell.name}.lef"
    tmp = lef.with_name(lef.name + ".part")
    write_lef([macro], itsel_site(tech), tmp)
    os.replace(tmp, lef)
    chk = check_lef_vs_gds(lef, lay.gds, lay.top, tech)
    run.res.paths["lef"] = lef
    run.gate("lef_vs_gds", chk.ok, "pins on their GDS shapes" if chk.ok else "; ".join(chk.problems[:5]))


def _write_timing_views(run: _Run, cell: CellSpec, kit: Kit, libs: dict) -> None:
    from .views.datasheet import write_datasheet
    from .views.liberty import write_liberty
    from .views.verilog import write_verilog

    run.res.paths["lib"] = {}
    for corner, lib in libs.items():
        p = run.out / f"{cell.name}_{corner}.lib"
        tmp = p.with_name(p.name + ".part")
        write_liberty(lib, tmp)
        os.replace(tmp, p)
        run.res.paths["lib"][corner] = p
    v = run.out / f"{cell.name}.v"
    write_verilog(cell, {c: run.res.paths["lib"][c] for c in libs}, v)
    run.res.paths["verilog"] = v
    figs = dict(run.res.figures)
    ds = run.out / "datasheet.md"
    write_datasheet(cell, {"figures": figs, "libs": run.res.paths["lib"], "gates": run.res.gates}, kit, ds)
    run.res.paths["datasheet"] = ds
    run.save()
