"""Release 1 as data: every cell, command, corner, view, fault case and proof
it holds (the 'release' section of targets.json), each with a mechanical probe
that says whether it exists, and the reason it is missing when it is.

    load_release(path)                 targets.json's release section, checked for shape
    items(release)                     the items: cells, their views and corners, commands, tests
    probe(item, build_root, repo)      Found: present or not, and what is missing
    evaluate(build_root, release)      every item probed
    release_rows(found)                the GAPS.md rows of the items that are missing
    gaps_problems(text, found)         a GAPS.md release row for an item that exists, for an
                                       item the release data does not hold, or a missing item
                                       without its row

A probe either finds the item or names what it did not find; a probe that
cannot run (unknown type, a missing or malformed field, a test file that does
not parse, a path outside the repository) raises ItselError: it is never
taken for "present".
"""
from __future__ import annotations

import ast
import contextlib
import io
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import corners as corners_mod
from .errors import ItselError

REPO = Path(__file__).resolve().parents[2]
TARGETS_JSON = REPO / "targets.json"  # its "release" section

KINDS = ("cell", "view", "corner", "command", "fault", "proof", "budget")
TEST_KINDS = ("fault", "proof")
PROBE_TYPES = ("cell_data", "built", "gates", "files", "argv", "test", "record_max")
BUILD_PREFIX = "{build}/"
_NODE = re.compile(r"^tests/[A-Za-z0-9_/]+\.py::[A-Za-z_][A-Za-z0-9_]*(::[A-Za-z_][A-Za-z0-9_]*)?$")

RELEASE_HEAD = "| release-1 item | kind | missing | reason |"


@dataclass(frozen=True)
class Item:
    id: str  # the row's first column; unique
    kind: str  # one of KINDS
    probes: tuple[dict, ...]
    reason: str  # why it is missing, when it is
    cell: str | None = None
    corner: str | None = None
    corners: tuple[str, ...] = ()  # the cell's corners ({corner} in a view's paths)
    gates: tuple[str, ...] = ()  # a corner item: the cell's gates at that corner


@dataclass
class Found:
    item: Item
    present: bool
    missing: list[str] = field(default_factory=list)  # what each failing probe did not find
    # (the row shows the first: every probe runs, so a malformed one is found even after a miss)

    def row(self) -> str:
        cells = [_md(self.item.id), self.item.kind, _md(self.missing[0] if self.missing else ""),
                 _md(self.item.reason)]
        return "| " + " | ".join(cells) + " |"


def _md(s: str) -> str:
    return s.replace("\n", " ").replace("|", "\\|")


def _err(where: str, msg: str) -> ItselError:
    return ItselError(f"targets.json release: {where}: {msg}")


# ---------------------------------------------------------------------------
# the data
# ---------------------------------------------------------------------------
def load_release(path: Path | None = None) -> dict:
    """The "release" section of targets.json (or of the targets file ``path``),
    read by the one reader of that file (itsel.kitfigures.load_targets)."""
    from .kitfigures import load_targets

    p = Path(path) if path is not None else TARGETS_JSON
    d = load_targets(p)
    if not isinstance(d.get("release"), dict):
        raise ItselError(f"{p}: no release section (an object under 'release')")
    items(d["release"])  # shape checked here: a malformed entry is an error at load
    return d["release"]


def _str(d: dict, key: str, where: str) -> str:
    v = d.get(key) if isinstance(d, dict) else None
    if not isinstance(v, str) or not v.strip():
        raise _err(where, f"needs a non-empty string {key!r}")
    return v


def _probes(v, where: str) -> tuple[dict, ...]:
    if not isinstance(v, list) or not v or not all(isinstance(p, dict) for p in v):
        raise _err(where, "needs a non-empty list of probes")
    for p in v:
        if p.get("type") not in PROBE_TYPES:
            raise _err(where, f"unknown probe type {p.get('type')!r} (known: {', '.join(PROBE_TYPES)})")
    return tuple(v)


