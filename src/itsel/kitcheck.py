"""`itsel kitcheck`: the characterizer checked against the kit.

Run on the kit's own cells (targets.json "kit_reproduction": cells, corner,
tolerance, reduced plan), :func:`itsel.char.characterize` must reproduce the
kit's Liberty -- the only reference for these numbers that no one here wrote
-- within the tolerance on every entry type it writes for those cells,
compared entry by entry at the same index points (ours are a subset of the
kit's).

    compare_entries(ours, kit, tol, floors)   -> list[Entry]   every figure, one by one
    compare_cells(ours, kit, spec, tol, floors) -> list[TypeRow]  one row per entry type
    run_kitcheck(kit, build_root, jobs)       -> KitCheck     build/kitcheck/<name>_<corner>.lib,
                                                               build/kitcheck/summary.json
    kitcheck_gap_rows(build_root)             -> list[report.GapRow]  the GAPS.md rows

Which netlist: the kit's schematic SPICE netlist (libs.ref/sg13g2_stdcell/
spice, device geometry, no wiring; :func:`itsel.kitcell.kit_schematic`),
through ``characterize(..., allow_schematic=True)``.  The kit's Liberty
matches its schematic netlist, not a Magic extraction: the kit cell
extracted C-only from the kit's GDS is 15-30 % slower than the kit's Liberty
(tests/test_char_kit.py shows it on one arc point; the charfix findings of
December 2026), so characterizing the extraction would measure the extraction,
not the characterizer.  This module is the one place that argument is used.

Tolerance: ``tol`` (10 %) of the kit's figure, with a fixed absolute floor
where the kit's figure comes near zero (:data:`FLOORS`, ns): 10 ps for the
constraints (setup, hold, recovery, removal: the kit's own values sit on a
search grid of a few ps -- the same figures recur in unrelated tables -- and
the 10 % pushout criterion is itself a band of about 20 ps at a 0.2 ns
reference delay), 2 ps for delays and transitions (a few ngspice time
steps), none for the others (minimum pulse width, pin capacitance, leakage).
At typical magnitudes (constraints over 0.1 ns, delays over 20 ps) the
10 % rules.  The floors are never widened.

Entry types (:data:`TYPES`): delays, transitions, setup, hold, recovery,
removal, min pulse width, pin capacitance (capacitance, rise/fall
capacitance, both ends of the rise/fall capacitance ranges) and leakage
(cell_leakage_power and every leakage state).  Internal power is written but
NOT compared: it is not in the issue's list, and its definition is not the
kit's yet (measured December 2026: on the latch within -4 to -10 % once the
related input's own energy is taken out, on the flop 58-72 % below the
kit's, whose Q/Q_N energies grow with the load by about half of C x VDD^2).

The row of a type reports its worst entry: the one furthest out of its
tolerance (largest |ours - kit| / allowed), with its relative deviation;
``max_rel_pct`` is the largest relative deviation of the type (which can sit
on a near-zero kit figure well inside its floor).  A type the kit's Liberty
has for the cell but ours does not write is a row not within tolerance.

A cell's record is reused (not characterized again) while its key -- the
kit's files for the cell (its schematic subcircuit, the Liberty at the
corner, the models), the characterizer's code, this module, the cell's role
data, the plan and the corner -- is unchanged and its Liberty file is there;
the comparison itself is always redone from that file.

A characterizer that raises on a cell (any exception, ItselError or not) is
a crashed record: its error is written in summary.json (the GAPS row says
"not measured" with it), every other cell is still run, and
:attr:`KitCheck.crashed` names it, so `itsel kitcheck` exits non-zero and
`make` stops.  A summary.json that cannot be read raises (never read as
"no record").
"""
from __future__ import annotations

import hashlib
import json
import math
import re
import shutil
import time
import traceback
from collections import defaultdict
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .cells import CellSpec, get_kit_cell
from .errors import ItselError
from .kit import Kit
from .views import liberty as L

SECTION = "kit_reproduction"
FLOORS = {"constraint": 0.010, "delay": 0.002, "transition": 0.002}  # ns; never widened
CONSTRAINT_TYPES = ("setup", "hold", "recovery", "removal")
# compared entry types (internal power is not: see the module doc)
TYPES = ("delay", "transition", "setup", "hold", "recovery", "removal", "min_pulse_width", "capacitance", "leak")
LABELS = {"delay": "delays", "transition": "transitions", "setup": "setup", "hold": "hold",
          "recovery": "recovery", "removal": "removal", "min_pulse_width": "min pulse width",
          "capacitance": "pin capacitance", "leak": "leakage"}
