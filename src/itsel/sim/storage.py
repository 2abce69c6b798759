"""The storage of a cell as the upset benches drive it, read from its data.

State of a copy (one storage latch ``L`` of the cell, one stored value ``s``):
the data pin is at ``s`` from t = 0, an asynchronous clear (if any) is
inactive (high), and L's control pin (the role named in L's ``holds_when``)
moves to L's hold value at ``close_ns`` (the closing edge, source time):

  * role ``enable`` (latch, transparent high): 1 from t = 0, falls at the
    closing edge;
  * role ``clock`` (flop, rising edge): 0 from t = 0 (the master is
    transparent).  A latch holding while the clock is high (the master) closes
    at the rising edge; a latch holding while it is low (the slave) is written
    at a rising edge ``CAPTURE_LEAD_NS`` (x the corner's time scale) earlier
    and closes at the falling edge.

Times that wait for another latch of the cell (the slave written from the
master: ``CAPTURE_LEAD_NS``, ``DOWNSTREAM_NS``) are set at typ and multiplied
by the corner's time scale, the one the characterizer scales its windows by
(:func:`itsel.char.bench.tscale_for`: 1.8 at low supply or high temperature).
A latch cell has neither, so its stimulus is the same at every corner.
Every copy is read ``hold_after_ns`` after its closing edge at the earliest
(:meth:`LatchPlan.settled_ns`): by then, without a hit, every node and output
must be at its level, and the benches check it.

In every state the benches use, each latch of the cell carries ``s`` (the
others are open or were written before), so every storage node and output
has one expected level: polarity 1 holds ``s``, 0 its complement; q holds
``s``, qn its complement.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..cells import CellSpec, StorageLatch
from ..errors import ItselError

FIRST_EDGE_NS = 0.1    # first edge of the control source (the run starts from the DC state)
CAPTURE_LEAD_NS = 1.1  # a latch holding while the clock is low: rising edge this much before closing
                       # (at typ; x the corner's time scale: the slave is written from the master)
HOLD_AFTER_NS = 0.4    # hold strikes: this long after the closing edge (source time) ...
DOWNSTREAM_NS = 0.5    # ... and this much more (at typ; x the corner's time scale) when another
                       # latch opens at that edge (a flop's slave after the master closes: its
                       # output must settle first)
CONTROL_ROLES = ("enable", "clock")


@dataclass(frozen=True)
class LatchPlan:
    """How one storage latch of a cell is written and closed (from the data)."""
    latch: StorageLatch
    control_role: str
    control_pin: str
    hold_value: int
    lead_ns: float   # a capture edge this long before the closing edge (0: none)
    close_dir: str   # "rise" | "fall" of the control pin at the closing edge
    hold_after_ns: float = HOLD_AFTER_NS  # hold strikes this long after the closing edge

    @property
    def name(self) -> str:
        return self.latch.name

    def settled_ns(self, close_ns: float) -> float:
        """Time (source) by which, without a hit, every node and output has
        settled after this latch's closing edge at ``close_ns``."""
        return close_ns + self.hold_after_ns

    @property
    def min_close_ns(self) -> float:
        """Earliest closing edge (source time)."""
        return FIRST_EDGE_NS + self.lead_ns

    def control_wave(self, close_ns: float) -> tuple[tuple[float, int], ...]:
        """(t ns, level) of the control pin's source, closing at ``close_ns``."""
        if close_ns < self.min_close_ns - 1e-12:
            raise ItselError(f"latch {self.name}: closing edge at {close_ns} ns is before "
                             f"{self.min_close_ns} ns")
        h = self.hold_value
        if self.lead_ns > 0:
            return ((0.0, h), (close_ns - self.lead_ns, 1 - h), (close_ns, h))
        return ((0.0, 1 - h), (close_ns, h))

    def expected(self, stored: int) -> dict[str, int]:
        """Logic value of each of this latch's nodes when it holds ``stored``."""
        return {n: (stored if pol else 1 - stored) for n, pol in self.latch.nodes}

    @property
    def strike_targets(self) -> list[str]:
        """The nets a closing-edge strike hits: the storage nodes, then the
        nets that write them (the cell data's write_nets)."""
        return self.latch.node_names + self.latch.write_net_names

    def write_levels(self, stored: int) -> dict[str, int]:
        """Logic value of each write net while the latch is written with
        ``stored`` (the data pin at ``stored``, as in every state the benches use)."""
        return {n: (stored if pol else 1 - stored) for n, pol in self.latch.write_nets}