def _fill(s: str, where: str, **kw) -> str:
    try:
        return s.format_map({"build": "{build}", **kw})
    except (KeyError, IndexError, ValueError) as e:
        raise _err(where, f"{s!r}: placeholder {e} not known here") from e


def items(release: dict) -> list[Item]:
    """Every item of the release data, in order: each cell, its views, its
    corners; the commands; the fault cases and proofs."""
    if not isinstance(release, dict):
        raise _err("top", "not an object")
    out: list[Item] = []
    views = release.get("views")
    if not isinstance(views, dict):
        raise _err("views", "needs an object of view templates")
    corner_t = release.get("corner")
    if not isinstance(corner_t, dict):
        raise _err("corner", "needs the corner template")
    cell_probes = _probes(release.get("cell_probes"), "cell_probes")
    for k, c in enumerate(release.get("cells") or []):
        where = f"cells[{k}]"
        cell = _str(c, "cell", where)
        reason = _str(c, "reason", f"{where} ({cell})")
        what = c.get("what")
        cid = f"{cell}" + (f" ({what})" if what else "")
        part_reason = f"as for the cell {cell}: its row says why"
        reasons = c.get("reasons") or {}
        if not isinstance(reasons, dict) or not all(isinstance(v, str) and v.strip() for v in reasons.values()):
            raise _err(where, "'reasons' must map a view (or 'corners') to a reason")
        cmap = c.get("corners")
        if not isinstance(cmap, dict) or not cmap:
            raise _err(where, "needs 'corners': corner -> the gates run there")
        for cn, gl in cmap.items():
            corners_mod.get(cn)  # an unknown corner is an error
            if not isinstance(gl, list) or not all(isinstance(g, str) and g for g in gl):
                raise _err(where, f"corner {cn}: needs a list of gate names")
        cns = tuple(cmap)
        out.append(Item(cid, "cell", cell_probes, reason, cell=cell, corners=cns))
        vl = c.get("views")
        if not isinstance(vl, list) or not vl:
            raise _err(where, "needs a list of views")
        for v in vl:
            t = views.get(v)
            if not isinstance(t, dict):
                raise _err(where, f"unknown view {v!r} (views: {', '.join(views)})")
            label = _str(t, "label", f"views.{v}")
            out.append(Item(f"{cell} {label}", "view", _probes(t.get("probes"), f"views.{v}"),
                            reasons.get(v, part_reason), cell=cell, corners=cns))
        for cn in cns:
            label = _fill(_str(corner_t, "label", "corner"), "corner.label", corner=cn, cell=cell)
            out.append(Item(f"{cell} {label}", "corner", _probes(corner_t.get("probes"), "corner"),
                            reasons.get("corners", part_reason), cell=cell, corner=cn, corners=cns,
                            gates=tuple(f"{g}_{cn}" for g in cmap[cn])))
    for k, c in enumerate(release.get("commands") or []):
        where = f"commands[{k}]"
        argv = c.get("argv") if isinstance(c, dict) else None
        if not isinstance(argv, list) or not argv or not all(isinstance(a, str) and a for a in argv):
            raise _err(where, "needs 'argv', a non-empty list of arguments")
        if any(a in ("-h", "--help") for a in argv):
            raise _err(where, "argv asks for help: the parser would exit without parsing")
        out.append(Item("itsel " + " ".join(argv), "command", ({"type": "argv", "argv": argv},),
                        _str(c, "reason", where)))
    for k, t in enumerate(release.get("tests") or []):
        where = f"tests[{k}]"
        kind = t.get("kind") if isinstance(t, dict) else None
        if kind not in TEST_KINDS:
            raise _err(where, f"kind {kind!r} is not one of {', '.join(TEST_KINDS)}")
        node = _str(t, "node", where)
        out.append(Item(_str(t, "id", where), kind, ({"type": "test", "node": node},), _str(t, "reason", where)))
    for k, b in enumerate(release.get("budgets") or []):
        where = f"budgets[{k}]"
        if not isinstance(b, dict):
            raise _err(where, "not an object")
        out.append(Item(_str(b, "id", where), "budget", _probes(b.get("probes"), where), _str(b, "reason", where)))
    seen: set[str] = set()
    for it in out:
        if it.id in seen:
            raise _err(it.id, "two items with this id")
        seen.add(it.id)
    if not out:
        raise _err("top", "no item")
    return out