UNITS = {"capacitance": "pF", "leak": "pW"}  # the others: ns
SUMMARY = "summary.json"
DIR = "kitcheck"

_KIT_MODEL_FILES = ("libs.tech/ngspice/models/cornerMOSlv.lib",
                    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
                    "libs.tech/ngspice/models/sg13g2_moslv_parm.lib")
_CODE_FILES = ("char/*.py", "sim/*.py", "kitcheck.py", "kitcell.py", "corners.py", "cells.py", "kit.py",
               "views/liberty.py")


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------
def entry_type(name: str) -> str:
    """The entry type of a compared figure's name (see compare_entries)."""
    for k in ("min_pulse_width", "recovery", "removal", "setup", "hold", "leak", "capacitance", "power"):
        if k in name:
            return k
    if "transition" in name:
        return "transition"
    return "delay"


def allowed(etype: str, kit_value: float, tol: float, floors: dict) -> float:
    """The allowed |ours - kit| for one figure: tol x |kit|, at least the type's floor."""
    kind = "constraint" if etype in CONSTRAINT_TYPES else etype
    return max(tol * abs(kit_value), floors.get(kind, 0.0))


@dataclass
class Entry:
    type: str
    name: str
    ours: float
    kit: float
    allowed: float

    @property
    def within(self) -> bool:
        return abs(self.ours - self.kit) <= self.allowed

    @property
    def rel_pct(self) -> float:
        return abs(self.ours - self.kit) / abs(self.kit) * 100 if self.kit else (0.0 if self.ours == 0 else math.inf)

    @property
    def excess(self) -> float:
        d = abs(self.ours - self.kit)
        return d / self.allowed if self.allowed > 0 else (0.0 if d == 0 else math.inf)


def _timing_entries(ours: L.Cell, kit: L.Cell):
    """(name, ours, kit) of every timing table point the characterizer writes, at its index points."""
    for p in ours.pins:
        kp = kit.pin(p.name)
        for t in p.timings:
            kt = kp.timing(t.related_pin, t.timing_type)
            for kind, tab in t.tables.items():
                ktab = kt.tables.get(kind)
                if ktab is None:
                    raise ItselError(f"{kit.name}: the kit's {p.name}<-{t.related_pin} {t.timing_type} has no {kind}")
                for i, x1 in enumerate(tab.index_1):
                    for j, v in enumerate(tab.values[i]):
                        x2 = tab.index_2[j] if tab.index_2 else None
                        if x1 not in ktab.index_1 or (x2 is not None and x2 not in ktab.index_2):
                            raise ItselError(f"{kit.name}: index point ({x1}, {x2}) of {p.name}<-{t.related_pin} "
                                             f"{t.timing_type} {kind} is not one of the kit's")
                        ki = ktab.index_1.index(x1)
                        kj = ktab.index_2.index(x2) if x2 is not None else 0
                        yield (f"{p.name}<-{t.related_pin} {t.timing_type} {kind} [{x1:g}, {x2:g}]" if x2 is not None
                               else f"{p.name}<-{t.related_pin} {t.timing_type} {kind} [{x1:g}]",
                               v, ktab.values[ki][kj])


def compare_entries(ours: L.Cell, kit: L.Cell, tol: float, floors: dict | None = None) -> list[Entry]:
    """Every figure the characterizer writes that the kit has, one Entry each (internal power excluded)."""
    floors = FLOORS if floors is None else floors
    out: list[Entry] = []

    def add(name, a, b):
        t = entry_type(name)
        if t in TYPES:
            out.append(Entry(t, name, float(a), float(b), allowed(t, b, tol, floors)))

    for p in ours.pins:
        kp = kit.pin(p.name)
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if getattr(p, k) is not None and getattr(kp, k) is not None:
                add(f"{p.name} {k}", getattr(p, k), getattr(kp, k))
        for k in ("rise_capacitance_range", "fall_capacitance_range"):  # both ends, when written
            if getattr(p, k) is not None and getattr(kp, k) is not None:
                for end, a, b in zip(("min", "max"), getattr(p, k), getattr(kp, k)):
                    add(f"{p.name} {k} {end}", a, b)
    for name, a, b in _timing_entries(ours, kit):
        add(name, a, b)
    add("cell_leakage_power", ours.cell_leakage_power, kit.cell_leakage_power)
    kl = {_when(s.when): s.value for s in kit.leakage}
    for s in ours.leakage:
        if _when(s.when) not in kl:
            raise ItselError(f"{kit.name}: the kit's Liberty has no leakage state when {s.when!r}")
        add(f"leakage when {s.when}", s.value, kl[_when(s.when)])
    return out


