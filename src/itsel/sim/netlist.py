"""Netlists for simulation: the extracted cell (or, for development only, the
schematic CDL) turned into ngspice text that benches connect BY NAME.

Port orders differ between Magic, the kit CDL and klayout-pex, so a bench never
instantiates the cell's own subcircuit.  :func:`prepare_netlist` renames the
cell's subcircuit to ``<cell>__core`` and adds a wrapper

    .subckt <cell>_itsel <cell pins in CellSpec order> [exposed internal nets]

that connects the core port by port, by name.  Internal nets (the DICE storage
nodes X0..X3, labelled on Metal1 text in the layout so that Magic keeps their
names) are exposed by adding them to the core's port list; a bench then
reaches them as extra wrapper ports (e.g. to inject an upset current).

:func:`require_parasitics` refuses a netlist without any C or R element: the
characterizer and the simulators must not sign off on a netlist that carries
no parasitics (a schematic, or an ``ext2spice lvs`` netlist).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from ..cdl import Subckt, logical_lines, parse_cdl
from ..cells import CellSpec
from ..errors import ItselError
from ..kit import Kit
from .ngspice import model_lines

# Subcircuit-defined models of the kit: instance lines start with X.
KIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass
class SpiceSubckt:
    """One subcircuit of a SPICE file as logical lines (continuations joined)."""
    name: str
    ports: list[str]
    body: list[str] = field(default_factory=list)

    def elements(self, letter: str) -> list[str]:
        return [ln for ln in self.body if ln[:1].upper() == letter.upper()]

    def nets(self) -> set[str]:
        out = set(self.ports)
        for ln in self.body:
            out |= set(element_nodes(ln))
        return out

    def text(self, name: str | None = None, ports: Sequence[str] | None = None) -> str:
        name = name or self.name
        ports = list(ports) if ports is not None else self.ports
        return "\n".join([f".subckt {name} {' '.join(ports)}", *self.body, f".ends {name}"]) + "\n"


def element_nodes(line: str) -> list[str]:
    """Node names of one element line (X, M, C, R, V, I); [] for others."""
    tok = line.split()
    if not tok or tok[0].startswith(("*", ".")):
        return []
    kind = tok[0][0].upper()
    pos = [t for t in tok[1:] if "=" not in t]
    if kind == "X":
        return pos[:-1]  # last positional token is the subcircuit (model) name
    if kind == "M":
        return pos[:4]
    if kind in "CRVIL":
        return pos[:2]
    return []


def read_subckts(text: str) -> dict[str, SpiceSubckt]:
    """Every .subckt of a SPICE text (case of names kept)."""
    subs: dict[str, SpiceSubckt] = {}
    cur: SpiceSubckt | None = None
    for line in logical_lines(text):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            tok = s.split()
            if len(tok) < 2:
                raise ItselError(f".subckt without a name: {s}")
            cur = SpiceSubckt(tok[1], [t for t in tok[2:] if "=" not in t])
            continue
        if low.startswith(".ends"):
            if cur is not None:
                subs[cur.name] = cur
            cur = None
            continue
        if cur is not None:
            cur.body.append(s)
    return subs


# ---------------------------------------------------------------------------
# parasitics
# ---------------------------------------------------------------------------
def count_parasitics(path: Path | str) -> tuple[int, int]:
    """(number of C elements, number of R elements) in all subcircuits of a file."""
    path = Path(path)
    if not path.is_file():
        raise ItselError(f"netlist not found: {path}")
    n_c = n_r = 0
    for sub in read_subckts(path.read_text()).values():
        n_c += len(sub.elements("C"))
        n_r += len(sub.elements("R"))
    return n_c, n_r


def require_parasitics(path: Path | str) -> tuple[int, int]:
    """Raise ItselError unless the netlist has at least one C or R element.
    Returns (n_caps, n_res)."""
    n_c, n_r = count_parasitics(path)
    if n_c + n_r == 0:
        raise ItselError(f"{path}: no parasitic element (no C or R line): refusing to "
                         f"characterize or simulate a netlist without parasitics "
                         f"(use the extracted build/<cell>/pex/<cell>.pex.spice)")
    return n_c, n_r


# ---------------------------------------------------------------------------
# schematic (CDL) or extracted netlist -> core subcircuit
# ---------------------------------------------------------------------------
def is_schematic(path: Path | str) -> bool:
    """A kit-style CDL (M device lines) rather than an extracted SPICE netlist."""
    path = Path(path)
    if path.suffix.lower() == ".cdl":
        return True
    for sub in read_subckts(path.read_text()).values():
        if sub.elements("M"):
            return True
    return False


def subckt_block(text: str, cell: str) -> str:
    """The lines of one subcircuit of a (possibly large, mixed) CDL or SPICE
    text (continuations joined)."""
    out: list[str] = []
    inside = False
    for line in logical_lines(text):
        tok = line.split()
        low = line.strip().lower()
        if low.startswith(".subckt") and len(tok) > 1 and tok[1] == cell:
            inside = True
        if inside:
            out.append(line)
            if low.startswith(".ends"):
                break
    if not out:
        raise ItselError(f"no subcircuit {cell} in the CDL")
    return "\n".join(out) + "\n"


def schematic_subckt(path: Path | str, cell: str) -> Subckt:
    """One subcircuit of a kit-style CDL (the file may hold many cells)."""
    path = Path(path)
    if not path.is_file():
        raise ItselError(f"CDL file not found: {path}")
    return parse_cdl(path, text=subckt_block(path.read_text(), cell))[cell]


def _from_cdl(sub: Subckt) -> SpiceSubckt:
    return read_subckts(sub.to_spice())[sub.name]


def load_core(source: Path | str | Subckt | SpiceSubckt, cell: str) -> SpiceSubckt:
    """The cell's subcircuit, with kit MOS as X instances, from a CDL file, an
    extracted SPICE file, or an already parsed subcircuit."""
    if isinstance(source, SpiceSubckt):
        return source
    if isinstance(source, Subckt):
        return _from_cdl(source)
    path = Path(source)
    if not path.is_file():
        raise ItselError(f"netlist not found: {path}")
    if is_schematic(path):
        return _from_cdl(schematic_subckt(path, cell))
    subs = read_subckts(path.read_text())
    if cell not in subs:
        raise ItselError(f"{path}: no subcircuit {cell} (found {', '.join(subs) or 'none'})")
    return subs[cell]


def _other_subckts(source, cell: str) -> str:
    """Child subcircuits of a hierarchical extracted netlist (kept as they are)."""
    if isinstance(source, (Subckt, SpiceSubckt)):
        return ""
    path = Path(source)
    if is_schematic(path):
        return ""
    subs = read_subckts(path.read_text())
    return "".join(s.text() for n, s in subs.items() if n != cell)


# ---------------------------------------------------------------------------
# the wrapper
# ---------------------------------------------------------------------------
def wrapper_name(cell: CellSpec | str) -> str:
    name = cell.name if isinstance(cell, CellSpec) else str(cell)
    return f"{name}_itsel"


def wrapper_ports(cell: CellSpec, expose: Sequence[str] = ()) -> list[str]:
    return list(cell.pin_names) + [n for n in expose if n not in cell.pin_names]


def prepare_netlist(source: Path | str | Subckt | SpiceSubckt, cell: CellSpec | str,
                    expose: Sequence[str] = (), extra_lines: Sequence[str] = (),
                    pins: Sequence[str] | None = None) -> str:
    """ngspice text defining ``<cell>__core`` (the netlist's own subcircuit,
    renamed, with the internal nets in ``expose`` added as ports) and the
    wrapper ``.subckt <cell>_itsel PINS... EXPOSED...`` connected by name.

    ``cell`` is a CellSpec (pins in its order) or a subcircuit name (pins from
    ``pins`` or the netlist's own order).  ``extra_lines`` are element lines
    placed inside the wrapper (they may use any wrapper or exposed net).
    A pin or exposed net that the netlist does not have raises ItselError; so
    does a core port that is neither a pin nor exposed (e.g. a floating NWell).
    """
    name = cell.name if isinstance(cell, CellSpec) else str(cell)
    core = load_core(source, name)
    if isinstance(cell, CellSpec):
        pin_list = list(cell.pin_names)
    else:
        pin_list = list(pins) if pins is not None else list(core.ports)
    missing = [p for p in pin_list if p not in core.ports]
    if missing:
        raise ItselError(f"netlist of {name} has no port(s) {', '.join(missing)} "
                         f"(its ports: {' '.join(core.ports)})")
    nets = core.nets()
    expose = [n for n in expose if n not in pin_list]
    absent = [n for n in expose if n not in nets]
    if absent:
        raise ItselError(f"netlist of {name} has no net(s) {', '.join(absent)} "
                         f"(internal nets must be labelled in the layout so extraction keeps their names)")
    extra_core = [p for p in core.ports if p not in pin_list and p not in expose]
    if extra_core:
        raise ItselError(f"netlist of {name} has port(s) {', '.join(extra_core)} that are not cell "
                         f"pins ({' '.join(pin_list)}): floating well or substrate?")
    core_ports = list(core.ports) + [n for n in expose if n not in core.ports]
    wports = pin_list + expose
    core_name = f"{name}__core"
    lines = [f"* {name}: netlist core (ports in the netlist's order) + wrapper connected by name",
             core.text(core_name, core_ports).rstrip("\n"),
             f".subckt {wrapper_name(name)} {' '.join(wports)}",
             f"Xcore {' '.join(core_ports)} {core_name}",
             *extra_lines,
             f".ends {wrapper_name(name)}"]
    return _other_subckts(source, name) + "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# bench building blocks shared by the function and upset benches
# ---------------------------------------------------------------------------
DRIVER_NAME = "itsel_drv"
# Inputs are driven through a real gate (two kit-model inverters, x1 sizes),
# never by an ideal ramp.
DRIVER_SUBCKT = f"""\
.subckt {DRIVER_NAME} in out vdd vss
XMP1 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 mid in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 out mid vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 out mid vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends {DRIVER_NAME}
"""

# A net with no DC path (a layout fault that leaves a gate open, which the
# gates must still be able to judge) has no operating point: every bench adds
# a 1 Tohm shunt from each node to ground (ngspice rshunt) so that it exists.
# 1 pA per volt: no effect on a driven node.
RSHUNT = 1e12


def bench_header(kit: Kit, corner_name: str, title: str) -> str:
    return (f"* {title}\n" + model_lines(kit, corner_name)
            + f".option rshunt={RSHUNT:g}\n" + DRIVER_SUBCKT)


def pwl(points: Sequence[tuple[float, float]]) -> str:
    """PWL source text from (time s, value V) points."""
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def spice_safe(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name)