# ---------------------------------------------------------------------------
# the probes
# ---------------------------------------------------------------------------
def _summary(build_root: Path, cell: str) -> dict | None:
    """A cell's summary.json (None: not built); one that does not read is an
    error (itsel.compare.read_summary)."""
    from .compare import read_summary

    p = Path(build_root) / cell / "summary.json"
    return read_summary(p, "release probe") if p.is_file() else None


def _need_cell(item: Item, ptype: str) -> str:
    if not item.cell:
        raise _err(item.id, f"a {ptype!r} probe needs a cell item")
    return item.cell


def _built(item: Item, p: dict, build_root: Path, repo: Path) -> str | None:
    cell = _need_cell(item, "built")
    s = _summary(build_root, cell)
    shown = f"{Path(build_root).name}/{cell}/summary.json"
    if s is None:
        return f"{shown} absent"
    if s.get("status") != "pass":
        return f"{shown} status {s.get('status')!r}" + (f" (failed gate {s['failed_gate']})"
                                                        if s.get("failed_gate") else "")
    return None


def _gates(item: Item, p: dict, build_root: Path, repo: Path) -> str | None:
    cell = _need_cell(item, "gates")
    if "gates" in p:
        gl = p["gates"]
        if not isinstance(gl, list) or not all(isinstance(g, str) and g for g in gl):
            raise _err(item.id, "'gates' must be a list of gate names")
        gl = [_fill(g, item.id, cell=cell, corner=item.corner or "") for g in gl]
    elif item.kind == "corner":
        gl = list(item.gates)
    else:
        raise _err(item.id, "a 'gates' probe outside a corner item needs its list of gates")
    why = _built(item, p, build_root, repo)
    if why:
        return why
    got = {g.get("gate"): g.get("ok") for g in _summary(build_root, cell).get("gates", []) if isinstance(g, dict)}
    bad = [g for g in gl if got.get(g) is not True]
    if bad:
        return f"gate(s) {', '.join(bad)} not passed in {Path(build_root).name}/{cell}/summary.json"
    return None


def _path(s: str, build_root: Path, repo: Path, where: str) -> tuple[Path, str]:
    if s.startswith(BUILD_PREFIX):
        rest, base, shown = s[len(BUILD_PREFIX):], Path(build_root), f"{Path(build_root).name}/"
    else:
        rest, base, shown = s, Path(repo), ""
    r = Path(rest)
    if r.is_absolute() or ".." in r.parts or not rest:
        raise _err(where, f"path {s!r} must stay inside the repository or the build folder")
    return base / r, shown + rest


def _files(item: Item, p: dict, build_root: Path, repo: Path) -> str | None:
    paths = p.get("paths")
    if not isinstance(paths, list) or not paths or not all(isinstance(x, str) and x for x in paths):
        raise _err(item.id, "a 'files' probe needs 'paths', a non-empty list")
    contains = p.get("contains")
    if contains is not None and (not isinstance(contains, str) or not contains):
        raise _err(item.id, "'contains' must be a non-empty string")
    want: list[str] = []
    for x in paths:
        if "{corner}" in x and item.corner is None:
            if not item.corners:
                raise _err(item.id, f"{x!r}: no corners to expand {{corner}} over")
            want += [_fill(x, item.id, cell=item.cell or "", corner=c) for c in item.corners]
        else:
            if "{cell}" in x and not item.cell:
                raise _err(item.id, f"{x!r}: {{cell}} in an item without a cell")
            want.append(_fill(x, item.id, cell=item.cell or "", corner=item.corner or ""))
    absent, lacking = [], []
    for x in want:
        f, shown = _path(x, build_root, repo, item.id)
        if not f.is_file():
            absent.append(shown)
        elif contains is not None and contains not in f.read_text(errors="replace"):
            lacking.append(shown)
    parts = []
    if absent:
        parts.append(", ".join(absent) + " absent")
    if lacking:
        parts.append(f"no {contains!r} in " + ", ".join(lacking))
    return "; ".join(parts) or None


