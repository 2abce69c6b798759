"""Cells as data.

Each ITSEL cell is a folder ``cells/<name>/`` holding its sources (schematic CDL,
Verilog model, layout plan) and ONE data file, ``cell.json``: the pins with
their direction, use and role, the cell's kind and function, its storage
nodes (per latch: polarity and the DICE's sensitive pairs) and its device
groups (CDL instance names; widths are always read from the CDL), and, where
they are not the kit's own, the indices of its Liberty tables
(``characterization``: slews, loads, constraint_slews, each a part of the
kit's index that keeps both of its ends).  A cell
ITSEL draws also states ``nmos_islands``: how many NMOS islands (merged n+
Activ, each in its own ptap ring) its layout has; the ring-closure gate
compares the count it finds in every context with it.  A cell with NMOS
islands also states ``rings_close_alone``: whether each of its ptap rings is
closed by the cell's own shapes (then the gate judges the cell alone as well
as in its contexts) or only once a neighbour or end-cap draws its missing
segment (in context only).  A storage cell states ``hardened``: false for
an unhardened reference (its upset gate checks that the bench flips every
storage node below the top charge instead of that 50 fC flips none);
omitted, the cell is hardened.

The kit's cells that ITSEL compares itself with are described the same way in
``kitcells/<name>.json`` (pins and roles, storage nodes by the kit schematic's
net names); their netlists and layouts are the kit's own.

Stages read kinds and roles (``cell.pin_by_role("enable")``), never a cell
or pin name.

Roles of pins:
  data     D input of a latch or flip-flop
  enable   level-sensitive gate of a latch (transparent while high)
  clock    edge-sensitive clock of a flip-flop (captures on the rising edge)
  clear    asynchronous clear, active low
  q        true output;  qn  inverted output
  in, out  input and output of a combinational cell
  power, ground
"""
from __future__ import annotations

import json
from dataclasses import dataclass, replace
from pathlib import Path

from .errors import ItselError

REPO = Path(__file__).resolve().parents[2]
CELLS_DIR = REPO / "cells"
KITCELLS_DIR = REPO / "kitcells"

KINDS = ("latch", "flop", "comb", "tapcap")
STORAGE_KINDS = ("latch", "flop")
ROLES = ("data", "enable", "clock", "clear", "q", "qn", "in", "out", "power", "ground")
DIRECTIONS = ("input", "output", "inout")
CHAR_KEYS = ("slews", "loads", "constraint_slews")  # cell.json "characterization": its table indices
USES = ("signal", "clock", "power", "ground")


@dataclass(frozen=True)
class PinSpec:
    name: str
    direction: str  # input | output | inout
    use: str  # signal | clock | power | ground
    role: str = ""  # see the module doc