def _when(w: str) -> str:
    return re.sub(r"\s+", "", w).replace("*", "&")


def kit_types(kit: L.Cell) -> list[str]:
    """The compared entry types the kit's Liberty has for this cell."""
    names = ["capacitance"] if any(p.capacitance is not None for p in kit.pins if p.direction == "input") else []
    names += [f"{t.timing_type} {k}" for p in kit.pins for t in p.timings for k in t.tables]
    names += ["leak"] if kit.cell_leakage_power is not None else []
    found = {entry_type(n) for n in names}
    return [t for t in TYPES if t in found]


@dataclass
class TypeRow:
    """One entry type of one cell: its worst entry (furthest out of its tolerance)."""
    cell: str
    type: str
    within: bool
    n: int  # entries compared
    n_out: int  # entries outside their tolerance
    rel_pct: float | None  # relative deviation of the worst entry, %
    where: str  # the worst entry: pin<-related timing_type table [index points], or a pin attribute
    ours: float | None
    kit: float | None
    allowed: float | None  # allowed |ours - kit| at the worst entry
    max_rel_pct: float | None  # largest relative deviation of the type, %
    unit: str = "ns"

    def measured(self) -> str:
        if self.n == 0:
            return "not written by the characterizer"
        return (f"{_pct(self.rel_pct)} ({self.where}: ours {self.ours:.4g} vs kit {self.kit:.4g} {self.unit}; "
                f"{self.n_out} of {self.n} entries outside)")

    @staticmethod
    def from_dict(d: dict) -> "TypeRow":
        d = dict(d)
        for k in ("rel_pct", "max_rel_pct"):
            if d.get(k) == "inf":
                d[k] = math.inf
        return TypeRow(**d)

    def as_dict(self) -> dict:
        d = asdict(self)
        for k in ("rel_pct", "max_rel_pct"):
            if d[k] is not None and math.isinf(d[k]):
                d[k] = "inf"
        return d


def _pct(v: float | None) -> str:
    return "—" if v is None else ("inf %" if math.isinf(v) else f"{v:.1f} %")


def compare_cells(ours: L.Cell, kit: L.Cell, spec: CellSpec | None = None, tol: float = 0.10,
                  floors: dict | None = None) -> list[TypeRow]:
    """One TypeRow per entry type that either Liberty has for the cell (TYPES
    order).  ``spec`` names the cell in the rows (default: the kit cell's name)."""
    entries = compare_entries(ours, kit, tol, floors)
    by = defaultdict(list)
    for e in entries:
        by[e.type].append(e)
    cell = spec.name if spec is not None else kit.name
    rows = []
    for t in TYPES:
        es = by.get(t, [])
        if not es:
            if t in kit_types(kit):
                rows.append(TypeRow(cell, t, False, 0, 0, None, "not written", None, None, None, None, UNITS.get(t, "ns")))
            continue
        w = max(es, key=lambda e: (e.excess, e.rel_pct))
        rows.append(TypeRow(cell, t, all(e.within for e in es), len(es), sum(not e.within for e in es),
                            w.rel_pct, w.name, w.ours, w.kit, w.allowed, max(e.rel_pct for e in es),
                            UNITS.get(t, "ns")))
    return rows


def target_text(etype: str, tol: float, floors: dict | None = None) -> str:
    floors = FLOORS if floors is None else floors
    f = floors.get("constraint" if etype in CONSTRAINT_TYPES else etype)
    return f"within {tol * 100:g} %" + (f" (floor {f * 1000:g} ps)" if f else "")


# ---------------------------------------------------------------------------
# the section of targets.json
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Section:
    cells: tuple[str, ...]
    corner: str
    tolerance: float
    plan: dict

    def char_plan(self):
        from .char import CharPlan

        return CharPlan(**{k: tuple(v) if isinstance(v, list) else v for k, v in self.plan.items()})


