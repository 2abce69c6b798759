"""Parasitic extraction with Magic, and netgen LVS as a second opinion.

``run_pex`` runs Magic with the kit's magicrc on a Tcl script written here:
``gds read``, ``load``, ``extract all`` (with ``extract do resistance``),
``extresist all`` and ``ext2spice`` with ``cthresh 0`` / ``rthresh 0`` so every
capacitor and resistor is kept.  The netlist is flat (``hierarchy off``) and
named ``<run_dir>/<top>.pex.spice``; the pipeline passes run_dir =
build/<cell>/pex.  Internal nets keep their names where the layout labels
them (Metal1 text); with extresist a labelled net is split into ``NET``,
``NET.t0``, ``NET.n1``... joined by resistors, and the node ``NET`` itself
remains (it is the label's point).

``lvs_netlist`` writes the ``ext2spice lvs`` netlist (devices only, no
parasitics) and ``netgen_lvs`` compares it with the schematic CDL.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ItselError
from .kit import Kit


@dataclass
class PexResult:
    netlist: Path
    tool: str
    n_caps: int
    n_res: int
    ports: list[str]
    resistance: bool  # True: R and C (extresist); False: C only
    run_dir: Path
    log: Path
    nets: list[str] = field(default_factory=list)  # named (label-derived) nets of the top cell

    def summary(self) -> dict:
        return {"netlist": str(self.netlist), "tool": self.tool, "n_caps": self.n_caps,
                "n_res": self.n_res, "ports": list(self.ports), "resistance": self.resistance,
                "nets": list(self.nets)}


def _fresh(run_dir: Path) -> Path:
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return run_dir


def _tcl_path(p: Path) -> str:
    s = str(p)
    if any(c in s for c in ' {}[]$"\\'):
        raise ItselError(f"path not usable in a Magic script (spaces/special characters): {s}")
    return s


def _read_lines(gds: Path, top: str) -> list[str]:
    return [
        "crashbackups stop",
        "drc off",
        "gds readonly true",
        f"gds read {_tcl_path(gds)}",
        f"load {top}",
        "select top cell",
        "extract path ext",
    ]


def _run_magic(kit: Kit, script: str, run_dir: Path, name: str) -> tuple[int, str, Path]:
    (run_dir / "ext").mkdir(exist_ok=True)
    tcl = run_dir / f"{name}.tcl"
    tcl.write_text(script)
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), tcl.name],
                       cwd=run_dir, env=kit.env(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = run_dir / f"{name}.log"
    log.write_text(p.stdout + p.stderr)
    return p.returncode, p.stdout + p.stderr, log


def _check_top(out: str, top: str, log: Path) -> None:
    if re.search(rf"(?i)(cell|file) {re.escape(top)}\b.*(not found|couldn't|does not exist)", out) \
            or "Cannot load cell" in out:
        raise ItselError(f"Magic could not load cell {top}; see {log}")


def _ports_of(netlist: Path, top: str) -> list[str]:
    from .sim.netlist import read_subckts

    subs = read_subckts(netlist.read_text())
    if top not in subs:
        raise ItselError(f"{netlist}: Magic wrote no subcircuit {top} (found {', '.join(subs) or 'none'})")
    return subs[top].ports


def run_pex(kit: Kit, gds: Path, top: str, run_dir: Path, resistance: bool = True) -> PexResult:
    """Magic extraction of ``top`` in ``gds`` with parasitic C (and R with
    ``resistance=True``, via extresist) into ``run_dir/<top>.pex.spice``."""
    from .sim.netlist import read_subckts

    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ItselError(f"GDS not found: {gds}")
    run_dir = _fresh(run_dir)
    out = run_dir / f"{top}.pex.spice"
    lines = _read_lines(gds, top)
    if resistance:
        lines += ["extract do resistance", "extract all",
                  "ext2sim labels on", "ext2sim -p ext",
                  "extresist tolerance 10", "extresist all"]
    else:
        lines += ["extract all"]
    lines += ["ext2spice hierarchy off", "ext2spice format ngspice", "ext2spice scale off",
              "ext2spice cthresh 0", "ext2spice rthresh 0", "ext2spice subcircuit top on"]
    if resistance:
        lines += ["ext2spice extresist on"]
    lines += [f"ext2spice -p ext -o {out.name}", "quit -noprompt"]
    rc, text, log = _run_magic(kit, "\n".join(lines) + "\n", run_dir, "pex")
    _check_top(text, top, log)
    if not out.is_file():
        raise ItselError(f"Magic wrote no {out.name} (exit {rc}); see {log}")
    subs = read_subckts(out.read_text())
    if top not in subs:
        raise ItselError(f"{out}: no subcircuit {top}; see {log}")
    sub = subs[top]
    devices = sub.elements("X")
    if not devices:
        raise ItselError(f"{out}: Magic extracted no device in {top}; see {log}")
    n_c = len(sub.elements("C"))
    n_r = len(sub.elements("R"))
    named = sorted(n for n in sub.nets()
                   if not re.match(r"^[aw]_", n) and "." not in n and n not in sub.ports)
    return PexResult(netlist=out, tool="magic", n_caps=n_c, n_res=n_r, ports=list(sub.ports),
                     resistance=resistance, run_dir=run_dir, log=log, nets=named)


def lvs_netlist(kit: Kit, gds: Path, top: str, run_dir: Path) -> Path:
    """Magic ``ext2spice lvs`` netlist (devices only) at run_dir/<top>.lvs.spice."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ItselError(f"GDS not found: {gds}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{top}.lvs.spice"
    if out.exists():
        out.unlink()
    lines = _read_lines(gds, top) + ["extract all", "ext2spice lvs", "ext2spice subcircuit top on",
                                     f"ext2spice -p ext -o {out.name}", "quit -noprompt"]
    rc, text, log = _run_magic(kit, "\n".join(lines) + "\n", run_dir, "lvs_extract")
    _check_top(text, top, log)
    if not out.is_file():
        raise ItselError(f"Magic wrote no {out.name} (exit {rc}); see {log}")
    _ports_of(out, top)
    return out


