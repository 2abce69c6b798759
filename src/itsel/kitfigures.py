"""The kit's side of every comparison: which kit cell a kind is set beside,
its Liberty cell and size, and its upset figures from ITSEL's own bench.

* ``targets.json`` (repo root) is data: ``compare_with`` maps a cell kind to
  the kit cell it is compared with (README, datasheet), ``targets`` holds the
  figures GAPS.md is computed against (itsel.report.gap_rows).
* The kit's timing, capacitance, energy and leakage come from the kit's own
  Liberty through the same itsel.char.anchor_figures as ours.
* The kit's Qcrit comes from the SAME upset bench as ours
  (itsel.sim.upset.upset_figures) on the kit cell extracted the same way
  (itsel.kitcell.extract_kit_cell: Magic, C-only, from the kit's GDS).  That
  takes minutes, so the result is kept in the build tree,
  ``<build>/kit/<name>/upset_<corner>.json``, keyed by the kit's files and the
  ITSEL code that computes it; a report after the first is cheap.
"""
from __future__ import annotations

import fcntl
import hashlib
import json
import os
import re
from pathlib import Path

from .cells import REPO, CellSpec
from .errors import ItselError
from .kit import Kit
from .views import liberty as lb

TARGETS_FILE = REPO / "targets.json"


# ---------------------------------------------------------------------------
# data: the kit cell each kind is compared with, and the targets
# ---------------------------------------------------------------------------
def load_targets(path: Path | None = None) -> dict:
    path = Path(path) if path is not None else TARGETS_FILE
    try:
        d = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise ItselError(f"{path}: unreadable targets ({e})") from e
    if not isinstance(d.get("compare_with"), dict) or not isinstance(d.get("targets"), list):
        raise ItselError(f"{path}: needs 'compare_with' (kind -> kit cell) and 'targets' (a list)")
    return d


def compare_with(kind: str, targets: dict | None = None) -> str:
    """The kit cell a cell of ``kind`` is set beside (targets.json compare_with)."""
    d = targets if targets is not None else load_targets()
    name = d["compare_with"].get(kind)
    if not name:
        raise ItselError(f"targets.json: no kit cell to compare a {kind} with "
                         f"(compare_with has {', '.join(d['compare_with']) or 'nothing'})")
    return name


# ---------------------------------------------------------------------------
# the kit's Liberty and LEF
# ---------------------------------------------------------------------------
def kit_library(kit: Kit, corner: str, name: str) -> lb.Library:
    """Header (units, templates) + the one cell ``name`` of the kit's Liberty
    at ``corner``, parsed (the whole file is not parsed)."""
    path = kit.stdcell_lib(corner)
    if not path.is_file():
        raise ItselError(f"kit Liberty not found: {path}")
    text = path.read_text()
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    m = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(name) + r"\"?\s*\)\s*\{", text, re.M)
    if not first or not m:
        raise ItselError(f"{path}: no cell {name}")
    depth, i = 0, m.end() - 1
    while True:
        c = text[i]
        depth += c == "{"
        depth -= c == "}"
        i += 1
        if depth == 0:
            break
    return lb.parse_liberty(text[:first.start()] + "\n" + text[m.start():i] + "\n}\n")


def kit_lib_cell(kit: Kit, corner: str, name: str) -> lb.Cell:
    return kit_library(kit, corner, name).cell(name)


def kit_size_um(kit: Kit, name: str) -> tuple[float, float]:
    """(width, height) of the kit cell's LEF macro."""
    text = kit.stdcell_lef.read_text()
    m = re.search(r"^\s*MACRO\s+" + re.escape(name) + r"\s*$(.*?)^\s*END\s+" + re.escape(name) + r"\s*$",
                  text, re.M | re.S)
    s = m and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1), re.M)
    if not s:
        raise ItselError(f"{kit.stdcell_lef}: no SIZE of macro {name}")
    return float(s.group(1)), float(s.group(2))


