"""One sign-off interface over the kit's runners.

``run_drc`` and ``run_lvs`` call the kit's own run_drc.py / run_lvs.py (never
with --disable_extra_rules) and read their databases: DRC counts by rule from
the .lyrdb; the LVS verdict from the kit's own outcome (its klayout log), the
.lvsdb cross-reference and a partner for every schematic pin and device
(run_lvs.py exits 0 on a mismatch, so its exit code is never trusted).
``run_pex`` lives in :mod:`itsel.pex` and returns the same kind of result.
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


# The kit's own outcome, as evaluate_run_outcome in run_lvs.py reads it from
# the klayout log DIR/<gds base name>.log (sg13g2.lvs logs one of the two).
KIT_MATCH_SIGNATURE = "Congratulations! Netlists match."
KIT_MISMATCH_SIGNATURE = "ERROR : Netlists don't match"
MATCH, MISMATCH, UNDECIDED = "match", "mismatch", "undecided"
# The terms of the LVS verdict, all of which must hold for a match:
#   kit_outcome  the kit's own outcome is a match (undecided is not);
#   xref         every circuit/net/device/pin pair of the .lvsdb cross-reference
#                is Match or MatchWithWarning, and paired names agree;
#   partners     every schematic pin and every device has a partner on the other side.
LVS_TERMS = ("kit_outcome", "xref", "partners")


@dataclass
class LvsResult:
    """``match`` is true only when every term of ``terms`` holds (see
    :func:`lvs_verdict`); each line of ``mismatches`` starts with the name of
    the term it fails."""
    gds: Path
    cdl: Path
    top: str
    run_dir: Path
    match: bool
    circuits: dict[str, str] = field(default_factory=dict)  # circuit pair -> status
    mismatches: list[str] = field(default_factory=list)  # "<term>: ..." lines, one per fault
    lvsdb: Path | None = None
    kit_outcome: str = UNDECIDED  # the kit's own verdict: match | mismatch | undecided
    kit_outcome_text: str = ""  # the signature line it was read from, or why it is undecided
    kit_log: Path | None = None  # the klayout log the kit's outcome is read from
    terms: dict[str, bool] = field(default_factory=dict)  # term (LVS_TERMS) -> holds

    @property
    def failed_terms(self) -> list[str]:
        return [t for t in LVS_TERMS if not self.terms.get(t, False)]

    def summary(self) -> dict:
        return {"match": self.match, "kit_outcome": self.kit_outcome,
                "kit_outcome_text": self.kit_outcome_text, "terms": dict(self.terms),
                "failed_terms": self.failed_terms, "circuits": dict(self.circuits),
                "mismatches": self.mismatches[:50], "lvsdb": str(self.lvsdb) if self.lvsdb else None,
                "kit_log": str(self.kit_log) if self.kit_log else None}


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


NO_XREF = "no cross-reference in lvsdb"


def open_lvsdb(path: Path):
    """(LayoutVsSchematic, its cross-reference or None) of a .lvsdb.  Keep the
    first alive while the second is used: the cross-reference belongs to it."""
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    return lvs, lvs.xref()


def read_lvsdb(path: Path) -> tuple[bool, dict[str, str], list[str]]:
    """Walk the cross-reference of a .lvsdb: every circuit, net, device and
    pin pair must be Match or MatchWithWarning."""
    lvs, xref = open_lvsdb(path)
    if xref is None:
        return False, {}, [NO_XREF]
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
    if not circuits:
        bad.append("no circuit pair in the cross-reference")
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


def kit_outcome(log_text: str | None) -> tuple[str, str]:
    """The kit's own outcome from the text of its klayout log (None: no log):
    (MATCH | MISMATCH | UNDECIDED, the signature line or why it is undecided).
    A log with neither signature, or with both, is undecided, never a match."""
    if log_text is None:
        return UNDECIDED, "no klayout log: the kit's outcome is unknown"
    m, x = KIT_MATCH_SIGNATURE in log_text, KIT_MISMATCH_SIGNATURE in log_text
    if m and x:
        return UNDECIDED, f"the klayout log holds both {KIT_MATCH_SIGNATURE!r} and {KIT_MISMATCH_SIGNATURE!r}"
    if m:
        return MATCH, KIT_MATCH_SIGNATURE
    if x:
        return MISMATCH, KIT_MISMATCH_SIGNATURE
    return UNDECIDED, (f"the klayout log holds neither {KIT_MATCH_SIGNATURE!r} "
                       f"nor {KIT_MISMATCH_SIGNATURE!r}")


def read_kit_outcome(log: Path) -> tuple[str, str]:
    """:func:`kit_outcome` of the klayout log ``log`` (a missing log is undecided)."""
    log = Path(log)
    if not log.is_file():
        return UNDECIDED, f"no klayout log {log}: the kit's outcome is unknown"
    return kit_outcome(log.read_text(errors="replace"))


def _opt_name(obj) -> str | None:
    return None if obj is None else _name(obj)


def xref_partners(xref) -> list[dict]:
    """Each circuit pair of a cross-reference as plain data: which sides it
    has, the schematic's pin count, both sides' device counts, and the
    (layout, schematic) names of every pin and device pair (None: no partner)."""
    out = []
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        out.append({
            "circuit": f"{a.name if a else '-'}|{b.name if b else '-'}",
            "layout": a is not None, "schematic": b is not None,
            "schematic_pins": b.pin_count() if b else 0,
            "layout_devices": sum(1 for _ in a.each_device()) if a else 0,
            "schematic_devices": sum(1 for _ in b.each_device()) if b else 0,
            "pins": [(_opt_name(p.first()), _opt_name(p.second())) for p in xref.each_pin_pair(cp)],
            "devices": [(_opt_name(d.first()), _opt_name(d.second())) for d in xref.each_device_pair(cp)],
        })
    return out


def partner_mismatches(pairs: list[dict]) -> list[str]:
    """The partners term over :func:`xref_partners` data: every circuit has a
    partner; every schematic pin has a layout pin (as many paired pins as the
    schematic has pins); every device has a partner and both sides have as
    many devices.  The comparer lists a schematic pin whose layout port is
    missing as a 'Match' pair with no layout side, so the pair status alone
    does not show it.  A layout pin without a schematic partner is no fault:
    the layout's top circuit has a pin for every labelled net, internal nodes
    (labelled for the extraction) too."""
    bad: list[str] = []
    for r in pairs:
        c = r["circuit"]
        if not (r["layout"] and r["schematic"]):
            bad.append(f"circuit {c}: no {'layout' if not r['layout'] else 'schematic'} partner")
            continue
        paired = {s for lay, s in r["pins"] if lay is not None and s is not None}
        for lay, s in r["pins"]:
            if lay is None and s is not None:
                bad.append(f"pin -|{s} of {c}: schematic pin without a layout partner")
        if len(paired) != r["schematic_pins"]:
            bad.append(f"pins of {c}: {r['schematic_pins']} in the schematic, "
                       f"{len(paired)} with a layout partner")
        for lay, s in r["devices"]:
            if lay is None or s is None:
                bad.append(f"device {lay or '-'}|{s or '-'} of {c}: "
                           f"no {'layout' if lay is None else 'schematic'} partner")
        if r["layout_devices"] != r["schematic_devices"]:
            bad.append(f"devices of {c}: {r['layout_devices']} in the layout, "
                       f"{r['schematic_devices']} in the schematic")
    return bad


def read_partners(path: Path) -> list[str]:
    """:func:`partner_mismatches` of a .lvsdb."""
    lvs, xref = open_lvsdb(path)
    if xref is None:
        return [NO_XREF]
    pairs = xref_partners(xref)  # plain data: nothing refers to lvs once it is gone
    return partner_mismatches(pairs)


def lvs_verdict(outcome: str, outcome_text: str, xref_ok: bool, xref_bad: list[str],
                partner_bad: list[str]) -> tuple[bool, dict[str, bool], list[str]]:
    """(match, term -> holds, mismatch lines): a match only when every term of
    LVS_TERMS holds; each line starts with the term it fails."""
    if outcome not in (MATCH, MISMATCH, UNDECIDED):
        raise ItselError(f"LVS verdict: unknown kit outcome {outcome!r}")
    terms = {"kit_outcome": outcome == MATCH,
             "xref": bool(xref_ok) and not xref_bad,
             "partners": not partner_bad}
    lines: list[str] = []
    if not terms["kit_outcome"]:
        lines.append(f"kit_outcome: {outcome} ({outcome_text})")
    lines += [f"partners: {b}" for b in partner_bad]
    lines += [f"xref: {b}" for b in xref_bad]
    if not terms["xref"] and not xref_bad:
        lines.append("xref: cross-reference not a match")
    return all(terms[t] for t in LVS_TERMS), terms, lines


def run_lvs(kit: Kit, gds: Path, cdl: Path, top: str, run_dir: Path) -> LvsResult:
    """Kit LVS (deep mode) against a schematic CDL.  The verdict
    (:func:`lvs_verdict`) needs the kit's own outcome from its klayout log,
    the .lvsdb cross-reference, and a partner for every schematic pin and device."""
    gds = Path(gds).resolve()
    cdl = Path(cdl).resolve()
    run_dir = _fresh(Path(run_dir)).resolve()
    cmd = [kit.python_exe, str(kit.lvs_script), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True)
    (run_dir / "run_lvs.stdout.log").write_text(p.stdout + p.stderr)
    base = gds.name.split(".")[0]  # run_lvs.py names its outputs so
    lvsdb = run_dir / f"{base}.lvsdb"
    if not lvsdb.is_file():
        raise ItselError(f"kit LVS wrote no {lvsdb.name} in {run_dir} (exit {p.returncode}); "
                         f"see {run_dir / 'run_lvs.stdout.log'}")
    log = run_dir / f"{base}.log"
    outcome, outcome_text = read_kit_outcome(log)
    xref_ok, circuits, xref_bad = read_lvsdb(lvsdb)
    ok, terms, lines = lvs_verdict(outcome, outcome_text, xref_ok, xref_bad, read_partners(lvsdb))
    return LvsResult(gds=gds, cdl=cdl, top=top, run_dir=run_dir, match=ok,
                     circuits=circuits, mismatches=lines, lvsdb=lvsdb, kit_outcome=outcome,
                     kit_outcome_text=outcome_text, kit_log=log if log.is_file() else None,
                     terms=terms)