@dataclass(frozen=True)
class StorageLatch:
    """One storage element of a cell (a DICE has four nodes, a plain latch two)."""
    name: str
    nodes: tuple[tuple[str, int], ...]  # (net, polarity): 1 holds the stored value, 0 its complement
    pairs: tuple[tuple[str, str], ...] = ()  # sensitive pairs (DICE: same-value nodes)
    holds_when: tuple[tuple[str, int], ...] = ()  # (role, value) at which this latch holds
    write_nets: tuple[tuple[str, int], ...] = ()  # (net, polarity) of the nets that write its nodes
    pair_qcrit_fc: tuple[tuple[str, tuple[tuple[str, float], ...]], ...] = ()  # "A+B" -> ((corner, fC), ...)

    @property
    def node_names(self) -> list[str]:
        return [n for n, _ in self.nodes]

    @property
    def write_net_names(self) -> list[str]:
        return [n for n, _ in self.write_nets]

    def polarity(self, node: str) -> int:
        return dict(self.nodes)[node]


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str  # latch | flop | comb | tapcap
    pins: tuple[PinSpec, ...]
    base: Path = CELLS_DIR  # folder holding <name>/ (tests point it elsewhere)
    function: str = ""
    storage: tuple[StorageLatch, ...] = ()
    device_groups: tuple[tuple[str, tuple[str, ...]], ...] = ()
    internal_nets: tuple[str, ...] = ()
    liberty: tuple[tuple[str, object], ...] = ()  # Liberty facts (state variables, footprint)
    source: str = "itsel"  # itsel | kit
    nmos_islands: int | None = None  # NMOS islands its layout draws (None: not stated)
    rings_close_alone: bool | None = None  # its ptap rings closed by its own shapes (None: not stated)
    hardened: bool = True  # False: an unhardened reference (the upset gate: itsel.build)
    characterization: tuple[tuple[str, tuple[float, ...]], ...] = ()  # the cell's table indices
    #   (slews, loads, constraint_slews), each a part of the kit's (itsel.char.plan.CharPlan.for_cell);
    #   () = the kit's own indices

    # ---- files -----------------------------------------------------------
    @property
    def dir(self) -> Path:
        return Path(self.base) / self.name

    @property
    def cdl(self) -> Path:
        return self.dir / f"{self.name}.cdl"

    @property
    def verilog(self) -> Path:
        return self.dir / f"{self.name}.v"

    @property
    def layout_script(self) -> Path:
        return self.dir / "layout.py"

    @property
    def data_file(self) -> Path:
        return self.dir / "cell.json"

    # ---- pins and roles ------------------------------------------------------
    @property
    def pin_names(self) -> list[str]:
        return [p.name for p in self.pins]

    @property
    def signal_pins(self) -> list[PinSpec]:
        return [p for p in self.pins if p.use in ("signal", "clock")]

    @property
    def inputs(self) -> list[PinSpec]:
        return [p for p in self.pins if p.direction == "input"]

    @property
    def outputs(self) -> list[PinSpec]:
        return [p for p in self.pins if p.direction == "output"]

    def has_role(self, role: str) -> bool:
        return any(p.role == role for p in self.pins)

    def pin_by_role(self, role: str) -> str:
        """The one pin with ``role`` (its name); an error if none or several."""
        hits = [p.name for p in self.pins if p.role == role]
        if len(hits) != 1:
            raise ItselError(f"cell {self.name}: {len(hits)} pins with role {role!r} (need one)")
        return hits[0]

    def role_of(self, pin: str) -> str:
        for p in self.pins:
            if p.name == pin:
                return p.role
        raise ItselError(f"cell {self.name} has no pin {pin}")

    def pin(self, name: str) -> PinSpec:
        for p in self.pins:
            if p.name == name:
                return p
        raise ItselError(f"cell {self.name} has no pin {name}")

    @property
    def roles(self) -> dict[str, str]:
        """role -> pin name (roles held by one pin only)."""
        out: dict[str, str] = {}
        for p in self.pins:
            if p.role and sum(1 for q in self.pins if q.role == p.role) == 1:
                out[p.role] = p.name
        return out

    @property
    def is_storage(self) -> bool:
        return self.kind in STORAGE_KINDS

    # ---- storage ---------------------------------------------------------------
    @property
    def storage_nodes(self) -> list[str]:
        return [n for s in self.storage for n in s.node_names]

    def storage_polarity(self) -> dict[str, int]:
        return {n: v for s in self.storage for n, v in s.nodes}

    def device_group(self, name: str) -> tuple[str, ...]:
        d = dict(self.device_groups)
        if name not in d:
            raise ItselError(f"cell {self.name}: no device group {name!r} (has {', '.join(d) or 'none'})")
        return d[name]

    def liberty_fact(self, key: str, default=None):
        return dict(self.liberty).get(key, default)


# ---------------------------------------------------------------------------
# loading
# ---------------------------------------------------------------------------
def _err(path: Path, msg: str) -> ItselError:
    return ItselError(f"{path}: {msg}")