def _schematic_for_netgen(schematic_cdl: Path, cell: str, dest: Path) -> Path:
    """The CDL's cell with M devices written as X instances of the kit models
    (Magic writes X), in a file named .spice (netgen will not read .cdl)."""
    from .sim.netlist import schematic_subckt

    sub = schematic_subckt(schematic_cdl, cell)
    dest.write_text(f"* {cell} from {schematic_cdl.name}: M lines as X instances for netgen\n"
                    + sub.to_spice())
    return dest


_FINAL = re.compile(r"Final result:\s*(.*)")


def netgen_lvs(kit: Kit, layout_spice: Path, schematic_cdl: Path, cell: str,
               run_dir: Path) -> tuple[bool, str]:
    """netgen LVS of a Magic ``ext2spice lvs`` netlist against the schematic
    CDL.  netgen exits 0 whatever the result: the verdict comes from its JSON
    (and the 'Final result' line of the report).  Returns (match, summary)."""
    layout_spice = Path(layout_spice).resolve()
    schematic_cdl = Path(schematic_cdl).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    lay = run_dir / f"{cell}.layout.spice"
    if layout_spice != lay:
        shutil.copy(layout_spice, lay)
    sch = _schematic_for_netgen(schematic_cdl, cell, run_dir / f"{cell}.schematic.spice")
    report = run_dir / "netgen_lvs.out"
    js = run_dir / "netgen_lvs.json"
    for f in (report, js):
        if f.exists():
            f.unlink()
    cmd = ["netgen", "-batch", "lvs", f"{lay.name} {cell}", f"{sch.name} {cell}",
           str(kit.netgen_setup), report.name, "-json"]
    p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    (run_dir / "netgen.log").write_text(p.stdout + p.stderr)
    if not report.is_file():
        raise ItselError(f"netgen wrote no report (exit {p.returncode}); see {run_dir / 'netgen.log'}")
    rep = report.read_text()
    finals = _FINAL.findall(rep)
    final = finals[-1].strip() if finals else ""
    match = bool(final) and "match uniquely" in final.lower() and "not" not in final.lower()
    summary = final or "no 'Final result' line"
    if js.is_file():
        try:
            data = json.loads(js.read_text())
        except json.JSONDecodeError as e:
            raise ItselError(f"netgen JSON unreadable: {js}: {e}") from e
        circuits = data if isinstance(data, list) else [data]
        mine = [c for c in circuits if isinstance(c, dict)
                and [str(n).lower() for n in c.get("name", [])][:1] == [cell.lower()]]
        top = mine[-1] if mine else (circuits[-1] if circuits else {})
        bad = []
        for key in ("devices", "nets"):
            v = top.get(key)
            if isinstance(v, list) and len(v) == 2 and v[0] != v[1]:
                bad.append(f"{key} {v[0]} vs {v[1]}")
        for key in ("badnets", "badelements", "pins"):
            v = top.get(key)
            if key == "pins":
                if isinstance(v, list) and len(v) == 2 and sorted(map(str, v[0])) != sorted(map(str, v[1])):
                    bad.append(f"pins differ: {v[0]} vs {v[1]}")
            elif v:
                bad.append(f"{key}: {len(v)}")
        if bad:
            match = False
            summary = f"{summary}; " + "; ".join(bad)
    return match, summary