def _argv(item: Item, p: dict, build_root: Path, repo: Path) -> str | None:
    from . import cli

    argv = p.get("argv")
    if not isinstance(argv, list) or not argv or not all(isinstance(a, str) and a for a in argv):
        raise _err(item.id, "an 'argv' probe needs 'argv', a non-empty list of strings")
    err = io.StringIO()
    try:
        with contextlib.redirect_stderr(err), contextlib.redirect_stdout(io.StringIO()):
            cli.parser().parse_args(list(argv))
    except SystemExit as e:
        if e.code in (0, None):
            raise _err(item.id, "the parser exited without an error (help or version?): not a probe") from None
        lines = [ln.strip() for ln in err.getvalue().splitlines() if ln.strip()]
        msg = lines[-1] if lines else f"exit {e.code}"
        return f"the itsel parser refuses it: {msg}"
    return None


def _test(item: Item, p: dict, build_root: Path, repo: Path) -> str | None:
    node = p.get("node")
    if not isinstance(node, str) or not _NODE.match(node):
        raise _err(item.id, f"node {node!r} is not tests/<file>.py::<function> (or ::<class>::<function>, "
                            f"no parameter ids)")
    fpath, *names = node.split("::")
    if not names[-1].startswith("test"):
        raise _err(item.id, f"{node}: {names[-1]} is not a test function name")
    f = Path(repo) / fpath
    if not f.is_file():
        return f"{fpath} absent"
    try:
        tree = ast.parse(f.read_text(), filename=str(f))
    except SyntaxError as e:
        raise ItselError(f"release probe {item.id!r}: {fpath} does not parse ({e}): the probe cannot run") from e
    body = tree.body
    if len(names) == 2:
        cls = next((n for n in body if isinstance(n, ast.ClassDef) and n.name == names[0]), None)
        if cls is None:
            return f"no class {names[0]} in {fpath}"
        body = cls.body
    if not any(isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)) and n.name == names[-1] for n in body):
        return f"no test {names[-1]} in {fpath}"
    return None


def _record_max(item: Item, p: dict, build_root: Path, repo: Path) -> str | None:
    """A measured figure kept in a committed record (a JSON object: the
    number under ``key`` -- a path of keys joined by '/' for a nested one --
    and the ``run`` that measured it, beside the number or at the top) is at
    most ``max``.  A missing record is missing; an unreadable one, or no
    number, is an error."""
    f, key, mx = p.get("file"), p.get("key"), p.get("max")
    if not isinstance(f, str) or not f or not isinstance(key, str) or not key:
        raise _err(item.id, "a 'record_max' probe needs 'file' and 'key'")
    if isinstance(mx, bool) or not isinstance(mx, (int, float)):
        raise _err(item.id, "a 'record_max' probe needs 'max', a number")
    path, shown = _path(f, build_root, repo, item.id)
    if not path.is_file():
        return f"{shown} absent"
    try:
        rec = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise ItselError(f"release probe {item.id!r}: {shown} is not readable JSON ({e})") from e
    *levels, last = key.split("/")
    parent = rec
    for k in levels:  # a level not there yet: not measured (a row); one that is no object: unreadable
        if not isinstance(parent, dict):
            break
        parent = parent.get(k)
        if parent is None:
            return f"no {key!r} in {shown}"
    v = parent.get(last) if isinstance(parent, dict) else None
    if v is None and levels and isinstance(parent, dict):
        return f"no {key!r} in {shown}"
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ItselError(f"release probe {item.id!r}: {shown} has no number {key!r}")
    if v > mx:
        run = parent.get("run") or rec.get("run")
        return f"{key} {v:g} > {mx:g} in {shown}" + (f" ({run})" if run else "")
    return None


