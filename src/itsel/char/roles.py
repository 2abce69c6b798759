"""What the characterizer knows about a cell: its kind and the roles of its
pins, and a logic model of the kind (the next value of Q after one input
change).  Everything else (event sequences, leakage states, arcs, constraint
kinds) is derived from these in :mod:`itsel.char.stimuli`.

Kinds (roles from cells/<cell>/cell.json or kitcells/<name>.json):
  latch  data, enable (transparent high), q [, qn]
  flop   data, clock (captures on the rising edge) [, clear (async, active low)], q [, qn]

A state is the input values (by role) and the value of Q (None: not known).
"""
from __future__ import annotations

from collections import deque
from dataclasses import dataclass
from itertools import product
from typing import Iterable

from ..cells import CellSpec
from ..errors import ItselError

SUPPORTED = ("latch", "flop")


@dataclass(frozen=True)
class CellRoles:
    kind: str  # latch | flop
    pins: tuple[tuple[str, str], ...]  # (role, pin name) of the signal pins, inputs first
    vdd: str
    vss: str

    # ---- roles ------------------------------------------------------------
    @property
    def role_pin(self) -> dict[str, str]:
        return dict(self.pins)

    def pin(self, role: str) -> str:
        return self.role_pin[role]

    def has(self, role: str) -> bool:
        return role in self.role_pin

    @property
    def gate(self) -> str:
        """The role of the timing pin: enable (latch) or clock (flop)."""
        return "enable" if self.kind == "latch" else "clock"

    @property
    def inputs(self) -> tuple[str, ...]:
        """Input roles in a fixed order: data, the gate, clear."""
        return tuple(r for r in ("data", "enable", "clock", "clear") if r in self.role_pin)

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(r for r in ("q", "qn") if r in self.role_pin)

    def out_value(self, role: str, q: int) -> int:
        return q if role == "q" else 1 - q

    def role_of(self, pin: str) -> str:
        for r, p in self.pins:
            if p == pin:
                return r
        raise ItselError(f"no role for pin {pin}")

    # ---- the logic model --------------------------------------------------------
    def forced(self, ins: dict[str, int]) -> int | None:
        """Q when the inputs alone determine it (transparent latch, flop in clear)."""
        if self.kind == "latch":
            return ins["data"] if ins["enable"] == 1 else None
        if self.has("clear") and ins["clear"] == 0:
            return 0
        return None

    def next_q(self, before: dict[str, int], after: dict[str, int], q: int | None) -> int | None:
        f = self.forced(after)
        if f is not None:
            return f
        if self.kind == "flop" and before["clock"] == 0 and after["clock"] == 1:
            return after["data"]
        return q

    # ---- states -------------------------------------------------------------------
    def start(self) -> "State":
        """The DC state every bench starts from: latch transparent with data 0;
        flop with clock and data 0 and clear asserted (no clear: clock high,
        data 0, Q not yet known: the first falling then rising clock edge sets it)."""
        if self.kind == "latch":
            ins = {"data": 0, "enable": 1}
        elif self.has("clear"):
            ins = {"data": 0, "clock": 0, "clear": 0}
        else:
            ins = {"data": 0, "clock": 1}
        return State(tuple((r, ins[r]) for r in self.inputs), self.forced(ins))

    def all_states(self) -> list["State"]:
        """Every input combination with each Q it can hold (one when forced)."""
        out = []
        for vals in product((0, 1), repeat=len(self.inputs)):
            ins = dict(zip(self.inputs, vals))
            f = self.forced(ins)
            for q in ((f,) if f is not None else (0, 1)):
                out.append(State(tuple((r, ins[r]) for r in self.inputs), q))
        return out

    def step(self, s: "State", role: str, value: int) -> "State":
        before = s.inputs
        after = dict(before)
        after[role] = value
        return State(tuple((r, after[r]) for r in self.inputs), self.next_q(before, after, s.q))

    def path(self, src: "State", dst: "State") -> list[tuple[str, int]]:
        """Shortest sequence of single input changes from src to dst (BFS,
        inputs tried in role order: deterministic)."""
        if src == dst:
            return []
        seen = {src: None}
        todo = deque([src])
        while todo:
            s = todo.popleft()
            for r in self.inputs:
                n = self.step(s, r, 1 - s.inputs[r])
                if n in seen:
                    continue
                seen[n] = (s, (r, n.inputs[r]))
                if n == dst:
                    out = []
                    while seen[n] is not None:
                        prev, ev = seen[n]
                        out.append(ev)
                        n = prev
                    return out[::-1]
                todo.append(n)
        raise ItselError(f"{self.kind}: state {dst.when(self)} cannot be reached from {src.when(self)}")

    def walk_from_start(self, dst: "State") -> list[tuple[str, int]]:
        """Input changes from the DC start to ``dst``: when the start leaves the
        stored value open, a gate pulse first sets it, then the shortest path."""
        start = self.start()
        pre = [(self.gate, 0), (self.gate, 1)] if start.q is None else []
        cur = start
        for r, v in pre:
            cur = self.step(cur, r, v)
        return pre + self.path(cur, dst)

    def when(self, ins: dict[str, int], q: int | None = None, outputs: bool = True) -> str:
        """Liberty condition text, pins sorted by name (the kit's form:
        '!D&!GATE&!Q'); outputs after the inputs."""
        terms = [(self.pin(r), v) for r, v in ins.items()]
        terms.sort(key=lambda t: t[0])
        if outputs and q is not None:
            terms += [(self.pin(o), self.out_value(o, q)) for o in self.outputs]
        return "&".join(p if v else f"!{p}" for p, v in terms)