def load_spec(path: Path, base: Path | None = None, source: str = "itsel") -> CellSpec:
    """A cell's data file (cell.json or kitcells/<name>.json) as a CellSpec."""
    path = Path(path)
    try:
        d = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise _err(path, f"unreadable cell data: {e}") from e
    for key in ("name", "kind", "pins"):
        if key not in d:
            raise _err(path, f"no {key!r}")
    if d["kind"] not in KINDS:
        raise _err(path, f"kind {d['kind']!r} is not one of {', '.join(KINDS)}")
    pins = []
    for p in d["pins"]:
        for key in ("name", "direction", "use", "role"):
            if key not in p:
                raise _err(path, f"pin {p.get('name', '?')} has no {key!r}")
        if p["direction"] not in DIRECTIONS or p["use"] not in USES or p["role"] not in ROLES:
            raise _err(path, f"pin {p['name']}: direction/use/role {p['direction']}/{p['use']}/{p['role']} "
                             f"not among {DIRECTIONS} / {USES} / {ROLES}")
        pins.append(PinSpec(p["name"], p["direction"], p["use"], p["role"]))
    names = [p.name for p in pins]
    if len(set(names)) != len(names):
        raise _err(path, "a pin is listed twice")
    storage = []
    for s in (d.get("storage") or {}).get("latches", []):
        nodes = tuple((str(n), int(v)) for n, v in s["nodes"].items())
        pairs = tuple((str(a), str(b)) for a, b in s.get("pairs", []))
        for a, b in pairs:
            if a not in dict(nodes) or b not in dict(nodes):
                raise _err(path, f"pair ({a}, {b}) names a node that is not a storage node")
        holds = tuple((str(k), int(v)) for k, v in (s.get("holds_when") or {}).items())
        for role, _ in holds:
            if role not in [p.role for p in pins]:
                raise _err(path, f"storage {s.get('name')}: holds_when names role {role!r} that no pin has")
        writes = tuple((str(n), v) for n, v in (s.get("write_nets") or {}).items() if not str(n).startswith("_"))
        for n, v in writes:
            if n in dict(nodes) or isinstance(v, bool) or v not in (0, 1):
                raise _err(path, f"storage {s.get('name')}: write net {n}: a net that is not a storage node, "
                                 f"with polarity 0 or 1 (got {v!r})")
        pq = []
        for key, per in (s.get("pair_qcrit_fc") or {}).items():
            if key.startswith("_"):
                continue
            ab = key.split("+")
            if len(ab) != 2 or (tuple(ab) not in pairs and tuple(ab[::-1]) not in pairs):
                raise _err(path, f"pair_qcrit_fc: {key!r} is not a listed pair (A+B)")
            if not isinstance(per, dict) or not per or any(
                    isinstance(x, bool) or not isinstance(x, (int, float)) or x <= 0 for x in per.values()):
                raise _err(path, f"pair_qcrit_fc.{key} must map corners to charges in fC, not {per!r}")
            pq.append((key, tuple((str(c), float(x)) for c, x in per.items())))
        storage.append(StorageLatch(str(s.get("name", f"s{len(storage)}")), nodes, pairs, holds,
                                    tuple((n, int(v)) for n, v in writes), tuple(pq)))
    if d["kind"] in STORAGE_KINDS and not storage:
        raise _err(path, f"a {d['kind']} needs storage nodes")
    groups = tuple((k, tuple(v)) for k, v in (d.get("device_groups") or {}).items() if not k.startswith("_"))
    lib = tuple((k, tuple(v) if isinstance(v, list) else v) for k, v in (d.get("liberty") or {}).items())
    islands = d.get("nmos_islands")
    if islands is not None and (isinstance(islands, bool) or not isinstance(islands, int) or islands < 0):
        raise _err(path, f"nmos_islands must be a count (0 or more), not {islands!r}")
    alone = d.get("rings_close_alone")
    if alone is not None and not isinstance(alone, bool):
        raise _err(path, f"rings_close_alone must be true or false, not {alone!r}")
    if islands and alone is None:
        raise _err(path, f"a cell with {islands} NMOS island(s) states rings_close_alone (true or false)")
    hardened = d.get("hardened", True)
    if not isinstance(hardened, bool):
        raise _err(path, f"hardened must be true or false, not {hardened!r}")
    char = []
    for k, v in (d.get("characterization") or {}).items():
        if k.startswith("_"):
            continue
        if k not in CHAR_KEYS:
            raise _err(path, f"characterization: unknown key {k!r} (known: {', '.join(CHAR_KEYS)})")
        if not isinstance(v, list) or not v or any(isinstance(x, bool) or not isinstance(x, (int, float))
                                                    for x in v):
            raise _err(path, f"characterization.{k} must be a list of numbers, not {v!r}")
        char.append((k, tuple(float(x) for x in v)))
    return CellSpec(name=d["name"], kind=d["kind"], pins=tuple(pins),
                    base=Path(base) if base is not None else path.parent.parent,
                    function=d.get("function", ""), storage=tuple(storage), device_groups=groups,
                    internal_nets=tuple(d.get("internal_nets", ())), liberty=lib, source=source,
                    nmos_islands=islands, rings_close_alone=alone, hardened=hardened,
                    characterization=tuple(char))


def cell_names(cells_dir: Path | None = None) -> list[str]:
    base = Path(cells_dir) if cells_dir is not None else CELLS_DIR
    return sorted(p.parent.name for p in base.glob("*/cell.json"))


def get_cell(name: str, cells_dir: Path | None = None) -> CellSpec:
    """An ITSEL cell from cells/<name>/cell.json (or ``cells_dir``/<name>/)."""
    base = Path(cells_dir) if cells_dir is not None else CELLS_DIR
    data = base / name / "cell.json"
    if not data.is_file():
        known = cell_names(base)
        raise ItselError(f"unknown cell {name!r}; known cells: {', '.join(known) or 'none'}")
    cell = load_spec(data, base=base)
    if cell.name != name:
        raise ItselError(f"{data}: names cell {cell.name!r}, not {name!r}")
    if cells_dir is not None and not cell.cdl.is_file():
        raise ItselError(f"cell {name}: no schematic {cell.cdl}")
    return cell


def cells_of_kind(kind: str, cells_dir: Path | None = None) -> list[CellSpec]:
    return [c for c in (get_cell(n, cells_dir) for n in cell_names(cells_dir)) if c.kind == kind]


def kit_cell_names() -> list[str]:
    return sorted(p.stem for p in KITCELLS_DIR.glob("*.json"))


def get_kit_cell(name: str, kit=None) -> CellSpec:
    """A kit cell ITSEL compares itself with (kitcells/<name>.json).  With a
    ``kit``, a name the kit's Liberty lacks is an error before the data file
    is looked at."""
    if kit is not None:
        from .corners import TYP

        lib = kit.stdcell_lib(TYP)
        if lib.is_file() and f"cell (\"{name}\")" not in lib.read_text() and f"cell ({name})" not in lib.read_text():
            raise ItselError(f"the kit has no cell {name!r} (not in {lib.name})")
    data = KITCELLS_DIR / f"{name}.json"
    if not data.is_file():
        raise ItselError(f"no role data for kit cell {name!r} (kitcells/{name}.json); "
                         f"described kit cells: {', '.join(kit_cell_names()) or 'none'}")
    spec = load_spec(data, base=KITCELLS_DIR, source="kit")
    return replace(spec, base=KITCELLS_DIR)
