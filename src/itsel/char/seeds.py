"""Seeds: where a characterization's searches start, from an earlier run of
the same cell at the same corner.

A seed is a start, never a result.  Every figure is still searched with the
same trials, criteria and resolution as without one:

  * a driver calibration starts its Newton steps at the seed's widths (and
    with its gate fingers and pre-stage) instead of a sweep of three sizes;
    when that does not land within the tolerance in CAL_ROUNDS steps, the
    calibration starts again without the seed;
  * an arc bench point starts at the window an earlier run settled at
    (:func:`itsel.char.arcs.run_arc_point`; the longer windows after it as
    without a seed, the longest the same), skipping the runs whose windows
    were too short;
  * a constraint or pulse-width root search tries the seed's offset (flat
    top) first, then a bracket around it, SEED_H x the resolution either side, that
    doubles WIDEN times (:func:`itsel.char.constraints.find_boundary`); a seed that is off only
    costs those trials before the search falls back to its window.

Seeds come from a run's char_log.json (:func:`from_log`) and are committed per
cell in ``cells/<cell>/char_seeds.json`` (``itsel seeds CELL`` writes it from
the build), so that a clean build does not search from nothing what the last
build found.  A netlist that changed since leaves the seeds a little off:
the searches widen from them.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import ItselError
from .arcs import SETTLE_RERUNS

SEED_FILE = "char_seeds.json"
SEED_H = 0.6   # x the search's resolution: the first half-bracket around a seeded offset


def _slew(x) -> float:
    return round(float(x), 6)


@dataclass
class Seeds:
    """Starts of one cell at one corner.  Keys: drivers (role, slew) and
    gate_drivers (role, slew) -> {wp, wn, ng, pre_fo}; constraints (type,
    table, pin slew, related slew) -> offset ns; mpw (pin role, table, slew)
    -> flat top ns; arcs (slew, load) -> the arc bench's window (reruns)."""
    drivers: dict = field(default_factory=dict)
    gate_drivers: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)
    mpw: dict = field(default_factory=dict)
    arcs: dict = field(default_factory=dict)
    source: str = ""

    def driver(self, role: str, slew: float, gate_driven: bool = False) -> dict | None:
        return (self.gate_drivers if gate_driven else self.drivers).get((role, _slew(slew)))

    def constraint(self, timing_type: str, table: str, pin_slew: float, rel_slew: float) -> float | None:
        return self.constraints.get((timing_type, table, _slew(pin_slew), _slew(rel_slew)))

    def pulse(self, pin: str, table: str, slew: float) -> float | None:
        return self.mpw.get((pin, table, _slew(slew)))

    def arc(self, slew: float, load: float) -> int:
        return self.arcs.get((_slew(slew), _slew(load)), 0)

    def __len__(self) -> int:
        return len(self.drivers) + len(self.gate_drivers) + len(self.constraints) + len(self.mpw) + len(self.arcs)

    def as_dict(self) -> dict:
        return {"drivers": [{"pin": r, "slew": s, **v} for (r, s), v in sorted(self.drivers.items())],
                "gate_drivers": [{"pin": r, "slew": s, **v} for (r, s), v in sorted(self.gate_drivers.items())],
                "constraints": [{"type": t, "table": tb, "pin_slew": p, "rel_slew": r, "value_ns": v}
                                for (t, tb, p, r), v in sorted(self.constraints.items())],
                "min_pulse_width": [{"pin": p, "table": tb, "slew": s, "top_ns": v}
                                    for (p, tb, s), v in sorted(self.mpw.items())],
                "arc_windows": [{"slew": s, "load": ld, "reruns": v} for (s, ld), v in sorted(self.arcs.items())]}


def _num(d: dict, key: str, where: str) -> float:
    v = d.get(key)
    if not isinstance(v, (int, float)) or isinstance(v, bool) or v != v:
        raise ItselError(f"{where}: {key} is {v!r}, not a number")
    return float(v)


def from_dict(data: dict, source: str = "") -> Seeds:
    """Seeds from :meth:`Seeds.as_dict` or a char_log.json (its drivers list
    holds both kinds: a pre-stage marks a gate-driven one; its pulse widths
    need ``top_ns``).  Anything that does not parse raises ItselError."""
    s = Seeds(source=source)
    where = source or "seeds"
    if not isinstance(data, dict):
        raise ItselError(f"{where}: not a JSON object")
    for d in list(data.get("drivers") or []) + list(data.get("gate_drivers") or []):
        w = {"wp": _num(d, "wp", where), "wn": _num(d, "wn", where), "ng": int(_num(d, "ng", where)),
             "pre_fo": _num(d, "pre_fo", where)}
        key = (str(d.get("pin")), _slew(_num(d, "slew", where)))
        (s.gate_drivers if w["pre_fo"] > 0 else s.drivers)[key] = w
    for c in data.get("constraints") or []:
        s.constraints[(str(c.get("type")), str(c.get("table")), _slew(_num(c, "pin_slew", where)),
                       _slew(_num(c, "rel_slew", where)))] = _num(c, "value_ns", where)
    for m in data.get("min_pulse_width") or []:
        if "top_ns" not in m:
            raise ItselError(f"{where}: a pulse width without its flat top (top_ns)")
        s.mpw[(str(m.get("pin")), str(m.get("table")), _slew(_num(m, "slew", where)))] = _num(m, "top_ns", where)
    for a in data.get("arc_windows") or []:
        n = a.get("reruns")
        if not isinstance(n, int) or isinstance(n, bool) or not 0 <= n <= SETTLE_RERUNS:
            raise ItselError(f"{where}: an arc window's reruns is {n!r}")
        s.arcs[(_slew(_num(a, "slew", where)), _slew(_num(a, "load", where)))] = n
    return s


def from_log(path: Path) -> Seeds:
    """The seeds of one run: its char_log.json."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise ItselError(f"seeds: {path} does not read: {e}") from e
    return from_dict(data, path.name)


def record_path(cell_dir: Path) -> Path:
    return Path(cell_dir) / SEED_FILE


def load(cell_dir: Path | None, corner: str) -> Seeds | None:
    """The committed seeds of a cell at a corner (None: the cell has no seed
    file, or none for that corner).  A file that does not parse raises."""
    if cell_dir is None:
        return None
    path = record_path(cell_dir)
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
    except ValueError as e:
        raise ItselError(f"seeds: {path} does not read: {e}") from e
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict):
        raise ItselError(f"seeds: {path} has no 'corners' object")
    if corner not in corners:
        return None
    return from_dict(corners[corner], f"cells/{Path(cell_dir).name}/{SEED_FILE} ({corner})")


def write(cell_dir: Path, logs: dict[str, Path], note: str) -> Path:
    """cells/<cell>/char_seeds.json from the char_log.json of each corner."""
    data = {"_doc": "where the characterization's searches start (src/itsel/char/seeds.py): a start, never "
                    "a result; every figure is searched again from it. " + note,
            "corners": {c: from_log(p).as_dict() for c, p in sorted(logs.items())}}
    path = record_path(cell_dir)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path
