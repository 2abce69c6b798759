"""Parasitic extraction with Magic, the parasitic gate, and netgen LVS as a
second opinion.

Extraction: C only (``run_pex``)
---------------------------------
``run_pex`` runs Magic with the kit's magicrc on a Tcl script written here:
``gds read``, ``load``, ``extract all``, ``ext2spice`` with ``cthresh 0`` so
every capacitor is kept (grounded and coupling); the netlist is flat
(``hierarchy off``) and named ``<run_dir>/<top>.pex.spice``.  Internal nets
keep their names where the layout labels them (Metal1 text); unlabelled nets
are Magic's ``a_<x>_<y>#`` / ``w_<x>_<y>#``.  The substrate node is the
ground net (the NMOS bulk, VSS through the ptaps).

Why no R: Magic's ``extresist`` (``extract do resistance``, ``extresist all``,
``ext2spice extresist on``) adds every coupling capacitance of a net to that
net's grounded capacitance AND keeps the coupling capacitor (an open report
on Magic's own tracker: ResReadCapacitor() "moves the capacitance to the
substrate", and ext2spice keeps the original coupling capacitor).  On ITSEL's
DICE latch each net's grounded capacitance comes out as the C-only grounded
capacitance plus its coupling, within 2 % (tests/test_pex.py runs that
extraction on the build's GDS, checks this on X0 and shows the gate refusing
every net).  The wire resistance these cells would add is not measured by
any command of this repository: cells are extracted C-only, and
``resistance=True`` is refused rather than offered half right.

The parasitic gate (``net_caps``, ``check_caps``)
--------------------------------------------------
``net_caps`` sums, per net, the capacitors to ground (any capacitor with one
terminal on a ground net: ``0`` or the NMOS bulk net, i.e. Magic's substrate
node) and the coupling capacitors (both terminals on non-ground nets: the
value counts for both nets).  Magic's extresist pieces ``NET.t0``,
``NET.n1``... count as ``NET``.  ``check_caps`` compares each net's total
(grounded + coupling) in the simulated netlist with a C-only reference
extraction of the same layout: the gate fails when a net is missing on one
side or its total differs by more than ``tol`` (5 %) of the reference total;
for a net whose reference total is below ``FLOOR_FF`` (0.05 fF) the limit is
the absolute ``tol x FLOOR_FF`` (2.5 aF) instead.

netgen
------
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
from typing import Sequence

from .errors import ItselError
from .kit import Kit


@dataclass
class PexResult:
    netlist: Path
    tool: str
    n_caps: int
    n_res: int
    ports: list[str]
    resistance: bool  # always False: C only (R+C via extresist is refused, see the module doc)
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


def _cap_lines() -> list[str]:
    return ["ext2spice hierarchy off", "ext2spice format ngspice", "ext2spice scale off",
            "ext2spice cthresh 0", "ext2spice rthresh 0", "ext2spice subcircuit top on"]


def run_pex(kit: Kit, gds: Path, top: str, run_dir: Path, resistance: bool = False,
            require_nets: Sequence[str] = ()) -> PexResult:
    """Magic C-only extraction of ``top`` in ``gds`` (grounded and coupling
    capacitors, every one kept) into ``run_dir/<top>.pex.spice``; run_dir is
    emptied first.  ``require_nets``: ports or labelled internal nets that the
    netlist must have (e.g. the cell's pins and storage nodes); a missing one
    is an ItselError.  ``resistance=True`` is refused (see the module doc:
    Magic's extresist counts coupling twice)."""
    from .sim.netlist import read_subckts

    if resistance:
        raise ItselError("R+C extraction is not offered: Magic's extresist adds each net's coupling "
                         "to its grounded capacitance while keeping the coupling capacitors. "
                         "Use resistance=False.")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ItselError(f"GDS not found: {gds}")
    run_dir = _fresh(run_dir)
    out = run_dir / f"{top}.pex.spice"
    lines = _read_lines(gds, top) + ["extract all"] + _cap_lines()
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
    nets = sub.nets()
    missing = [n for n in require_nets if n not in nets]
    if missing:
        raise ItselError(f"{out}: no net(s) {', '.join(missing)} in {top} (ports: {' '.join(sub.ports)}); "
                         f"internal nets must be labelled on Metal1 text for Magic to keep their names")
    n_c = len(sub.elements("C"))
    n_r = len(sub.elements("R"))
    named = sorted(n for n in nets if not _MAGIC_NAME.match(n) and "." not in n and n not in sub.ports)
    return PexResult(netlist=out, tool="magic", n_caps=n_c, n_res=n_r, ports=list(sub.ports),
                     resistance=False, run_dir=run_dir, log=log, nets=named)


# ---------------------------------------------------------------------------
# per-net capacitance and the parasitic gate
# ---------------------------------------------------------------------------
_MAGIC_NAME = re.compile(r"^[aw]_[-n0-9]+_[-n0-9]+#")  # Magic's names of unlabelled nets
FLOOR_FF = 0.05  # nets below this reference total are compared with an absolute limit
_CAP_UNIT = {"": 1e15, "a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12, "meg": 1e21}


def extract_cell(kit: Kit, gds: Path, cell, run_dir: Path):
    """The build's extraction of a cell (C only): every pin, storage node and
    labelled internal net of its data must come out by name."""
    nets = cell.pin_names + cell.storage_nodes + list(cell.internal_nets)
    return run_pex(kit, gds, cell.name, run_dir, resistance=False, require_nets=nets)


def cap_ff(tok: str) -> float:
    """A SPICE capacitor value in fF: '0.2684f', '50.4f', '1.2e-15', '3fF', '0'."""
    m = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnum])?f?",
                     tok.strip().lower())
    if not m:
        raise ItselError(f"capacitor value {tok!r} is not a number")
    return float(m.group(1)) * _CAP_UNIT[m.group(2) or ""]


