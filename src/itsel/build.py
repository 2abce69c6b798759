"""`itsel build CELL`: one cell from its schematic through every gate.

Order (stops at the first gate that misses, naming it):
  inputs -> layout (klayout.db) -> kit XOR -> ring closure (each context's
     NMOS island count against the cells' data)
  -> kit DRC (cell in context, the same under a PDN strap with the rail via
     stacks beside it, abutment array, mixed array of every storage cell in R0
     and MY, end-cap alone) -> kit LVS
  -> netgen LVS -> extraction (Magic, C only) and the parasitics gate
  -> per corner, corners in parallel: function; then, side by side, the
     upset gate and figures (the upset corners) and the characterization
  -> views (CDL, LEF, Liberty, Verilog, datasheet)

Every stage reads the cell's data (cells/<cell>/cell.json): its kind decides
which stages run, roles name the pins; corners come from itsel.corners.

Beside the line, in its own thread, lclayout places and routes the cell and
its layout goes through the ring, DRC and LVS gates as it stands; the record
says which it failed.  Its verdict is cached by the content of the CDL, the
tech file and ITSEL's lclayout code (build/.cache/lclayout/<key>.json).
Inputs are checked before anything is written, so bad input leaves no file.
Views are written only after every gate has passed, each one atomically.
build/CELL/summary.json records paths, what lclayout did, which generator drew
the cell, each gate's result, figures and wall time.
"""
from __future__ import annotations

import hashlib
import json
import os
import shutil
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import corners as corner_table
from .cdl import load_cell_cdl
from .cells import CellSpec, cells_of_kind, get_cell
from .errors import GateFailed, ItselError
from .kit import Kit
from .tech import Tech, load_tech

# the single-event gate: charge and pulse shape (double exponential)
UPSET = {"charge_fc": 50.0, "tau_r_ps": 5.0, "tau_f_ps": 50.0}
CAP_TOL = 0.05  # parasitics gate: each net's total C within 5 % of a C-only extraction
STRAP_SHORT = "short_to_rail_via_pad"  # under_strap: a cell shape touching a rail via stack's pad

# the order gates are listed in summary.json (corner gates in the table's order)
STATIC_GATES = ("layout", "kit_xor", "ring_closure", "kit_drc", "kit_lvs", "netgen_lvs",
                "extraction", "parasitics")
CORNER_GATES = ("function", "upset", "characterization")
VIEW_GATES = ("lef_vs_gds",)


