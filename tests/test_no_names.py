"""No module under src/itsel keeps a cell name or a pin name as a constant.

Cells are data (cells/<cell>/cell.json, kitcells/<name>.json): stages read
kinds and roles, never names.  The scanner reads every .py under src/itsel
with Python's own parser and looks at every string literal (and every
constant piece of an f-string) that is not a docstring; comments and
docstrings may mention names.  A literal is a hit when

  (a) it contains a cell name (a folder under cells/ or a kitcells/*.json
      name) as a whole word, or
  (b) its identifier tokens are all pin or storage-node names of some cell
      data file: "D", 'Q', "X0", "!D&G&!Q", " G " (a name in a message with
      other words, "pin D missing", is not a hit; a bare name is).

The same scanner runs on planted cases in tests/cases/names/: a module with
``pin = "D"`` must be found, one that only mentions D in its docstring and
comments must not.
"""
from __future__ import annotations

import ast
import json
import re
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
SRC = REPO / "src" / "itsel"
CASES = REPO / "tests" / "cases" / "names"

_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


@dataclass(frozen=True)
class Hit:
    path: str
    line: int
    literal: str
    names: tuple[str, ...]
    why: str  # cell | pin

    def __str__(self) -> str:
        return f"{self.path}:{self.line}: {self.why} {', '.join(self.names)} in {self.literal!r}"


def forbidden_names(repo: Path = REPO) -> tuple[set[str], set[str]]:
    """(cell names, pin and storage-node names) of every cell data file."""
    cells = {p.parent.name for p in (repo / "cells").glob("*/cell.json")}
    cells |= {p.stem for p in (repo / "kitcells").glob("*.json")}
    names: set[str] = set()
    for f in sorted((repo / "cells").glob("*/cell.json")) + sorted((repo / "kitcells").glob("*.json")):
        d = json.loads(f.read_text())
        cells.add(d["name"])
        names |= {p["name"] for p in d["pins"]}
        for s in (d.get("storage") or {}).get("latches", []):
            names |= set(s["nodes"])
    return cells, names


def _docstring_ids(tree: ast.AST) -> set[int]:
    ids = set()
    for n in ast.walk(tree):
        if isinstance(n, (ast.Module, ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)):
            b = n.body
            if b and isinstance(b[0], ast.Expr) and isinstance(b[0].value, ast.Constant) \
                    and isinstance(b[0].value.value, str):
                ids.add(id(b[0].value))
    return ids


def scan_source(text: str, path: str, cells: set[str], names: set[str]) -> list[Hit]:
    """Hits of one Python source (see the module doc)."""
    tree = ast.parse(text, filename=path)
    docs = _docstring_ids(tree)
    cell_re = re.compile(r"(?<![A-Za-z0-9_])(" + "|".join(map(re.escape, sorted(cells))) + r")(?![A-Za-z0-9_])") \
        if cells else None
    hits: list[Hit] = []
    for n in ast.walk(tree):
        if not (isinstance(n, ast.Constant) and isinstance(n.value, str)) or id(n) in docs:
            continue
        s = n.value
        found = sorted(set(cell_re.findall(s))) if cell_re else []
        if found:
            hits.append(Hit(path, n.lineno, s, tuple(found), "cell"))
            continue
        toks = _IDENT.findall(s)
        if toks and all(t in names for t in toks):
            hits.append(Hit(path, n.lineno, s, tuple(sorted(set(toks))), "pin"))
    return hits


def scan_file(path: Path, cells: set[str], names: set[str], root: Path = REPO) -> list[Hit]:
    rel = str(path.relative_to(root)) if path.is_relative_to(root) else str(path)
    return scan_source(path.read_text(), rel, cells, names)


def scan_tree(root: Path = SRC) -> list[Hit]:
    cells, names = forbidden_names()
    hits = [h for p in sorted(Path(root).rglob("*.py")) for h in scan_file(p, cells, names)]
    return sorted(hits, key=lambda h: (h.path, h.line, h.literal))


# ---------------------------------------------------------------------------
def test_data_files_give_the_names():
    cells, names = forbidden_names()
    assert {"dice_lat_x1", "tapcap_x1", "sg13g2_dlhq_1", "sg13g2_dfrbp_1"} <= cells
    assert {"D", "G", "Q", "Q_N", "CLK", "RESET_B", "GATE", "X0", "X3", "qint", "net4"} <= names


def test_src_has_no_cell_or_pin_literal():
    hits = scan_tree()
    assert not hits, f"{len(hits)} cell/pin name literal(s) under src/itsel:\n" + "\n".join(map(str, hits))


def test_planted_pin_literal_is_found():
    cells, names = forbidden_names()
    hits = scan_file(CASES / "planted_pin.py", cells, names)
    assert [(h.line, h.literal, h.why) for h in hits] == [(7, "D", "pin")]


def test_planted_fragments_and_cell_names_are_found():
    cells, names = forbidden_names()
    hits = scan_file(CASES / "planted_more.py", cells, names)
    assert {(h.literal, h.why) for h in hits} == {
        ("X0", "pin"), ("!D&G&!Q", "pin"), (" G ", "pin"), ("build/dice_lat_x1/pex", "cell"),
        ("sg13g2_dfrbp_1", "cell"), ("RESET_B", "pin")}


def test_docstring_and_comment_mentions_pass():
    cells, names = forbidden_names()
    assert scan_file(CASES / "docstring_only.py", cells, names) == []