def net_of(node: str) -> str:
    """The net of a node: Magic's extresist pieces NET.t0, NET.n1 ... are NET."""
    return node.split(".", 1)[0]


@dataclass(frozen=True)
class NetCap:
    ground: float  # fF to a ground net
    coupling: float  # fF to other (non-ground) nets

    @property
    def total(self) -> float:
        return self.ground + self.coupling


def ground_nets(sub) -> set[str]:
    """The ground nets of an extracted subcircuit: node 0 and the bulk net of
    every NMOS (Magic's substrate node; VSS through the ptaps)."""
    from .sim.netlist import element_nodes

    out = {"0"}
    for ln in sub.elements("X"):
        tok = [t for t in ln.split()[1:] if "=" not in t]
        nodes = element_nodes(ln)
        if tok and "nmos" in tok[-1].lower() and len(nodes) == 4:
            out.add(net_of(nodes[3]))
    return out


def _subckt(netlist: Path, top: str):
    from .sim.netlist import read_subckts

    netlist = Path(netlist)
    if not netlist.is_file():
        raise ItselError(f"netlist not found: {netlist}")
    subs = read_subckts(netlist.read_text())
    if top not in subs:
        raise ItselError(f"{netlist}: no subcircuit {top} (found {', '.join(subs) or 'none'})")
    return subs[top]


def _caps_of(sub, ground: set[str]) -> dict[str, NetCap]:
    gnd: dict[str, float] = {}
    cpl: dict[str, float] = {}
    for n in sub.nets():
        if net_of(n) not in ground:
            gnd.setdefault(net_of(n), 0.0)
            cpl.setdefault(net_of(n), 0.0)
    for ln in sub.elements("C"):
        tok = [t for t in ln.split("$", 1)[0].split() if "=" not in t]
        if len(tok) < 4:
            raise ItselError(f"capacitor line {ln!r}: no value")
        a, b, v = net_of(tok[1]), net_of(tok[2]), cap_ff(tok[3])
        if a == b or (a in ground and b in ground):
            continue  # between pieces of one net, or ground to ground
        if b in ground:
            gnd[a] += v
        elif a in ground:
            gnd[b] += v
        else:
            cpl[a] += v
            cpl[b] += v
    return {n: NetCap(gnd[n], cpl[n]) for n in sorted(gnd)}


def net_caps(netlist: Path, top: str, ground: Sequence[str] | None = None) -> dict[str, NetCap]:
    """Per net of subcircuit ``top`` (ground nets excluded): NetCap(ground,
    coupling) in fF.  A capacitor between two non-ground nets counts for both;
    one to a ground net (``ground``, default :func:`ground_nets`) is grounded.
    Every net of the subcircuit is listed, with 0.0 where it has no capacitor."""
    sub = _subckt(netlist, top)
    return _caps_of(sub, set(ground) if ground is not None else ground_nets(sub))