@dataclass(frozen=True)
class CellPlan:
    cell: CellSpec
    data_pin: str
    clear_pin: str | None
    outputs: tuple[tuple[str, int], ...]  # (pin, polarity): q 1, qn 0
    latches: tuple[LatchPlan, ...]

    def latch(self, name: str) -> LatchPlan:
        for lp in self.latches:
            if lp.name == name:
                return lp
        raise ItselError(f"cell {self.cell.name} has no storage latch {name!r} "
                         f"(has {', '.join(lp.name for lp in self.latches)})")

    @property
    def nodes(self) -> list[str]:
        return [n for lp in self.latches for n in lp.latch.node_names]

    @property
    def strike_nets(self) -> list[str]:
        """Every net a strike may hit: the storage nodes, then the write nets."""
        return self.nodes + [n for lp in self.latches for n in lp.latch.write_net_names]

    def levels(self, stored: int) -> dict[str, int]:
        """:meth:`expected` and the level of every write net (the strikes' polarity)."""
        out = self.expected(stored)
        for lp in self.latches:
            out.update(lp.write_levels(stored))
        return out

    def expected(self, stored: int) -> dict[str, int]:
        """Every storage node and output once ``stored`` has been written (all
        latches of the cell carry it in every state the benches use)."""
        out: dict[str, int] = {}
        for lp in self.latches:
            out.update(lp.expected(stored))
        for pin, pol in self.outputs:
            out[pin] = stored if pol else 1 - stored
        return out


def plan_cell(cell: CellSpec, tscale: float = 1.0) -> CellPlan:
    """Roles -> stimulus of each storage latch; refuses what the benches cannot drive.

    role ``enable`` (latch, transparent high): 1 from t = 0, falls at the
    closing edge.  Role ``clock`` (flop, rising edge): a latch holding while
    the clock is high (the master) is open from t = 0 with the clock low and
    closes at the rising (capturing) edge; a latch holding while it is low
    (the slave) starts closed with the clock low, opens at a rising edge
    ``CAPTURE_LEAD_NS`` before its closing (falling) edge.

    ``tscale``: the corner's time scale (:func:`itsel.char.bench.tscale_for`);
    it stretches only the waits for another latch (``CAPTURE_LEAD_NS``,
    ``DOWNSTREAM_NS``), never ``HOLD_AFTER_NS``: a latch cell's stimulus does
    not depend on it.
    """
    if not tscale >= 1.0:
        raise ItselError(f"cell {cell.name}: time scale {tscale} (must be >= 1)")
    if cell.kind not in ("latch", "flop") or not cell.storage:
        raise ItselError(f"cell {cell.name}: upset benches need a latch or flop with storage nodes "
                         f"(kind {cell.kind}, {len(cell.storage)} storage latches)")
    data_pin = cell.pin_by_role("data")
    control_role = "enable" if cell.kind == "latch" else "clock"
    other = [r for r in CONTROL_ROLES if r != control_role and cell.has_role(r)]
    if other:
        raise ItselError(f"cell {cell.name}: a {cell.kind} with a pin of role {other[0]!r}")
    control_pin = cell.pin_by_role(control_role)
    clear_pin = cell.pin_by_role("clear") if cell.has_role("clear") else None
    known = {"data", control_role, "clear"}
    for p in cell.inputs:
        if p.use not in ("power", "ground") and p.role not in known:
            raise ItselError(f"cell {cell.name}: input {p.name} has role {p.role!r}; the upset benches "
                             f"drive only data, {control_role} and clear")
    outputs = tuple((p.name, 1 if p.role == "q" else 0) for p in cell.pins if p.role in ("q", "qn"))
    if not any(pol == 1 for _, pol in outputs):
        raise ItselError(f"cell {cell.name}: no pin with role 'q'")
    nodes = [n for s in cell.storage for n in s.node_names]
    if len(set(nodes)) != len(nodes):
        raise ItselError(f"cell {cell.name}: a storage node is listed in two latches")
    clash = [n for n in nodes if n in cell.pin_names]
    if clash:
        raise ItselError(f"cell {cell.name}: storage node(s) {', '.join(clash)} are pins")
    latches = []
    for s in cell.storage:
        holds = dict(s.holds_when)
        if set(holds) != {control_role}:
            raise ItselError(f"cell {cell.name}: storage latch {s.name} must hold on the {control_role} "
                             f"pin alone (holds_when {holds or 'empty'})")
        if len(s.nodes) < 2 or any(v not in (0, 1) for _, v in s.nodes):
            raise ItselError(f"cell {cell.name}: storage latch {s.name} needs two or more nodes with "
                             f"polarity 0 or 1")
        h = holds[control_role]
        if h not in (0, 1):
            raise ItselError(f"cell {cell.name}: latch {s.name} holds_when {control_role}={h}")
        if control_role == "enable" and h != 0:
            raise ItselError(f"cell {cell.name}: latch {s.name} holds while enable={h}, but enable "
                             f"is transparent high")
        lead = CAPTURE_LEAD_NS * tscale if (control_role == "clock" and h == 0) else 0.0
        opens_other = any(dict(o.holds_when).get(control_role) == 1 - h for o in cell.storage if o is not s)
        after = HOLD_AFTER_NS + (DOWNSTREAM_NS * tscale if opens_other else 0.0)
        latches.append(LatchPlan(s, control_role, control_pin, h, lead, "rise" if h == 1 else "fall", after))
    return CellPlan(cell, data_pin, clear_pin, outputs, tuple(latches))
