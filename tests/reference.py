"""References computed once and committed: tests/cases/refs/NAME.json.

A test that compares with an expensive reference (the characterizer's dense
method, a bench run on a kit cell) reads it from a small committed file bound
by a hash of everything it was made from: the netlist, the kit's models of
the corner, the plan, the code of the method (each an entry of ``inputs``).
The file also holds the hash of its own data.  A missing file, one whose
inputs changed (stale) or whose data no longer match their hash (edited)
fails the test, naming the inputs that changed and the command that remakes
it: the test run with ``--remake-refs NAME`` (tests/conftest.py), which runs
the reference's maker and writes the file instead of reading it.
"""
from __future__ import annotations

import hashlib
import json
import tempfile
from pathlib import Path
from typing import Callable

import pytest

REPO = Path(__file__).resolve().parents[1]
REFS = REPO / "tests" / "cases" / "refs"
SRC = REPO / "src" / "itsel"


def _bytes(v) -> bytes:
    if isinstance(v, Path):
        if not v.is_file():
            raise FileNotFoundError(f"reference input {v} is not a file")
        return v.read_bytes()
    if isinstance(v, bytes):
        return v
    if isinstance(v, str):
        return v.encode()
    return json.dumps(v, sort_keys=True, default=str).encode()


def input_hashes(inputs: dict) -> dict[str, str]:
    """Per input: the sha256 of its bytes (a Path: the file's; a list of
    Paths: each file's name relative to the repository and bytes, in order)."""
    out = {}
    for k in sorted(inputs):
        v = inputs[k]
        h = hashlib.sha256()
        if isinstance(v, (list, tuple)) and v and all(isinstance(x, Path) for x in v):
            for p in v:
                h.update(str(p.relative_to(REPO) if p.is_relative_to(REPO) else p.name).encode() + b"\0")
                h.update(_bytes(p) + b"\0")
        else:
            h.update(_bytes(v))
        out[k] = h.hexdigest()
    return out


def data_hash(data) -> str:
    return hashlib.sha256(json.dumps(data, sort_keys=True).encode()).hexdigest()


def code(*patterns: str) -> dict[str, str]:
    """The source files of a method: globs under src/itsel (e.g. 'char/*.py'),
    each by its path relative to the repository and the sha256 of its syntax
    tree without docstrings (:func:`code_digest`): a change of comment or
    docstring leaves a reference as it is, a change of code makes it stale."""
    files = sorted({p for pat in patterns for p in SRC.glob(pat)})
    if not files:
        raise FileNotFoundError(f"no source file matches {patterns}")
    return {str(p.relative_to(REPO)): code_digest(p.read_text()) for p in files}


def code_digest(source: str) -> str:
    """sha256 of a Python module's syntax tree with every docstring taken out
    (comments are not in the tree)."""
    import ast

    tree = ast.parse(source)
    for node in ast.walk(tree):
        body = getattr(node, "body", None)
        if (isinstance(node, (ast.Module, ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)) and body
                and isinstance(body[0], ast.Expr) and isinstance(body[0].value, ast.Constant)
                and isinstance(body[0].value.value, str)):
            node.body = body[1:] or [ast.Pass()]
    return hashlib.sha256(ast.dump(tree).encode()).hexdigest()


def models(kit, corner: str) -> str:
    """What the kit's models of a corner are, as text: the corner's section of
    the MOS library (itsel.sim.ngspice.section_text, paths dropped) and the
    bytes of every file it includes, by name."""
    import re

    from itsel.sim.ngspice import corner as corner_of, section_text

    section, vdd, temp = corner_of(corner)
    text = section_text(kit.mos_lib, section)
    out = [f"{section} {vdd} {temp}"]
    for ln in text.splitlines()[1:]:
        m = re.match(r"\s*\.(?:include|inc|lib)\s+['\"]?([^\s'\"]+)", ln, re.I)
        if m:
            f = Path(m.group(1))
            out.append(f"{f.name}:{hashlib.sha256(f.read_bytes()).hexdigest()}")
        else:
            out.append(ln)
    return "\n".join(out)


def netlist(path: Path) -> str:
    """A SPICE netlist's text as a circuit: without its comment lines (a header
    may name the machine's paths), and with its capacitors as a sorted list of
    (sorted node pair, value) without their names.  Magic writes the same
    extraction's capacitors in another order, under other numbers and with
    their two nodes swapped from one run to the next (the other lines stay
    the same); the circuit does not change with that."""
    lines, caps = [], []
    for ln in Path(path).read_text().splitlines():
        if ln.lstrip().startswith("*"):
            continue
        tok = ln.split()
        if len(tok) == 4 and tok[0][:1] in "Cc":
            a, b = sorted(tok[1:3])
            caps.append(f"C {a} {b} {tok[3]}")
        else:
            lines.append(ln)
    return "\n".join(lines + sorted(caps))


def cell_data(spec) -> Path:
    """The data file a cell's spec was read from: cells/<cell>/cell.json, or
    kitcells/<cell>.json for a kit cell."""
    for p in (Path(spec.data_file), REPO / "kitcells" / f"{spec.name}.json"):
        if p.is_file():
            return p
    raise FileNotFoundError(f"no data file of cell {spec.name}")


def remake_command(request, name: str) -> str:
    node = request.node.nodeid
    return f".venv/bin/pytest -p no:cacheprovider '{node}' --remake-refs {name}"


def reference(request, name: str, inputs: dict, make: Callable[[], object]):
    """The committed reference ``name`` made from ``inputs`` (see the module
    doc); with ``--remake-refs`` naming it (or 'all'), ``make()`` runs and its
    result is written and returned."""
    path = REFS / f"{name}.json"
    hashes = input_hashes(inputs)
    cmd = remake_command(request, name)
    wanted = (request.config.getoption("--remake-refs") or "").split(",")
    if name in wanted or "all" in wanted:
        data = make()
        text = json.dumps(data, sort_keys=True)
        for root in {str(REPO), str(Path(tempfile.gettempdir()))}:
            if root in text:
                raise ValueError(f"reference {name}: its data name a path of this machine ({root}...): "
                                 f"a committed file names none (the maker must leave paths out)")
        rec = {"_doc": f"a reference computed once and committed (tests/reference.py); remade by: {cmd}",
               "name": name, "inputs": hashes, "data_sha256": data_hash(data), "data": data}
        REFS.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(".part")
        tmp.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
        tmp.replace(path)
        return json.loads(path.read_text())["data"]
    return check(path, hashes, cmd)


def _shown(path: Path) -> str:
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else path.name


def check(path: Path, hashes: dict[str, str], cmd: str):
    """The data of a committed reference whose input hashes are ``hashes``;
    pytest.fail (never a skip) when it is missing, stale or edited."""
    if not path.is_file():
        pytest.fail(f"reference {_shown(path)} is missing: remake it with {cmd}", pytrace=False)
    try:
        rec = json.loads(path.read_text())
        data, have, dsum = rec["data"], rec["inputs"], rec["data_sha256"]
    except (ValueError, KeyError, TypeError) as e:
        pytest.fail(f"reference {_shown(path)} does not read ({e!r}): remake it with {cmd}",
                    pytrace=False)
    if data_hash(data) != dsum:
        pytest.fail(f"reference {_shown(path)} was edited: its data do not match their hash; "
                    f"remake it with {cmd}", pytrace=False)
    changed = sorted(k for k in set(have) | set(hashes) if have.get(k) != hashes.get(k))
    if changed:
        pytest.fail(f"reference {_shown(path)} is stale: changed since it was made: "
                    f"{', '.join(changed)}; remake it with {cmd}", pytrace=False)
    return data