@dataclass(frozen=True)
class State:
    ins: tuple[tuple[str, int], ...]
    q: int | None

    @property
    def inputs(self) -> dict[str, int]:
        return dict(self.ins)

    def when(self, roles: CellRoles) -> str:
        return roles.when(self.inputs, self.q)


def roles_of(cell: CellSpec) -> CellRoles:
    """The characterizer's view of a cell; an error for kinds or role sets it
    does not handle."""
    if cell.kind not in SUPPORTED:
        raise ItselError(f"characterize: {cell.name} is a {cell.kind!r}; the characterizer handles "
                         f"{', '.join(SUPPORTED)}")
    need = {"latch": ("data", "enable", "q"), "flop": ("data", "clock", "q")}[cell.kind]
    allowed = set(need) | {"qn"} | ({"clear"} if cell.kind == "flop" else set())
    pins = []
    for role in ("data", "enable", "clock", "clear", "q", "qn"):
        hits = [p for p in cell.pins if p.role == role]
        if len(hits) > 1:
            raise ItselError(f"characterize: {cell.name} has {len(hits)} pins with role {role}")
        if hits and role not in allowed:
            raise ItselError(f"characterize: a {cell.kind} with a {role} pin ({hits[0].name}) is not handled")
        if not hits and role in need:
            raise ItselError(f"characterize: {cell.name} ({cell.kind}) has no {role} pin")
        if hits:
            want = "input" if role in ("data", "enable", "clock", "clear") else "output"
            if hits[0].direction != want:
                raise ItselError(f"characterize: {cell.name} pin {hits[0].name} ({role}) is not an {want}")
            pins.append((role, hits[0].name))
    pwr = [p.name for p in cell.pins if p.role == "power"]
    gnd = [p.name for p in cell.pins if p.role == "ground"]
    if len(pwr) != 1 or len(gnd) != 1:
        raise ItselError(f"characterize: {cell.name} needs one power and one ground pin")
    other = [p.name for p in cell.pins if p.role not in dict(pins) and p.role not in ("power", "ground")]
    if other:
        raise ItselError(f"characterize: {cell.name} has pins the {cell.kind} model does not know: {other}")
    return CellRoles(cell.kind, tuple(pins), pwr[0], gnd[0])


def visit_all(roles: CellRoles, targets: Iterable[State], start: State | None = None
              ) -> list[tuple[list[tuple[str, int]], State]]:
    """From ``start`` (default: the DC start) to each target in turn:
    [(events to reach it, the state)]."""
    cur = start or roles.start()
    out = []
    if cur.q is None:  # reach a known Q first (flop without clear)
        pre = [(roles.gate, 0), (roles.gate, 1)]
        for r, v in pre:
            cur = roles.step(cur, r, v)
        out.append((pre, cur))
    for t in targets:
        ev = roles.path(cur, t)
        out.append((ev, t))
        cur = t
    return out
