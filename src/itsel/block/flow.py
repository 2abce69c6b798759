"""The whole block (the latch chain and its flip-flop read-out): spec -> SDC ->
OpenROAD -> merged GDS -> kit DRC, kit LVS, OpenSTA at every corner of the
spec (= the corner table), and the gates (:data:`GATES`) in one
:class:`ChainResult`."""
from __future__ import annotations

import json
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import REPO
from ..errors import GateFailed, ItselError
from ..kit import Kit
from .constraints import check_constraints
from .gds import lvs_cdl, merge_gds, pins_to_pin_purpose
from .netlist import check_block_netlist
from .pnr import PnrResult, run_pnr
from .sdc import write_sdc
from .spec import DEFAULT_SPEC, BlockSpec, load_spec
from .sta import CHECKS, StaResult, run_sta
from .views import cell_views_from_build, check_views, liberty_cells

GATES = ("netlist", "constraints", "route", "drc", "lvs", "sta")


@dataclass
class ChainResult:
    spec: BlockSpec
    out_dir: Path
    runtime_s: float = 0.0
    sdc: Path | None = None
    gds: Path | None = None
    lvs_cdl: Path | None = None
    views_used: dict = field(default_factory=dict)  # cell -> {gds, lef, cdl, lib: {Liberty corner: path}}
    netlist_problems: list = field(default_factory=list)
    constraint_problems: list = field(default_factory=list)
    pnr: PnrResult | None = None
    drc: object = None  # itsel.signoff.DrcResult
    lvs: object = None  # itsel.signoff.LvsResult
    sta: StaResult | None = None
    gates: dict = field(default_factory=dict)  # gate -> True/False (missing: not reached)
    times: dict = field(default_factory=dict)  # stage -> seconds

    @property
    def ok(self) -> bool:
        return all(self.gates.get(g) is True for g in GATES)

    def failed(self) -> list[str]:
        return [g for g in GATES if self.gates.get(g) is not True]

    def summary(self) -> dict:
        return {
            "design": self.spec.design, "spec": str(self.spec.path), "ok": self.ok,
            "gates": {g: self.gates.get(g) for g in GATES}, "runtime_s": round(self.runtime_s, 1),
            "corners": {c.name: {"liberty": c.liberty, "rc": c.rc.name} for c in self.spec.corners},
            "times_s": {k: round(v, 1) for k, v in self.times.items()},
            "gds": str(self.gds) if self.gds else None,
            "netlist_problems": self.netlist_problems, "constraint_problems": self.constraint_problems,
            "pnr": self.pnr.summary() if self.pnr else None,
            "drc": self.drc.summary() if self.drc else None,
            "lvs": self.lvs.summary() if self.lvs else None,
            "sta": self.sta.summary() if self.sta else None,
        }

    def check(self) -> "ChainResult":
        """Raise GateFailed for the first gate that failed (or was not reached)."""
        for g in GATES:
            if self.gates.get(g) is not True:
                raise GateFailed(g, _why(self, g), self)
        return self


def _why(r: ChainResult, g: str) -> str:
    if g not in r.gates:
        return "not reached (an earlier stage failed)"
    if g == "netlist":
        return "; ".join(r.netlist_problems)
    if g == "constraints":
        return "; ".join(r.constraint_problems[:10])
    if g == "route":
        p = r.pnr
        return (f"OpenROAD exit {p.exit_code}, {p.route_violations} route violations, "
                f"placement_ok={p.placement_ok} {'; '.join(p.gaps[:3])}; see {p.log}")
    if g == "drc":
        return f"{r.drc.total} kit DRC violations {r.drc.counts}; see {r.drc.report}"
    if g == "lvs":
        return f"kit LVS mismatch {r.lvs.mismatches[:5]}; see {r.lvs.lvsdb}"
    if g == "sta":
        s = r.sta
        return (f"{'; '.join(s.failures() + s.problems)}; worst slack (ns) "
                + "; ".join(f"{k} {s.slacks(k)}" for k in CHECKS)
                + f"; worst max-slew check {s.slew}, max-capacitance check {s.cap}; see {s.log}")
    return "?"