@dataclass
class CapRow:
    net: str
    total: float | None  # fF in the checked netlist (None: net missing there)
    ref_total: float | None  # fF in the reference (None: net missing there)
    ground: float | None = None
    coupling: float | None = None
    ref_ground: float | None = None
    ref_coupling: float | None = None
    ratio: float | None = None  # total / ref_total
    ok: bool = True
    why: str = ""

    @property
    def deviation(self) -> float:
        """How far past the limit the row is, relative; inf for a missing net."""
        if self.total is None or self.ref_total is None:
            return float("inf")
        return abs(self.total - self.ref_total) / max(self.ref_total, FLOOR_FF)

    def as_dict(self) -> dict:
        r = lambda v: None if v is None else round(v, 5)  # noqa: E731
        return {"net": self.net, "total_fF": r(self.total), "ref_total_fF": r(self.ref_total),
                "ground_fF": r(self.ground), "coupling_fF": r(self.coupling),
                "ref_ground_fF": r(self.ref_ground), "ref_coupling_fF": r(self.ref_coupling),
                "ratio": r(self.ratio), "ok": self.ok, "why": self.why}


@dataclass
class CapCheck:
    ok: bool
    rows: list[CapRow]
    worst: CapRow | None
    brief: str
    tol: float = 0.05

    def row(self, net: str) -> CapRow:
        for r in self.rows:
            if r.net == net:
                return r
        raise ItselError(f"no row for net {net}")

    def as_dict(self) -> dict:
        return {"ok": self.ok, "brief": self.brief, "tol": self.tol, "floor_fF": FLOOR_FF,
                "worst": self.worst.as_dict() if self.worst else None,
                "rows": [r.as_dict() for r in self.rows]}


def check_caps(netlist: Path, reference: Path, top: str, tol: float = 0.05,
               ground: Sequence[str] | None = None) -> CapCheck:
    """Each net's total capacitance (grounded + coupling) in ``netlist`` (the
    one simulated) against ``reference`` (a C-only extraction of the same
    layout).  A net fails when it is missing on one side, or when its total
    differs from the reference by more than ``tol`` x the reference total
    (``tol`` x FLOOR_FF when the reference total is below FLOOR_FF)."""
    mine = net_caps(netlist, top, ground)
    ref = net_caps(reference, top, ground)
    rows: list[CapRow] = []
    for n in sorted(set(mine) | set(ref)):
        a, b = mine.get(n), ref.get(n)
        row = CapRow(net=n, total=a.total if a else None, ref_total=b.total if b else None,
                     ground=a.ground if a else None, coupling=a.coupling if a else None,
                     ref_ground=b.ground if b else None, ref_coupling=b.coupling if b else None)
        if a is None or b is None:
            row.ok = False
            row.why = f"net missing in the {'checked netlist' if a is None else 'reference'}"
        else:
            row.ratio = a.total / b.total if b.total > 0 else None
            limit = tol * max(b.total, FLOOR_FF)
            row.ok = abs(a.total - b.total) <= limit
            if not row.ok:
                row.why = (f"total {a.total:.4f} vs {b.total:.4f} fF: differs by "
                           f"{abs(a.total - b.total):.4f} fF > {limit:.4f} fF")
        rows.append(row)
    if not rows:
        raise ItselError(f"check_caps: no net in {netlist} or {reference}")
    worst = max(rows, key=lambda r: (r.deviation, r.net))
    ok = all(r.ok for r in rows)
    bad = [r for r in rows if not r.ok]
    if worst.total is None or worst.ref_total is None:
        w = f"{worst.net}: {worst.why}"
    else:
        ratio = f"x{worst.ratio:.3f}" if worst.ratio is not None else "ref 0"
        w = f"worst {worst.net} {worst.total:.3f} vs {worst.ref_total:.3f} fF ({ratio})"
    brief = (f"{len(rows)} nets, total C within {tol:.0%} of a C-only extraction; {w}" if ok else
             f"{len(bad)} of {len(rows)} nets off by more than {tol:.0%} (or missing); {w}")
    return CapCheck(ok=ok, rows=rows, worst=worst, brief=brief, tol=tol)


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
