"""Deliberate test bug: damage cases of the DICE flip-flop (dice_dffr_x1),
each planted in a COPY of its build (layout or netlist).

Not product code.  tests/test_dffr_damage.py loads this file with conftest's
load_case("faults/dffr_damage.py") to show, case by case, whether the gate
named for it catches the fault.  Every function reads its input (a GDS or a
netlist of the build, never written), writes the damaged copy to the path it
is given and returns a line saying what it did.  The layout faults reuse the
planted layout faults beside this file (faults/layout.py); the caller names
the nodes and pins (from the cell data where a role names them).

* cut_latch_interlock: one interlock wire of one storage latch (by the cell
  data's latch name) cut in the layout (faults/layout.py cut_interlock);
* opened_gates: which device lines two netlists of one cell differ in
  (to show that the extraction of a cut layout has exactly one gate opened);
* disconnect_clear: the storage-node terminal of the one clear transistor of
  a node moved onto a net of its own (the clear disconnected from that node);
* swap_pin_labels: two pin labels exchanged (faults/layout.py swap_labels);
* clock_onto_rail_vias: the vertical clock wire drawn out to the top and
  bottom edges of the row, over the pads of the platform's rail via stacks
  (faults/layout.py clock_pin_end with end 0);
* left_ring_activ_removed: the Activ of the left-edge segment of the cell's
  ptap ring removed (a neighbour or end-cap draws the same piece again).
"""
from __future__ import annotations

import importlib.util
from pathlib import Path

import klayout.db as db

from itsel.cdl import logical_lines
from itsel.errors import ItselError
from itsel.sim.netlist import element_nodes, read_subckts