def gate_order() -> list[str]:
    out = list(STATIC_GATES)
    for g in CORNER_GATES:
        out += [f"{g}_{c}" for c in corner_table.names()]
    return out + list(VIEW_GATES)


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
    """Collects gate results (thread-safe: corners run in parallel) and writes
    summary.json after every step."""

    def __init__(self, cell: CellSpec, out: Path):
        self.cell = cell
        self.out = out
        self.res = BuildResult(cell.name, out, out / "summary.json")
        self.info: dict = {}
        self.lock = threading.RLock()
        self.t_start = time.monotonic()

    def gate(self, name: str, ok: bool, brief: str = "", t0: float | None = None, **figs) -> None:
        rec = {"gate": name, "ok": bool(ok), "brief": brief}
        if t0 is not None:
            rec["time_s"] = round(time.monotonic() - t0, 1)
        rec.update(figs)
        with self.lock:
            self.res.gates.append(rec)
            order = {g: k for k, g in enumerate(gate_order())}
            self.res.gates.sort(key=lambda g: order.get(g["gate"], len(order)))
            self.save()
        if not ok:
            raise GateFailed(name, brief or "see summary.json", self.res)

    def figure(self, key: str, value, corner: str | None = None) -> None:
        with self.lock:
            if corner is None:
                self.res.figures[key] = value
            else:
                self.res.figures.setdefault(key, {})[corner] = value
            self.save()

    def save(self) -> None:
        with self.lock:
            data = {
                "cell": self.cell.name,
                "kind": self.cell.kind,
                "status": "pass" if self.res.ok else ("fail" if any(not g["ok"] for g in self.res.gates)
                                                      or "error" in self.info else "running"),
                "failed_gate": next((g["gate"] for g in self.res.gates if not g["ok"]), None),
                "time_s": round(time.monotonic() - self.t_start, 1),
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
    tmp = path.with_name(path.name + f".tmp{threading.get_ident()}")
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
    for c in _context_cells(cell, cells_dir):
        if c.nmos_islands is None:
            raise ItselError(f"{c.data_file}: no 'nmos_islands' (the NMOS islands its layout draws; the "
                             f"ring-closure gate compares the count found in each context with it)")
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
        _pipeline(run, cell, tech, kit, jobs, Path(build_root), cells_dir)
    except GateFailed:
        run.save()
        raise
    except ItselError as e:  # a stage that could not run: recorded, then reported
        run.info["error"] = str(e)
        run.save()
        raise
    except BaseException as e:  # a crash (a bug, an interrupt): recorded as one, never left at "running"
        run.info["error"] = f"{type(e).__name__}: {e}"
        run.save()
        raise
    run.res.ok = True
    run.save()
    return run.res


def ring_judgement(tech: Tech, layouts: dict, expected: dict) -> tuple[list[str], dict]:
    """The ring_closure gate's verdict on layouts {name: (GDS, top)}: every
    NMOS island in its own closed ptap ring (itsel.layout.check_rings) and
    the count of islands each layout holds equal to ``expected`` (from the
    cells' data).  Returns (problems, islands found per layout); a layer the
    check needs that is missing raises ItselError."""
    from .layout import check_rings
    from .layout.rings import island_count_problems

    rings = {k: check_rings(g, top, tech, expect_islands=expected.get(k)) for k, (g, top) in layouts.items()}
    found = {k: r.islands for k, r in rings.items()}
    problems = island_count_problems(expected, found) + [f"{k}: {p}" for k, r in rings.items() for p in r.problems]
    return problems, found


def _pipeline(run: _Run, cell: CellSpec, tech: Tech, kit: Kit, jobs: int, build_root: Path,
              cells_dir: Path | None) -> None:
    """lclayout, where it serves, runs beside the line in its own thread."""
    with ThreadPoolExecutor(max_workers=1) as lcl_pool:
        lcl = lcl_pool.submit(_lclayout_verdict, cell, tech, kit, run.out / "lclayout",
                              build_root / ".cache" / "lclayout")
        try:
            _line(run, cell, tech, kit, jobs, cells_dir, build_root)
        finally:
            run.info["lclayout"] = lcl.result()
            run.save()


# ---------------------------------------------------------------------------
# the line
# ---------------------------------------------------------------------------
def _context_cells(cell: CellSpec, cells_dir: Path | None) -> tuple[CellSpec, CellSpec]:
    """(end-cap, inner cell) of the contexts a cell is judged in: a cell sits
    between end-caps; the end-cap is judged around the first storage cell."""
    caps = cells_of_kind("tapcap", cells_dir)
    if not caps:
        caps = cells_of_kind("tapcap")
    if len(caps) != 1:
        raise ItselError(f"need exactly one end-cap cell (kind tapcap), found {len(caps)}")
    if cell.kind == "tapcap":
        inner = [c for k in ("latch", "flop") for c in cells_of_kind(k)]
        if not inner:
            raise ItselError("an end-cap is judged around a storage cell: none found")
        return cell, inner[0]
    return caps[0], cell


def _mixed_cells(cell: CellSpec, cells_dir: Path | None) -> list[CellSpec]:
    """The storage cells of the mixed array (every latch and flop of cells/,
    and ``cell`` itself when it is one), by name."""
    out = {c.name: c for k in ("latch", "flop") for c in cells_of_kind(k)}
    if cell.is_storage:
        out[cell.name] = cell
    return [out[n] for n in sorted(out)]


def _line(run: _Run, cell: CellSpec, tech: Tech, kit: Kit, jobs: int, cells_dir: Path | None,
          build_root: Path) -> None:
    from .layout import build_layout, make_context, make_mixed_context
    from .layout.context import context_cdl
    from .layout.rings import expected_islands
    from .signoff import run_lvs
    from .xor import xor_against_kit

    out = run.out
    # -- layout: ITSEL's deterministic klayout.db generator -----------------
    t0 = time.monotonic()
    lay = build_layout(cell, tech, out)
    run.info["generator"] = lay.generator
    run.info["layout_notes"] = list(getattr(lay, "notes", []))
    run.res.paths["gds"] = lay.gds
    run.res.figures["width_um"] = round(lay.width, 3)
    run.res.figures["height_um"] = round(lay.height, 3)
    run.res.figures["area_um2"] = round(lay.width * lay.height, 4)
    pairs = [p for s in cell.storage for p in s.pairs]
    if pairs:  # the sensitive pairs' drain spacing, for the datasheet (itsel.layout.spacing)
        from .layout.spacing import pair_spacings

        try:
            run.res.figures["pair_spacing_um"] = pair_spacings(
                json.loads(lay.nets_json.read_text())["sd_contacts"], pairs)
        except KeyError as e:
            raise ItselError(f"{cell.name}: a sensitive pair of its data is not in its layout ({e})") from e
    run.gate("layout", lay.gds.is_file(), f"{lay.width:.2f} x {lay.height:.2f} um by {lay.generator}", t0)

    t0 = time.monotonic()
    xr = xor_against_kit(lay.gds, lay.top, kit)
    run.gate("kit_xor", not xr.equal_to, "equal to kit cell(s): " + ", ".join(xr.equal_to) if xr.equal_to
             else "no kit cell has equal Activ/GatPoly/Metal1", t0)

    # -- context: the cell between end-caps, and an abutment array ----------
    t0 = time.monotonic()
    ctx_dir = out / "context"
    cap, inner_cell = _context_cells(cell, cells_dir)
    if cell.kind == "tapcap":
        tap_gds, inner = lay.gds, build_layout(inner_cell, tech, ctx_dir / inner_cell.name)
    else:
        tap_gds, inner = build_layout(cap, tech, ctx_dir / cap.name).gds, lay
    single = make_context("single", inner.gds, inner.top, tap_gds, tech, ctx_dir / "single")
    array = make_context("array", inner.gds, inner.top, tap_gds, tech, ctx_dir / "array")
    # every storage cell side by side in R0 and MY, two rows mirrored about the rail
    mixed_specs = _mixed_cells(cell, cells_dir)
    mixed_gds = {inner_cell.name: inner.gds}
    for mc in mixed_specs:
        if mc.name not in mixed_gds:
            mixed_gds[mc.name] = build_layout(mc, tech, ctx_dir / mc.name).gds
    mixed = make_mixed_context([(mixed_gds[mc.name], mc.name) for mc in mixed_specs], tap_gds, tech,
                               ctx_dir / "mixed")
    run.res.paths["context_single"] = single.gds
    run.res.paths["context_array"] = array.gds
    run.res.paths["context_mixed"] = mixed.gds

    # the NMOS islands each context must hold, from the cells' data: the
    # inner cell's count per copy, the end-cap's per row end
    ctxs = {"single": single, "array": array, "mixed": mixed}
    expected = {k: expected_islands(inner_cell.nmos_islands, cap.nmos_islands, c.cols, c.rows)
                for k, c in ctxs.items() if k != "mixed"}
    expected["mixed"] = mixed.rows * sum(expected_islands(mc.nmos_islands, 0, 2, 1) for mc in mixed_specs) \
        + expected_islands(0, cap.nmos_islands, 0, mixed.rows)
    layouts = {k: (c.gds, c.top) for k, c in ctxs.items()}
    # a cell whose data say its rings close on their own (cell.json rings_close_alone: each edge segment
    # straddles its boundary and a neighbour draws the same piece) is judged alone too, where a segment
    # it lost is not drawn again by a neighbour or end-cap
    if cell.rings_close_alone:
        layouts["cell"], expected["cell"] = (lay.gds, lay.top), cell.nmos_islands
    try:
        problems, found = ring_judgement(tech, layouts, expected)
    except ItselError as e:  # a layer the check needs is missing: it cannot pass
        run.gate("ring_closure", False, str(e)[:400], t0)  # raises GateFailed
        raise
    run.gate("ring_closure", not problems, "; ".join(problems)[:400] or
             (f"{found['cell']} NMOS island(s) in the cell alone, " if "cell" in found else "") +
             f"{found['single']} in end-cap|{inner.top}|end-cap, {found['array']} in the "
             f"{array.cols}x{array.rows} array, {found['mixed']} in the mixed array "
             f"({', '.join(mc.name for mc in mixed_specs)}, R0 and MY, {mixed.rows} rows), as the cell data "
             f"expect, each in its own closed ptap ring", t0,
             islands=[found[k] for k in layouts], expected_islands=[expected[k] for k in layouts])

    t0 = time.monotonic()
    others = {"array": (array.gds, array.top), "mixed": (mixed.gds, mixed.top)}
    if cell.kind == "tapcap":
        others["cell"] = (lay.gds, lay.top)  # a tapless cell is checked between tap cells only
    dg = kit_drc_runs(kit, tech, (single.gds, single.top), out / "drc", others=others, jobs=jobs)
    run.res.paths["context_under_strap"] = dg.strap_gds
    run.gate("kit_drc", dg.ok, dg.brief, t0, violations=dg.counts, run_time_s=dg.times)

    t0 = time.monotonic()
    if cell.kind == "tapcap":
        # a cell without devices extracts to an empty netlist: compare it flat in
        # end-cap | inner | end-cap against that context's CDL
        flat = make_context("single", inner.gds, inner.top, tap_gds, tech, ctx_dir / "flat", flat=True)
        ccdl = ctx_dir / "flat" / f"{flat.top}.cdl"
        ccdl.write_text(context_cdl(inner_cell.cdl, cell.cdl, inner.top, flat.top, inner_cell.pin_names))
        lvs = run_lvs(kit, flat.gds, ccdl, flat.top, out / "lvs")
    else:
        lvs = run_lvs(kit, lay.gds, out / f"{cell.name}.cdl", cell.name, out / "lvs")
    run.gate("kit_lvs", lvs.match, "match" if lvs.match else "; ".join(lvs.mismatches[:8]), t0,
             lvsdb=str(lvs.lvsdb), kit_outcome=lvs.kit_outcome, terms=lvs.terms)

    if not cell.is_storage:
        from .views.verilog import write_verilog

        _write_physical_views(run, cell, tech, lay)
        v = out / f"{cell.name}.v"
        write_verilog(cell, {}, v)
        run.res.paths["verilog"] = v
        return

    # -- second opinion: Magic extraction + netgen ------------------------------
    from .pex import check_caps, extract_cell, lvs_netlist, netgen_lvs

    t0 = time.monotonic()
    ng_ok, ng_summary = netgen_lvs(kit, lvs_netlist(kit, lay.gds, cell.name, out / "netgen"),
                                   out / f"{cell.name}.cdl", cell.name, out / "netgen")
    run.gate("netgen_lvs", ng_ok, ng_summary[:300], t0)

    # -- extraction with parasitics, checked against a C-only extraction ---------
    from .sim.netlist import require_parasitics

    t0 = time.monotonic()
    pex = extract_cell(kit, lay.gds, cell, out / "pex")
    require_parasitics(pex.netlist)
    run.res.paths["pex"] = pex.netlist
    run.gate("extraction", pex.n_caps > 0, f"{pex.tool}: {pex.n_caps} C, {pex.n_res} R", t0,
             n_caps=pex.n_caps, n_res=pex.n_res, tool=pex.tool)
    t0 = time.monotonic()
    ref = extract_cell(kit, lay.gds, cell, out / "pex_ref")
    cc = check_caps(pex.netlist, ref.netlist, cell.name, tol=CAP_TOL)
    run.gate("parasitics", cc.ok, cc.brief, t0, worst=cc.as_dict().get("worst"))

    # -- per corner, in parallel: function, upset, characterization ----------------
    # every corner gets ``jobs`` workers: ngspice runs are single-threaded and
    # the corners finish at different times, so the cores stay busy (the OS
    # shares them) instead of idling behind a fixed split
    names = corner_table.names()
    per = max(1, jobs)
    libs: dict = {}
    # the kit cell of the same kind, for the datasheet's upset column: on the
    # same bench, extracted from the kit's GDS (cached in build/kit/)
    from .cells import get_kit_cell
    from .kitfigures import compare_with, kit_upsets

    kit_spec = get_kit_cell(compare_with(cell.kind), kit)
    with ThreadPoolExecutor(max_workers=len(names) + 1) as ex:
        kit_fut = ex.submit(kit_upsets, kit, kit_spec, corner_table.upset_names(), build_root, None, per)
        futs = {c: ex.submit(_corner, run, cell, kit, pex.netlist, c, per) for c in names}
        errors = []
        for c in names:
            try:
                libs[c] = futs[c].result()
            except (GateFailed, ItselError) as e:
                errors.append(e)
        kit_upset = kit_fut.result()
    if errors:
        raise errors[0]
    _write_physical_views(run, cell, tech, lay)
    _write_timing_views(run, cell, kit, libs, kit_upset)


def _corner(run: _Run, cell: CellSpec, kit: Kit, netlist: Path, corner: str, jobs: int):
    """Function, upset (at the upset corners) and characterization at one
    corner; returns the Liberty library of the cell at that corner."""
    from .char import anchor_figures, characterize, make_library, seeds
    from .libcheck import characterization_gate
    from .sim.func import check_function

    out = run.out
    c = corner_table.get(corner)
    cost: dict = {}  # stage -> ngspice runs, time points, CPU seconds (summary.json: figures.cost.<corner>)
    t0 = time.monotonic()
    fr = check_function(kit, netlist, cell, corner, out / "sim" / corner / "func")
    run.gate(f"function_{corner}", fr.ok,
             f"{len(fr.checks)} check points match the Verilog model" if fr.ok else f"mismatches {fr.mismatches}",
             t0)
    upset_cost: dict = {}

    def upset() -> None:
        from .sim.upset import upset_figures

        t0 = time.monotonic()
        uf = upset_figures(kit, netlist, cell, corner, out / "sim" / corner / "upset", workers=jobs,
                           gate_charge_fc=UPSET["charge_fc"], tau_r_ps=UPSET["tau_r_ps"],
                           tau_f_ps=UPSET["tau_f_ps"])
        d = uf.as_dict()
        upset_cost.update(uf.cost)
        run.figure("upset", d, corner)
        if not cell.hardened:
            ok, brief = unhardened_upset_verdict(uf)
            run.gate(f"upset_{corner}", ok, brief, t0, **UPSET)
            return
        flips = [f for k in ([None] + list(d.get("latches", []))) for f in
                 ((d if k is None else d[k]).get("gate_flips") or [])]
        run.gate(f"upset_{corner}", uf.gate_ok,
                 f"{UPSET['charge_fc']:g} fC ({UPSET['tau_r_ps']:g}/{UPSET['tau_f_ps']:g} ps) on every "
                 f"storage node in hold, both values: " + ("none flipped" if uf.gate_ok else
                                                            f"flipped (node, stored) {flips}"),
                 t0, **UPSET)

    # the upset figures and the characterization are independent: side by side
    with ThreadPoolExecutor(max_workers=1) as ex:
        up = ex.submit(upset) if c.upset else None
        t0 = time.monotonic()
        char_error = None
        try:
            lc = characterize(kit, netlist, cell, corner, out / "char" / corner, jobs=jobs,
                              seeds=seeds.load(cell.dir, corner))
        except (GateFailed, ItselError) as e:
            char_error = e
        if up is not None:
            up.result()  # a failed upset gate is reported first (GateFailed)
    if char_error is not None:
        raise char_error
    lib = make_library([lc], corner)
    cost.update(upset_cost)
    cost.update(lc.char_log.cost)
    run.figure("cost", dict(sorted(cost.items())), corner)
    run.figure("char", anchor_figures(lc, cell, c.vdd), corner)
    ok, brief, probs = characterization_gate(kit, lib, netlist, cell, corner, out / "char" / corner / "check")
    run.gate(f"characterization_{corner}", ok, f"Liberty cell {lc.name} at {corner}: {brief}", t0,
             problems=probs)
    return lib


def unhardened_upset_verdict(uf) -> tuple[bool, str]:
    """The upset gate of an unhardened reference (cell.json ``hardened``:
    false), on its upset figures (itsel.sim.upset.UpsetFigures): every storage
    node of every latch, both stored values, has a resolved hold Qcrit below
    the search's top charge, i.e. the bench strikes a node that holds the
    state (a plain latch flips below 200 fC).  A node that does not flip, or
    whose figure is not resolved, fails, named.  The 50 fC figures are kept
    (summary.json) and not judged: the cell is not hardened."""
    missing, weakest, tops = [], [], set()
    for name, lf in uf.latches.items():
        if not lf.hold:
            missing.append(f"{name}: no hold figures")
        for key, q in lf.hold.items():
            tops.add(q.top_fc)
            if q.hi_fc is None or not q.resolved:
                missing.append(f"{name} {key}: " + ("no flip up to" if q.hi_fc is None else "unresolved below")
                               + f" {q.top_fc:g} fC")
            else:
                weakest.append((q.hi_fc, f"{name} {key}"))
    if missing or not weakest:
        return False, "unhardened: a storage node the bench does not flip: " + "; ".join(missing or ["none struck"])
    q, where = min(weakest)
    return True, (f"unhardened: every storage node, both values, flips in hold below {max(tops):g} fC "
                  f"(weakest {where} at {q:g} fC)")


@dataclass
class DrcRuns:
    """The kit DRC of the kit_drc gate: layout name -> result and the wall
    time of the kit run that judged it (the joint run's for every layout
    judged in it; signoff.run_drc_many)."""
    results: dict
    times: dict
    strap_gds: Path

    @property
    def kit_runs(self) -> int:
        """How many kit DRC runs judged the layouts."""
        return len({r.joint or r.run_dir for r in self.results.values()})

    @property
    def ok(self) -> bool:
        return all(r.clean for r in self.results.values())

    @property
    def counts(self) -> dict:
        return {k: r.counts for k, r in self.results.items()}

    @property
    def brief(self) -> str:
        if self.ok:
            return "clean: " + ", ".join(self.results)
        return "violations " + str({k: c for k, c in self.counts.items() if c})


def kit_drc_runs(kit: Kit, tech: Tech, single: tuple[Path, str], run_dir: Path,
                 others: dict | None = None, jobs: int = 1) -> DrcRuns:
    """The kit DRC of the kit_drc gate on given GDS files (GDS, top cell):
    the cell between end-caps (``single``) as it is ('single') and as it sits
    under a PDN strap ('under_strap': the pads of the platform's rail-to-strap
    via stacks, the tech's RAIL_VIA_REACH, on both rails across the row; a
    clock pin that ends nearer the row edge than CLOCK_END_Y meets them),
    then each of ``others`` (name -> (GDS, top)) as it is.  The under-strap
    result also counts, as ``short_to_rail_via_pad.<layer>`` (STRAP_SHORT), each cell shape that touches
    a pad (layout.context.strap_shorts): a short to the rail.  All of them
    go into one kit DRC run where the rules allow (signoff.run_drc_many, in
    run_dir/joint; each name gets the result of its own run); a layout that
    needs a run of its own has it in run_dir/<name>, ``jobs`` kit runs at a
    time.  The strap copy is written beside them."""
    from .layout.context import strap_shorts, under_strap
    from .signoff import run_drc_many

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    gds, top = single
    strap = under_strap(Path(gds), top, run_dir / f"{top}_under_strap.gds", tech)
    runs = {"single": (Path(gds), top), "under_strap": (strap, top)}
    for k, v in (others or {}).items():
        if k in runs:
            raise ItselError(f"kit DRC run name {k!r} is taken")
        runs[k] = (Path(v[0]), v[1])

    done = run_drc_many(kit, runs, run_dir, jobs=jobs)
    # the pads are the rail's net: a cell shape that reaches them merges with them, a short no
    # spacing rule of the kit sees any more; counted as violations of the under-strap run
    for layer, n in strap_shorts(Path(gds), top, tech).items():
        done["under_strap"].counts[f"{STRAP_SHORT}.{layer}"] = n
    return DrcRuns(results=done, times={k: r.wall_s for k, r in done.items()}, strap_gds=strap)


# ---------------------------------------------------------------------------
# lclayout beside the line
# ---------------------------------------------------------------------------
def _lclayout_key(cell: CellSpec, tech: Tech) -> str:
    """The verdict depends on the CDL, the tech file and ITSEL's lclayout code."""
    from . import lclayout_patches, lclayout_run

    h = hashlib.sha256()
    for p in (cell.cdl, Path(tech.path), Path(lclayout_run.__file__), Path(lclayout_patches.__file__)):
        h.update(Path(p).read_bytes())
    h.update(cell.name.encode())
    return h.hexdigest()[:20]


LCLAYOUT_RECORD = "lclayout.json"  # cells/<cell>/: the verdict of lclayout's last run on the cell, committed


def lclayout_record(cell: CellSpec) -> dict | None:
    """The committed verdict of lclayout on ``cell`` (cells/<cell>/lclayout.json:
    {"cache_key", "record"}), or None when the cell has none.  A record whose
    key is not the cell's current one (:func:`_lclayout_key`) is not used:
    lclayout runs again (tests/test_build_outputs.py fails on such a stale
    record, naming the file the build wrote to take its place)."""
    p = cell.dir / LCLAYOUT_RECORD
    if not p.is_file():
        return None
    data = json.loads(p.read_text())
    if not isinstance(data, dict) or not isinstance(data.get("record"), dict) or "cache_key" not in data:
        raise ItselError(f"{p}: not an lclayout record ({{'cache_key': ..., 'record': {{...}}}})")
    return data


def _lclayout_verdict(cell: CellSpec, tech: Tech, kit: Kit, out_dir: Path, cache_dir: Path) -> dict:
    """lclayout's verdict on the cell: from the build's cache, else from the
    cell's committed record when its key is the current one (lclayout took
    983 s on the 20-transistor latch in a clean-clone run, and that cell's build
    waited for it), else from a run of lclayout."""
    if not cell.is_storage and cell.kind != "comb":
        return {"ran": False, "reason": "no transistors: drawn by the klayout.db generator"}
    key = _lclayout_key(cell, tech)
    cached = cache_dir / f"{cell.name}_{key}.json"
    committed = lclayout_record(cell)
    if not cached.is_file() and committed is not None and committed["cache_key"] == key:
        cache_dir.mkdir(parents=True, exist_ok=True)
        _atomic_write(cached, json.dumps(dict(committed["record"], record=f"cells/{cell.name}/{LCLAYOUT_RECORD}"),
                                         indent=1, default=str))
    if cached.is_file():
        rec = json.loads(cached.read_text())
        rec["cached"] = True
        rec["cache_key"] = key
        return rec
    rec = _try_lclayout(cell, tech, kit, out_dir)
    rec["cache_key"] = key
    if rec.get("ran"):
        cache_dir.mkdir(parents=True, exist_ok=True)
        _atomic_write(cached, json.dumps(rec, indent=1, default=str))
    rec["cached"] = False
    return rec


def _try_lclayout(cell: CellSpec, tech: Tech, kit: Kit, out_dir: Path) -> dict:
    """lclayout places and routes the cell (bounded by router iterations, fixed
    seed); its layout is then put through the ring-closure, kit DRC and kit LVS
    gates as it stands.  The record says what it did and which gates it failed;
    never fatal."""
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
        try:
            rings = check_rings(r.gds, cell.name, tech)
            ring_rec = {"ok": rings.ok, "islands": rings.islands, "problems": rings.problems[:4]}
        except ItselError as e:  # e.g. a layer the check needs is not drawn
            ring_rec = {"ok": False, "islands": None, "problems": [str(e)]}
        drc = run_drc(kit, r.gds, cell.name, out_dir / "drc")
        lvs = run_lvs(kit, r.gds, cell.cdl, cell.name, out_dir / "lvs")
        rec["gates"] = {
            "ring_closure": ring_rec,
            "kit_drc": {"ok": drc.clean, "total": drc.total, "counts": drc.counts},
            "kit_lvs": {"ok": lvs.match, "mismatches": lvs.mismatches[:4]}}
    failed = [g for g, v in rec["gates"].items() if not v["ok"]]
    rec["why_not_used"] = (
        ("its layout fails " + ", ".join(failed) + " (lclayout draws no ptap rings or ties, and its "
         "placement shares diffusion between same-value storage nodes)") if failed else
        "no routed layout" if not rec["gates"] else
        "it passes the three gates, but only the klayout.db generator's cell goes on through the line")
    rec["why_not_used"] += ("; ITSEL's klayout.db generator draws the cell from the explicit placement "
                            "in cells/<cell>/layout.py on the 0.48 column grid")
    return rec


# ---------------------------------------------------------------------------
# views
# ---------------------------------------------------------------------------
def _write_physical_views(run: _Run, cell: CellSpec, tech: Tech, lay) -> None:
    from .views.lef import check_lef_vs_gds, itsel_site, lef_from_gds, write_lef

    t0 = time.monotonic()
    macro = lef_from_gds(lay.gds, lay.top, cell, tech)
    lef = run.out / f"{cell.name}.lef"
    tmp = lef.with_name(lef.name + ".part")
    write_lef([macro], itsel_site(tech), tmp)
    os.replace(tmp, lef)
    chk = check_lef_vs_gds(lef, lay.gds, lay.top, tech)
    run.res.paths["lef"] = lef
    run.gate("lef_vs_gds", chk.ok, "pins on their GDS shapes" if chk.ok else "; ".join(chk.problems[:5]), t0)


def _write_timing_views(run: _Run, cell: CellSpec, kit: Kit, libs: dict, kit_upset: dict | None) -> None:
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
    write_datasheet(cell, {"figures": figs, "libs": run.res.paths["lib"], "gates": run.res.gates}, kit, ds,
                    kit_upset=kit_upset)
    run.res.paths["datasheet"] = ds
    run.save()
