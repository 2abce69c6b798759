"""One sign-off interface over the kit's runners.

``run_drc`` and ``run_lvs`` call the kit's own run_drc.py / run_lvs.py (never
with --disable_extra_rules) and read their databases: DRC counts by rule from
the .lyrdb, LVS status from the .lvsdb cross-reference (run_lvs.py exits 0 on
a mismatch, so its exit code is never trusted).  ``run_pex`` lives in
:mod:`itsel.pex` and returns the same kind of result.
"""
from __future__ import annotations

import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ItselError
from .kit import Kit


@dataclass
class DrcResult:
    gds: Path
    top: str
    run_dir: Path
    exit_code: int
    counts: dict[str, int] = field(default_factory=dict)  # rule -> violations
    report: Path | None = None

    @property
    def clean(self) -> bool:
        return self.exit_code == 0 and not self.counts

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    def summary(self) -> dict:
        return {"clean": self.clean, "total": self.total, "counts": dict(self.counts),
                "report": str(self.report) if self.report else None}


@dataclass
class LvsResult:
    gds: Path
    cdl: Path
    top: str
    run_dir: Path
    match: bool
    circuits: dict[str, str] = field(default_factory=dict)  # circuit pair -> status
    mismatches: list[str] = field(default_factory=list)  # net/device/pin lines not matched
    lvsdb: Path | None = None

    def summary(self) -> dict:
        return {"match": self.match, "circuits": dict(self.circuits),
                "mismatches": self.mismatches[:50], "lvsdb": str(self.lvsdb) if self.lvsdb else None}


def _fresh(run_dir: Path) -> Path:
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return run_dir


def read_lyrdb(path: Path) -> dict[str, int]:
    """Violation count per rule name in a KLayout report database."""
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("drc")
    db.load(str(path))
    counts: dict[str, int] = {}
    for item in db.each_item():
        name = db.category_by_id(item.category_id()).name()
        counts[name] = counts.get(name, 0) + 1
    return counts


def run_drc(kit: Kit, gds: Path, top: str, run_dir: Path, threads: int = 1) -> DrcResult:
    """Kit DRC with the extra (maximal) rules on, density off."""
    gds = Path(gds).resolve()
    run_dir = _fresh(Path(run_dir)).resolve()
    cmd = [kit.python_exe, str(kit.drc_script), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--no_density", f"--density_thr={threads}"]
    p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True)
    (run_dir / "run_drc.stdout.log").write_text(p.stdout + p.stderr)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not reports:
        raise ItselError(f"kit DRC wrote no *_full.lyrdb in {run_dir} (exit {p.returncode}); "
                         f"see {run_dir / 'run_drc.stdout.log'}")
    counts: dict[str, int] = {}
    for r in reports:
        for k, v in read_lyrdb(r).items():
            counts[k] = counts.get(k, 0) + v
    res = DrcResult(gds=gds, top=top, run_dir=run_dir, exit_code=p.returncode,
                    counts=counts, report=reports[0])
    if p.returncode not in (0, 1) or (p.returncode == 1 and not counts):
        raise ItselError(f"kit DRC failed to run (exit {p.returncode}); see {run_dir}")
    return res


_OK = ("Match", "MatchWithWarning")


def _name(obj) -> str:
    if obj is None:
        return "-"
    if hasattr(obj, "expanded_name"):
        return obj.expanded_name()
    n = obj.name
    return n() if callable(n) else str(n)


def read_lvsdb(path: Path) -> tuple[bool, dict[str, str], list[str]]:
    """Walk the cross-reference of a .lvsdb: every circuit, net, device and
    pin pair must be Match or MatchWithWarning."""
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    if xref is None:
        return False, {}, ["no cross-reference in lvsdb"]
    circuits: dict[str, str] = {}
    bad: list[str] = []

    def st(s) -> str:
        return str(s).split(".")[-1]

    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = f"{a.name if a else '-'}|{b.name if b else '-'}"
        circuits[name] = st(cp.status())
        if circuits[name] not in _OK:
            bad.append(f"circuit {name}: {circuits[name]}")
        for kind, it in (("net", xref.each_net_pair(cp)), ("device", xref.each_device_pair(cp)),
                         ("pin", xref.each_pin_pair(cp)), ("subcircuit", xref.each_subcircuit_pair(cp))):
            for pr in it:
                s = st(pr.status())
                if s not in _OK:
                    f, g = pr.first(), pr.second()
                    fn = _name(f)
                    gn = _name(g)
                    bad.append(f"{kind} {fn}|{gn}: {s}")
    bad += name_mismatches(xref)
    ok = bool(circuits) and not bad
    return ok, circuits, bad


def name_mismatches(xref) -> list[str]:
    """The kit comparer pairs nets by topology: two input pins whose labels are
    swapped (D on the clock net, G on the data net) still come out as 'Match'.
    Every paired pin or net whose layout and schematic names differ is a
    mismatch here (auto-named '$..' nets and one-sided pairs are skipped)."""
    bad: list[str] = []
    for cp in xref.each_circuit_pair():
        for kind, it in (("pin", xref.each_pin_pair(cp)), ("net", xref.each_net_pair(cp))):
            for pr in it:
                a, b = _name(pr.first()), _name(pr.second())
                if a == "-" or b == "-" or not a or not b or a.startswith("$") or b.startswith("$"):
                    continue
                if a.split(".")[-1].upper() != b.split(".")[-1].upper():
                    bad.append(f"{kind} layout {a} paired with schematic {b}")
    return sorted(set(bad))


def run_lvs(kit: Kit, gds: Path, cdl: Path, top: str, run_dir: Path) -> LvsResult:
    """Kit LVS (deep mode) against a schematic CDL; the verdict comes from the .lvsdb."""
    gds = Path(gds).resolve()
    cdl = Path(cdl).resolve()
    run_dir = _fresh(Path(run_dir)).resolve()
    cmd = [kit.python_exe, str(kit.lvs_script), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True)
    (run_dir / "run_lvs.stdout.log").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise ItselError(f"kit LVS wrote no .lvsdb in {run_dir} (exit {p.returncode}); "
                         f"see {run_dir / 'run_lvs.stdout.log'}")
    ok, circuits, bad = read_lvsdb(dbs[0])
    return LvsResult(gds=gds, cdl=cdl, top=top, run_dir=run_dir, match=ok,
                     circuits=circuits, mismatches=bad, lvsdb=dbs[0])