def _sibling(name: str):
    """A fault module beside this file, loaded under a name of its own."""
    path = Path(__file__).with_name(name)
    spec = importlib.util.spec_from_file_location("dffr_faults_" + path.stem, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


_layout = _sibling("layout.py")


def latch_nodes(cell, latch: str) -> list[str]:
    """The storage nodes of the storage latch ``latch`` in the cell data."""
    for s in cell.storage:
        if s.name == latch:
            return list(s.node_names)
    raise ItselError(f"{cell.name} has no storage latch {latch!r} "
                     f"(has {', '.join(s.name for s in cell.storage)})")


# ---------------------------------------------------------------------------
# case 1: an interlock wire of one latch cut in the layout
# ---------------------------------------------------------------------------
def latch_interlock_wires(cell, latch: str, tech=None) -> list[dict]:
    """The interlock wires (faults/layout.py interlock_wires, read from the
    cell's layout plan) whose storage node belongs to the storage latch
    ``latch`` of the cell data."""
    nodes = set(latch_nodes(cell, latch))
    return [w for w in _layout.interlock_wires(cell, tech) if w["node"] in nodes]


def cut_latch_interlock(gds_in: Path, top: str, gds_out: Path, cell, latch: str, name: str,
                        tech=None) -> str:
    """Cut the interlock wire ``name`` ("<node>-<device>.gate", one of
    latch_interlock_wires) of storage latch ``latch`` in a copy of
    ``gds_in``: a Metal1 slot across the wire in its free stretch between the
    gate contact and the node's via pad (faults/layout.py cut_interlock, which
    refuses a name that is not an interlock wire of the cell's plan).  A wire
    whose node is not in ``latch`` is refused."""
    node = name.split("-", 1)[0]
    if node not in latch_nodes(cell, latch):
        raise ItselError(f"cut_latch_interlock: {name} is on {node}, not a node of latch {latch} "
                         f"({', '.join(latch_nodes(cell, latch))})")
    return _layout.cut_interlock(gds_in, top, gds_out, name=name, tech=tech, cell=cell)


def _devices(netlist: Path, top: str) -> dict[str, str]:
    subs = read_subckts(Path(netlist).read_text())
    if top not in subs:
        raise ItselError(f"{netlist}: no subcircuit {top}")
    return {ln.split()[0]: " ".join(ln.split()) for ln in subs[top].body if ln[:1].upper() in "MX"}


def opened_gates(intact: Path, damaged: Path, top: str) -> list[tuple[str, str]]:
    """(intact line, damaged line) of every device whose line differs between
    two netlists of ``top`` that name their devices alike (two Magic
    extractions of layouts with the same devices); a device found on one side
    only is an error."""
    a, b = _devices(intact, top), _devices(damaged, top)
    if set(a) != set(b):
        raise ItselError(f"opened_gates: the device names differ: {sorted(set(a) ^ set(b))[:8]}")
    return [(a[k], b[k]) for k in sorted(a) if a[k] != b[k]]


# ---------------------------------------------------------------------------
# case 2: the clear disconnected from one storage node
# ---------------------------------------------------------------------------
def disconnect_clear(src: Path, dst: Path, node: str, clear_net: str, cut_net: str = "CLEAR_CUT") -> str:
    """Copy of a netlist (CDL or extracted) in which the one transistor gated
    by ``clear_net`` that has ``node`` on a source/drain terminal has that
    terminal moved onto ``cut_net``, a net nothing else touches: the clear
    no longer reaches ``node`` (its gate and its other terminal stay)."""
    lines = logical_lines(Path(src).read_text())
    hits = []
    for i, ln in enumerate(lines):
        tok = ln.split()
        if not tok or tok[0][:1].upper() not in "MX":
            continue
        nodes = element_nodes(ln)
        if len(nodes) < 4:
            continue
        d, g, s = nodes[:3]
        if g == clear_net and node in (d, s):
            hits.append(i)
    if len(hits) != 1:
        raise ItselError(f"disconnect_clear: {len(hits)} transistors gated by {clear_net} with {node} "
                         f"on a source/drain in {src} (need exactly one)")
    if any(cut_net in element_nodes(ln) for ln in lines):
        raise ItselError(f"disconnect_clear: {src} already has a net {cut_net}")
    i = hits[0]
    tok = lines[i].split()
    pos = [k for k, t in enumerate(tok) if k > 0 and "=" not in t]
    k = pos[0] if tok[pos[0]] == node else pos[2]  # drain, else source
    old = lines[i]
    tok[k] = cut_net
    lines[i] = " ".join(tok)
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text("\n".join(lines) + "\n")
    return f"disconnect_clear: {old.split()[0]} ({clear_net} on its gate) cut from {node}: {lines[i]}"


# ---------------------------------------------------------------------------
# case 3: two pin labels swapped
# ---------------------------------------------------------------------------
def swap_pin_labels(gds_in: Path, top: str, gds_out: Path, a: str, b: str) -> str:
    """The labels of pins ``a`` and ``b`` exchanged in a copy of the layout
    (shapes unchanged; faults/layout.py swap_labels)."""
    return _layout.swap_labels(gds_in, top, gds_out, a, b)


# ---------------------------------------------------------------------------
# case 4: the clock wire drawn onto the rail via stacks
# ---------------------------------------------------------------------------
def clock_onto_rail_vias(gds_in: Path, top: str, gds_out: Path, tech) -> str:
    """Every vertical wire on the tech's clock layer drawn out to the top and
    bottom edges of its row (faults/layout.py clock_pin_end with end 0): in a
    row under a PDN strap it then lies over the Metal3 pads of the platform's
    rail via stacks (the tech's RAIL_VIA_REACH on that layer), a short of the
    clock to both rails.  The copy is checked to reach into that band at both
    ends of each such wire."""
    desc = _layout.clock_pin_end(gds_in, top, gds_out, 0.0, tech)
    reach = float(tech.RAIL_VIA_REACH[tech.CLOCK_LAYER])
    h = float(tech.CELL_HEIGHT)
    ly = db.Layout()
    ly.read(str(gds_out))
    c = ly.cell(top)
    li = ly.find_layer(*tech.layers[tech.CLOCK_LAYER])
    wires = [p.bbox() for p in db.Region(c.begin_shapes_rec(li)).merged().each()
             if p.bbox().height() > p.bbox().width()]
    if not wires:
        raise ItselError(f"clock_onto_rail_vias: no vertical {tech.CLOCK_LAYER} wire in {gds_out}")
    for b in wires:
        lo, hi = b.bottom * ly.dbu, b.top * ly.dbu
        row = round(lo / h) * h
        if not (lo <= row + reach and hi >= row + h - reach):
            raise ItselError(f"clock_onto_rail_vias: wire {lo:.3f}..{hi:.3f} um does not reach the "
                             f"rail via pads ({reach} um from each row edge)")
    return f"clock_onto_rail_vias: {desc}, over the rail via pads ({reach} um from each edge)"


def left_ring_activ_removed(gds_in: Path, top: str, gds_out: Path, tech) -> str:
    """Deliberate test bug: the Activ of the left-edge segment of the cell's ptap ring removed
    (x -0.15..0.15 um, y 0.15..1.66 um: a damage drawn at random).  Between end-caps or
    neighbours the ring still closes, because each of them draws the same piece."""
    ly = db.Layout()
    ly.read(str(gds_in))
    c = ly.cell(top)
    ln, dt = tech.layers["Activ"]
    li = ly.layer(ln, dt)
    c.flatten(True)
    keep = db.Region(c.shapes(li)) - db.Region(db.DBox(-0.15, 0.15, 0.15, 1.66).to_itype(ly.dbu))
    c.shapes(li).clear()
    c.shapes(li).insert(keep)
    ly.write(str(gds_out))
    return "Activ of the ring's left-edge segment removed (x -0.15..0.15 um, y 0.15..1.66 um)"