def _cell_data(item: Item, p: dict, build_root: Path, repo: Path) -> str | None:
    cell = _need_cell(item, "cell_data")
    return None if (repo / "cells" / cell / "cell.json").is_file() else f"cells/{cell}/cell.json absent"


# probe type -> (item, probe, build root, repository) -> what it did not find, or None
_PROBES = {
    "cell_data": _cell_data,
    "built": _built,
    "gates": _gates,
    "files": _files,
    "argv": _argv,
    "test": _test,
    "record_max": _record_max,
}
assert tuple(_PROBES) == PROBE_TYPES


def probe(item: Item, build_root: Path, repo: Path | None = None) -> Found:
    """Run every probe of the item (all of them, so a malformed one is found
    even after another has failed); present only if none finds anything missing."""
    repo = Path(repo) if repo is not None else REPO
    missing: list[str] = []
    for p in item.probes:
        t = p.get("type") if isinstance(p, dict) else None
        if t not in _PROBES:
            raise _err(item.id, f"unknown probe type {t!r} (known: {', '.join(PROBE_TYPES)})")
        why = _PROBES[t](item, p, Path(build_root), repo)
        if why:
            missing.append(why)
    return Found(item, not missing, missing)


def evaluate(build_root: Path, release: dict | None = None, repo: Path | None = None) -> list[Found]:
    """Every release item probed against the build folder and the repository."""
    rel = release if release is not None else load_release()
    return [probe(it, Path(build_root), repo) for it in items(rel)]


# ---------------------------------------------------------------------------
# GAPS.md
# ---------------------------------------------------------------------------
def release_rows(found: list[Found]) -> list[str]:
    """One markdown row per missing item, in the data's order."""
    return [f.row() for f in found if not f.present]


def _unmd(s: str) -> str:
    return s.strip().replace("\\|", "|")


def parse_release_rows(text: str) -> list[list[str]]:
    """The rows of GAPS.md's release table, each as its cells."""
    out, inside = [], False
    for ln in text.splitlines():
        if ln.strip() == RELEASE_HEAD:
            inside = True
            continue
        if not inside:
            continue
        if not ln.startswith("|"):
            inside = False
            continue
        if ln.startswith("|---"):
            continue
        out.append([_unmd(c) for c in re.split(r"(?<!\\)\|", ln.strip())[1:-1]])
    return out


def gaps_problems(text: str, found: list[Found]) -> list[str]:
    """What is wrong with GAPS.md's release table against the probes: a row
    for an item that exists, a row for an item the release data does not hold, a
    row twice, a missing item without its row, or a row whose reason is not the data's."""
    by_id = {f.item.id: f for f in found}
    probs, seen = [], set()
    for cells in parse_release_rows(text):
        iid = cells[0] if cells else ""
        if len(cells) != 4:
            probs.append(f"row {iid!r}: {len(cells)} columns, not 4")
            continue
        f = by_id.get(iid)
        if f is None:
            probs.append(f"row {iid!r}: no such release-1 item in targets.json release")
        elif f.present:
            probs.append(f"row {iid!r}: the item exists (its probe finds it), yet it has a row")
        elif iid in seen:
            probs.append(f"row {iid!r}: twice")
        elif cells[3] != f.item.reason.replace("\n", " "):
            probs.append(f"row {iid!r}: reason is not the release data's")
        seen.add(iid)
    for f in found:
        if not f.present and f.item.id not in seen:
            probs.append(f"{f.item.id!r} is missing ({'; '.join(f.missing)}) but has no row")
    return probs