def section(targets: dict | None = None) -> Section | None:
    """targets.json's "kit_reproduction" section (None when there is none)."""
    from . import corners
    from .kitfigures import load_targets

    d = targets if targets is not None else load_targets()
    s = d.get(SECTION)
    if s is None:
        return None
    try:
        sec = Section(tuple(s["cells"]), s["corner"], float(s["tolerance"]), dict(s.get("plan") or {}))
    except (KeyError, TypeError, ValueError) as e:
        raise ItselError(f"targets.json {SECTION}: needs cells, corner, tolerance (and a plan): {e}") from e
    corners.get(sec.corner)  # an unknown corner is an error
    if not sec.cells or not 0 < sec.tolerance < 1:
        raise ItselError(f"targets.json {SECTION}: needs at least one cell and a tolerance in (0, 1)")
    return sec


# ---------------------------------------------------------------------------
# the run
# ---------------------------------------------------------------------------
def _digest(chunks) -> str:
    h = hashlib.sha256()
    for c in chunks:
        h.update(c if isinstance(c, bytes) else str(c).encode())
        h.update(b"\0")
    return h.hexdigest()[:16]


def record_key(kit: Kit, spec: CellSpec, sec: Section) -> dict:
    """What a cell's record comes from: the kit's files for the cell, the code, the plan."""
    from .kitcell import _spice_block, kit_spice

    lib = kit.stdcell_lib(sec.corner)
    kit_files = [_spice_block(kit_spice(kit), spec.name), lib.read_bytes() if lib.is_file() else b"<missing>"]
    kit_files += [(kit.root / f).read_bytes() if (kit.root / f).is_file() else b"<missing>" for f in _KIT_MODEL_FILES]
    src = Path(__file__).resolve().parent
    code = sorted(q for pat in _CODE_FILES for q in src.glob(pat))
    data = spec.data_file if spec.data_file.is_file() else spec.base / f"{spec.name}.json"
    return {"kit": _digest(kit_files),
            "code": _digest([c for p in code + [data] for c in (p.name, p.read_bytes())]),
            "plan": _digest([json.dumps(sec.plan, sort_keys=True), sec.corner])}


@dataclass
class CellRecord:
    name: str
    key: dict
    lib: str | None  # relative to the build root
    rows: list[TypeRow] = field(default_factory=list)
    reused: bool = False
    runtime_s: float = 0.0
    error: str | None = None

    def as_dict(self) -> dict:
        return {"key": self.key, "lib": self.lib, "runtime_s": round(self.runtime_s, 1), "error": self.error,
                "rows": [r.as_dict() for r in self.rows]}


@dataclass
class KitCheck:
    corner: str
    tolerance: float
    cells: dict[str, CellRecord]
    path: Path

    @property
    def crashed(self) -> dict[str, str]:
        """Cells whose characterization raised: name -> error."""
        return {n: c.error for n, c in self.cells.items() if c.error}

    def text(self) -> str:
        out = [f"kitcheck at {self.corner}, within {self.tolerance * 100:g} % (floors {FLOORS} ns): {self.path}"]
        for n, c in self.cells.items():
            how = "reused" if c.reused else f"characterized in {c.runtime_s:.0f} s"
            out.append(f"{n}: {how}" + (f"; ERROR {c.error}" if c.error else ""))
            for r in c.rows:
                out.append(f"  {LABELS[r.type]:<16} {'ok  ' if r.within else 'OUT '} {r.measured()}")
        return "\n".join(out)


def _load_summary(path: Path) -> dict:
    """The record ({} when there is no file); a file that is not a JSON object
    with a "cells" object raises ItselError naming it."""
    if not path.is_file():
        return {}
    try:
        d = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise ItselError(f"kitcheck: record {path} is not readable JSON ({e}); remove it and run "
                         f"`itsel kitcheck` again") from e
    if (not isinstance(d, dict) or not isinstance(d.get("cells"), dict)
            or not all(isinstance(c, dict) and isinstance(c.get("rows", []), list) for c in d["cells"].values())):
        raise ItselError(f"kitcheck: record {path} is not a kitcheck record (a \"cells\" object of cell records "
                         f"with \"rows\" lists); remove it and run `itsel kitcheck` again")
    return d