# ---------------------------------------------------------------------------
# the kit cell's upset figures, cached in the build tree
# ---------------------------------------------------------------------------
# what the kit's upset figures depend on: the kit's layout, schematic, models
# and extraction rules, and the ITSEL code that extracts and simulates
_KIT_FILES = ("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
              "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
              "libs.tech/ngspice/models/cornerMOSlv.lib",
              "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
              "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
              "libs.tech/magic/ihp-sg13g2.magicrc",
              "libs.tech/magic/ihp-sg13g2.tech")
_CODE_FILES = ("kitcell.py", "pex.py", "corners.py", "cells.py", "kit.py", "sim/*.py")


def _digest(paths) -> str:
    h = hashlib.sha256()
    for p in paths:
        p = Path(p)
        h.update(p.name.encode())
        h.update(p.read_bytes() if p.is_file() else b"<missing>")
    return h.hexdigest()[:16]


def cache_key(kit: Kit, spec: CellSpec) -> dict:
    """Kit files + ITSEL code (+ the kit cell's role data) the figures come from."""
    src = Path(__file__).resolve().parent
    code = sorted(q for pat in _CODE_FILES for q in src.glob(pat))
    return {"kit": _digest(kit.root / f for f in _KIT_FILES),
            "code": _digest(code + [spec.data_file if spec.data_file.is_file()
                                    else spec.base / f"{spec.name}.json"])}


def _cache_path(build_root: Path, name: str, corner: str) -> Path:
    return Path(build_root) / "kit" / name / f"upset_{corner}.json"


def cached_kit_upset(kit: Kit, spec: CellSpec, corner: str, build_root: Path) -> dict | None:
    """The cached upset figures of a kit cell at ``corner``, or None when
    there are none for this kit and code."""
    p = _cache_path(build_root, spec.name, corner)
    if not p.is_file():
        return None
    try:
        d = json.loads(p.read_text())
    except json.JSONDecodeError:
        return None
    return d.get("upset") if d.get("key") == cache_key(kit, spec) else None


def kit_upsets(kit: Kit, spec: CellSpec, corners, build_root: Path, run_root: Path | None = None,
               jobs: int = 1, compute: bool = True) -> dict[str, dict | None]:
    """corner -> upset_figures(...).as_dict() of the kit cell ``spec``: from the
    cache when it holds this kit and code, else (``compute``) extracted from the
    kit's GDS and simulated on ITSEL's bench, then cached.  The computation
    holds an exclusive lock on build/kit/<name>/.lock: two builds that need the
    same kit cell at once (the two flip-flops) would otherwise run in one run
    folder; the second waits, then reads what the first cached."""
    out = {c: cached_kit_upset(kit, spec, c, build_root) for c in corners}
    if all(v is not None for v in out.values()) or not compute:
        return out
    from .kitcell import extract_kit_cell
    from .sim.upset import upset_figures

    lock = Path(build_root) / "kit" / spec.name / ".lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)  # released when the file closes
        out = {c: cached_kit_upset(kit, spec, c, build_root) for c in corners}
        todo = [c for c, v in out.items() if v is None]
        if not todo:
            return out
        run = Path(run_root) if run_root is not None else Path(build_root) / "kit" / spec.name / "run"
        pex = extract_kit_cell(kit, spec, run / "pex")
        for c in todo:
            fig = upset_figures(kit, pex.netlist, spec, c, run / c, jobs).as_dict()
            store_kit_upset(kit, spec, c, build_root, fig, pex.netlist)
            out[c] = fig
    return out


def store_kit_upset(kit: Kit, spec: CellSpec, corner: str, build_root: Path, fig: dict,
                    netlist: Path | str = "") -> Path:
    """Write one corner's figures to the cache, keyed by this kit and code."""
    p = _cache_path(build_root, spec.name, corner)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_name(p.name + f".{os.getpid()}.tmp")
    tmp.write_text(json.dumps({"kit_cell": spec.name, "corner": corner, "key": cache_key(kit, spec),
                               "netlist": str(netlist), "upset": fig}, indent=1) + "\n")
    os.replace(tmp, p)
    return p
