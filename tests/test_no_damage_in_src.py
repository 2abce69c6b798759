"""Planted faults live in tests/cases/faults/, never in the product.

src/itsel defines none of the fault functions the tests use, and says neither
"damage" nor "deliberate test bug"; no cell's layout plan passes an
``interlocks`` argument and CellPlan has no such field.  A plain text and
syntax scan: it finds these names, not every other way a fault could be
carried.
"""
from __future__ import annotations

import ast
import dataclasses
import re
from pathlib import Path

from conftest import REPO

FAULTS = ("ring_gap", "spacing_cut", "remove_node_contact", "cut_interlock", "swap_labels",
          "clock_pin_end", "swap_nets", "open_gate", "double_coupling", "run_lclayout_with")
WORDS = re.compile(r"damage|deliberate test bug", re.I)
SRC = REPO / "src" / "itsel"


def _py(root: Path) -> list[Path]:
    return sorted(root.rglob("*.py"))


def test_the_fault_files_exist_in_tests():
    for name in ("layout", "netlist", "pex", "lclayout"):
        text = (REPO / "tests" / "cases" / "faults" / f"{name}.py").read_text()
        assert text.startswith('"""Deliberate test bug'), name


def test_src_defines_no_fault_function():
    found = []
    for p in _py(SRC):
        for node in ast.walk(ast.parse(p.read_text(), str(p))):
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)) and node.name in FAULTS:
                found.append(f"{p.relative_to(REPO)}:{node.lineno} {node.name}")
    assert not found, found


def test_src_does_not_speak_of_damage():
    files = [p for p in sorted(SRC.rglob("*")) if p.is_file() and "__pycache__" not in p.parts]
    found = []
    for p in files:
        for i, line in enumerate(p.read_text(errors="replace").splitlines(), 1):
            if WORDS.search(line):
                found.append(f"{p.relative_to(REPO)}:{i}: {line.strip()}")
    assert not found, found


def test_no_layout_plan_passes_interlocks():
    from itsel.layout.plan import CellPlan

    assert "interlocks" not in {f.name for f in dataclasses.fields(CellPlan)}
    scripts = sorted(REPO.glob("cells/*/layout.py")) + sorted(REPO.glob("wip/*/layout.py"))
    assert scripts
    found = []
    for p in scripts:
        for node in ast.walk(ast.parse(p.read_text(), str(p))):
            if isinstance(node, ast.Call) and any(k.arg == "interlocks" for k in node.keywords):
                found.append(f"{p.relative_to(REPO)}:{node.lineno}")
    assert not found, found