def run_chain(kit: Kit, cell_views: dict, out_dir: Path, spec_path: Path = DEFAULT_SPEC,
              threads: int | None = None) -> ChainResult:
    """Spec -> SDC -> OpenROAD -> merged GDS -> kit DRC, kit LVS, OpenSTA (each corner).
    Every gate's result is in the returned ChainResult (``.check()`` raises).
    ``threads``: OpenROAD threads (default: the spec's route.threads)."""
    from ..signoff import run_drc, run_lvs

    t_all = time.monotonic()
    spec = load_spec(spec_path)
    views = check_views(spec, cell_views)
    out = Path(out_dir).resolve()
    if out.exists() and any(out.iterdir()):
        if not ((out / "summary.json").is_file() or (out / "pnr").is_dir()):
            raise ItselError(f"{out} is not empty and not an earlier block run: refusing to clear it")
        shutil.rmtree(out)
    out.mkdir(parents=True, exist_ok=True)
    res = ChainResult(spec=spec, out_dir=out, views_used=views)

    def done():
        res.runtime_s = time.monotonic() - t_all
        (out / "summary.json").write_text(json.dumps(res.summary(), indent=2) + "\n")
        return res

    res.netlist_problems = check_block_netlist(spec, spec.netlist.read_text())
    res.gates["netlist"] = not res.netlist_problems
    res.sdc = out / f"{spec.design}.sdc"
    res.sdc.write_text(write_sdc(spec))

    t = time.monotonic()
    res.pnr = run_pnr(spec, views, kit, out / "pnr", res.sdc, threads)
    res.times["pnr"] = time.monotonic() - t
    res.gates["route"] = res.pnr.ok
    if res.pnr.exit_code != 0:
        return done()
    routed_problems = check_block_netlist(spec, res.pnr.netlist.read_text(), supplies=True)
    if routed_problems:
        res.netlist_problems += [f"routed netlist: {p}" for p in routed_problems]
        res.gates["netlist"] = False

    # timing
    t = time.monotonic()
    libs = {c.liberty: [views[cell]["lib"][c.liberty] for cell in liberty_cells(spec)] for c in spec.corners}
    res.sta = run_sta(spec, libs, res.pnr.netlist, res.sdc, res.pnr.spef, out / "sta")
    res.times["sta"] = time.monotonic() - t
    res.gates["sta"] = res.sta.ok
    res.constraint_problems = check_constraints(spec, res.sdc, res.pnr.script, res.sta.script)
    res.gates["constraints"] = not res.constraint_problems

    # layout: merge, DRC, LVS
    t = time.monotonic()
    raw = merge_gds(res.pnr.def_file, res.pnr.lefs, [views[c]["gds"] for c in spec.cells],
                    kit.layer_map, spec.design, out / f"{spec.design}_merged.gds")
    res.gds = pins_to_pin_purpose(raw, out / f"{spec.design}.gds")
    res.times["merge"] = time.monotonic() - t
    t = time.monotonic()
    res.drc = run_drc(kit, res.gds, spec.design, out / "drc")
    res.times["drc"] = time.monotonic() - t
    res.gates["drc"] = res.drc.clean
    t = time.monotonic()
    res.lvs_cdl = lvs_cdl(res.pnr.cdl, [views[c]["cdl"] for c in spec.cells],
                          out / f"{spec.design}_lvs.cdl")
    res.lvs = run_lvs(kit, res.gds, res.lvs_cdl, spec.design, out / "lvs")
    res.times["lvs"] = time.monotonic() - t
    res.gates["lvs"] = res.lvs.match
    return done()


def _report(res: ChainResult) -> str:
    s = res.summary()
    lines = [f"{res.spec.design}: {'PASS' if res.ok else 'FAIL'} in {s['runtime_s']} s  ({res.out_dir})"]
    for g in GATES:
        v = res.gates.get(g)
        lines.append(f"  {g:12s} {'pass' if v else ('FAIL' if v is False else 'not reached')}"
                     + ("" if v else f"  {_why(res, g)}"))
    if res.sta:
        for c in res.spec.corners:
            lines.append(f"  {c.name:5s} " + "  ".join(f"{k} {res.sta.slacks(k).get(c.name)}" for k in CHECKS)
                         + " ns")
    return "\n".join(lines)


def main_chain(build_root: Path, jobs: int = 4, spec_path: Path = DEFAULT_SPEC,
               out_dir: Path | None = None) -> int:
    """``itsel block``: the block (the chain and its read-out) from the cells in build_root (build/CELL/...),
    into build_root/block; prints the gates, returns 0 when all pass."""
    build_root = Path(build_root)
    try:
        kit = Kit.find()
        spec = load_spec(spec_path)
        res = run_chain(kit, cell_views_from_build(build_root, spec), Path(out_dir or build_root / "block"),
                        Path(spec_path), threads=jobs)
    except ItselError as e:
        print(f"error: {e}")
        return 1
    print(_report(res))
    return 0 if res.ok else 1


def main(argv=None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="python -m itsel.block", description="place, route and sign off the ITSEL block (chain and read-out)")
    ap.add_argument("--build", default=str(REPO / "build"), help="build tree with build/CELL/ views")
    ap.add_argument("--out", default=None, help="run folder (default BUILD/block)")
    ap.add_argument("--spec", default=str(DEFAULT_SPEC))
    ap.add_argument("--jobs", type=int, default=4, help="OpenROAD threads")
    a = ap.parse_args(argv)
    return main_chain(Path(a.build), a.jobs, Path(a.spec), Path(a.out) if a.out else None)