def run_kitcheck(kit: Kit, build_root: Path, jobs: int = 4, targets: dict | None = None) -> KitCheck:
    """Characterize each kit cell of targets.json's "kit_reproduction" from its
    schematic netlist into build/kitcheck/<name>_<corner>.lib (unless its
    record is up to date), compare it with the kit's Liberty and write
    build/kitcheck/summary.json."""
    from .char import characterize, make_library, seeds
    from .kitcell import kit_schematic
    from .kitfigures import kit_lib_cell

    sec = section(targets)
    if sec is None:
        raise ItselError(f"targets.json has no {SECTION!r} section: nothing to check")
    build_root = Path(build_root)
    out_dir = build_root / DIR
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / SUMMARY
    old = _load_summary(path).get("cells", {})
    specs = {n: get_kit_cell(n, kit) for n in sec.cells}  # an unknown cell: error before any run
    plan = sec.char_plan()
    records: dict[str, CellRecord] = {}
    for name, spec in specs.items():
        key = record_key(kit, spec, sec)
        lib_rel = f"{DIR}/{name}_{sec.corner}.lib"
        lib_path = build_root / lib_rel
        kc = kit_lib_cell(kit, sec.corner, name)
        prev = old.get(name) or {}
        rec = CellRecord(name, key, lib_rel)
        if prev.get("key") == key and not prev.get("error") and lib_path.is_file():
            rec.reused, rec.runtime_s = True, float(prev.get("runtime_s") or 0.0)
        else:
            run_dir = out_dir / name
            if run_dir.exists():
                shutil.rmtree(run_dir)
            t0 = time.monotonic()
            try:
                net = kit_schematic(kit, name, run_dir / "netlist")
                lc = characterize(kit, net, spec, sec.corner, run_dir, jobs=jobs, plan=plan, area=kc.area,
                                  allow_schematic=True,  # the kit's Liberty is its schematic's (module doc)
                                  seeds=seeds.load(spec.dir, sec.corner))
                L.write_liberty(make_library([lc], sec.corner), lib_path)
            except Exception as e:  # noqa: BLE001 -- every crash is a record (module doc), never a pass
                rec.error = str(e) if isinstance(e, ItselError) else f"{type(e).__name__}: {e}"
                rec.lib = None
                run_dir.mkdir(parents=True, exist_ok=True)
                (run_dir / "error.txt").write_text(traceback.format_exc())
            rec.runtime_s = time.monotonic() - t0
        if rec.error is None:
            ours = L.read_liberty(lib_path).cell(name)
            rec.rows = compare_cells(ours, kc, spec, sec.tolerance, FLOORS)
        records[name] = rec
    summary = {"corner": sec.corner, "tolerance": sec.tolerance, "floors_ns": FLOORS, "plan": sec.plan,
               "cells": {n: r.as_dict() for n, r in records.items()}}
    path.write_text(json.dumps(summary, indent=1) + "\n")
    return KitCheck(sec.corner, sec.tolerance, records, path)


# ---------------------------------------------------------------------------
# GAPS rows
# ---------------------------------------------------------------------------
def load_record(build_root: Path) -> dict:
    """build/kitcheck/summary.json ({} when there is none)."""
    return _load_summary(Path(build_root) / DIR / SUMMARY)


def kitcheck_gap_rows(build_root: Path, targets: dict | None = None) -> list:
    """One GapRow per (kit cell, entry type) of the record not within
    tolerance; a cell of targets.json with no record (or a failed run) is one
    row, "not measured"."""
    from . import corners
    from .report import GapRow

    sec = section(targets)
    if sec is None:
        return []
    build_root = Path(build_root)
    where = f"{build_root.name}/{DIR}/{SUMMARY}"
    short = corners.short(sec.corner)
    rec = load_record(build_root)
    same = rec.get("corner") == sec.corner and rec.get("tolerance") == sec.tolerance and rec.get("plan") == sec.plan
    cells = rec.get("cells", {}) if same else {}  # a record of another corner, tolerance or plan is none
    rows = []
    for name in sec.cells:
        c = cells.get(name)
        if not c or c.get("error") or not c.get("rows"):
            why = f" ({c['error']})" if c and c.get("error") else ""
            rows.append(GapRow(f"characterizer on the kit's {name} netlist vs its Liberty ({short})",
                               f"within {sec.tolerance * 100:g} % on every entry type", f"not measured{why}", where))
            continue
        for d in c["rows"]:
            try:
                r = TypeRow.from_dict(d)
                if r.type not in LABELS:
                    raise KeyError(f"unknown type {r.type!r}")
            except (TypeError, KeyError, AttributeError) as e:
                raise ItselError(f"kitcheck: record {build_root / DIR / SUMMARY}: {name}: a row that is not a "
                                 f"type row ({d!r}: {e})") from e
            if r.within:
                continue
            rows.append(GapRow(f"characterizer on the kit's {name} netlist vs its Liberty: {LABELS[r.type]} ({short})",
                               target_text(r.type, sec.tolerance, rec.get("floors_ns", FLOORS)),
                               r.measured(), where))
    return rows
