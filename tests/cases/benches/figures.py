"""Figures of the separate benches (benches/, itsel.libcheck.bench_measure)
read from a committed reference (tests/reference.py) instead of simulated on
every test run.

``figures(request, kit, netlist, cell, corner, run_dir, jobs, tag)`` returns
the BenchFigures of the benches on ``netlist`` for ``cell`` at ``corner``, read
from tests/cases/refs/bench_<cell>-<corner>[-<tag>].json (``tag`` tells apart
two netlists of one cell: the build's extraction has none).  The reference is bound to
(``inputs``): the netlist as a circuit (reference.netlist), the cell's data
file (reference.cell_data), the corner's models (reference.models), the
corner's name, the bench code (benches/*.py and benches/*.sp) and the product
code the benches run on (CODE).  With ``--remake-refs bench_<cell>-<corner>``
the benches run (bench_measure over ``jobs`` ngspice runs at once, in the
folder ``run_dir()`` gives) and their figures are written; before they are,
the figures read back from their JSON text must equal the live ones field by
field (:func:`differences`) and name no path of the run.  Within one test
process each reference is read once.
"""
from __future__ import annotations

import json
import math
from dataclasses import fields, is_dataclass
from pathlib import Path

import reference

REPO = Path(__file__).resolve().parents[3]
BENCHES = REPO / "benches"
# the product code the benches import (bench_common.Ctx, bench.upset_bench, bench_timing): the ngspice
# runner and the corner table, the by-name wrapper of the netlist and the CDL reader it uses, the cell
# data, the kit's paths, the errors
CODE = ("sim/netlist.py", "sim/ngspice.py", "corners.py", "cells.py", "cdl.py", "kit.py", "errors.py")

JOBS = 4  # ngspice runs at once of a bench while its reference is remade
_READ: dict[str, object] = {}


def bench_code() -> list[Path]:
    """The benches' own code: every .py and .sp file of benches/, sorted."""
    return sorted(p for p in BENCHES.iterdir() if p.suffix in (".py", ".sp"))


def name_of(cell, corner: str, tag: str = "") -> str:
    return f"bench_{cell.name}-{corner}" + (f"-{tag}" if tag else "")


def inputs(kit, netlist: Path, cell, corner: str) -> dict:
    """What a bench reference is made from (tests/reference.py hashes each)."""
    return {"netlist": reference.netlist(netlist), "cell": reference.cell_data(cell),
            "models": reference.models(kit, corner), "corner": corner, "benches": bench_code(),
            "code": reference.code(*CODE)}


def _figures_class():
    from itsel.libcheck import _load_bench_module

    return _load_bench_module().BenchFigures


def differences(a, b, at: str = "figures") -> list[str]:
    """Where ``a`` and ``b`` differ: type, value (a float by its repr: NaN
    equals NaN, -0.0 differs from 0.0), a dict's keys and their order, a
    sequence's length; a dataclass field by field."""
    if type(a) is not type(b):
        return [f"{at}: {type(a).__name__} {a!r} vs {type(b).__name__} {b!r}"]
    if is_dataclass(a):
        return [x for f in fields(a) for x in differences(getattr(a, f.name), getattr(b, f.name), f"{at}.{f.name}")]
    if isinstance(a, float):
        return [] if repr(a) == repr(b) else [f"{at}: {a!r} vs {b!r}"]
    if isinstance(a, dict):
        if list(a) != list(b):
            return [f"{at}: keys {list(a)} vs {list(b)}"]
        return [x for k in a for x in differences(a[k], b[k], f"{at}[{k!r}]")]
    if isinstance(a, (list, tuple)):
        if len(a) != len(b):
            return [f"{at}: {len(a)} vs {len(b)} items"]
        return [x for i, (p, q) in enumerate(zip(a, b)) for x in differences(p, q, f"{at}[{i}]")]
    return [] if a == b else [f"{at}: {a!r} vs {b!r}"]


def read_back(data: dict):
    """The BenchFigures of ``data`` (BenchFigures.to_dict) after a round trip
    through JSON text written as tests/reference.py writes it (sorted keys)."""
    return _figures_class().from_dict(json.loads(json.dumps(data, indent=1, sort_keys=True)))


def figures(request, kit, netlist: Path, cell, corner: str, run_dir, jobs: int, tag: str = ""):
    """The bench figures of ``cell`` on ``netlist`` at ``corner`` from their
    committed reference (see the module doc); ``run_dir``: a callable giving
    the run folder, called only when the reference is remade."""
    name = name_of(cell, corner, tag)
    if name not in _READ:
        def make():
            from itsel.libcheck import bench_measure

            folder = Path(run_dir())
            bf = bench_measure(kit, netlist, cell, corner, folder, jobs=jobs)
            data = bf.to_dict()
            diff = differences(bf, read_back(data))
            assert not diff, f"{name}: the figures do not read back from JSON:\n" + "\n".join(diff[:20])
            text = json.dumps(data)
            for path in {str(REPO), str(folder.resolve()), str(Path(netlist).resolve().parent)}:
                assert path not in text, f"{name}: the figures name the path {path}"
            return data

        _READ[name] = _figures_class().from_dict(reference.reference(request, name, inputs(kit, netlist, cell, corner),
                                                                     make))
    return _READ[name]
