"""Event sequences and the measurements they stand for, derived from the
cell's kind and roles (never from pin names).

* the arc sequence: input changes from the DC start that make every arc
  switch (each output rising and falling from each input that can move it)
  and every input toggle without an output change (input-pin power);
* the leakage states: every input combination with each Q it can hold;
* the constraint kinds: setup/hold of data against the gate's capturing or
  closing edge, recovery/removal of clear against the clock;
* the pulse kinds: minimum widths of the gate (high; low for a flop's clock)
  and of clear (low).
"""
from __future__ import annotations

from dataclasses import dataclass

from .drivers import SENSITIZE
from .roles import CellRoles, State

SETUP_PUSHOUT = 0.10  # setup and recovery: Q's delay at most 10 % over the reference
HOLD_PUSHOUT = 0.20  # a flop's hold: 20 % (the kit's flop hold figures sit at 19-21 % pushout on every
#                      point checked; at 10 % they come 10-30 ps less negative, with no pushout limit
#                      -- the capture merely right -- 15-30 ps more negative)

# (role, new value); the model checks and labels each event
LATCH_SEQUENCE = (
    ("enable", 0), ("data", 1), ("enable", 1), ("data", 0), ("data", 1), ("enable", 0), ("data", 0),
    ("enable", 1), ("enable", 0), ("enable", 1), ("data", 1), ("enable", 0), ("enable", 1),
)
FLOP_SEQUENCE = (  # the first clear comes with the clock high (the kit's clear arc: its Q_N edge is as
    #                 sharp as the clock's; with the clock low it is 35 % slower at 1 fF)
    ("clear", 1), ("data", 1), ("clock", 1), ("data", 0), ("clock", 0), ("clock", 1), ("data", 1),
    ("clock", 0), ("clock", 1), ("clock", 0), ("clock", 1), ("clear", 0), ("clear", 1), ("clock", 0),
    ("data", 0), ("clock", 1), ("data", 1), ("clock", 0), ("clock", 1), ("clock", 0), ("clear", 0),
    ("clear", 1), ("clear", 0), ("data", 0), ("data", 1), ("clear", 1),
)


@dataclass(frozen=True)
class Event:
    role: str  # input that changes
    value: int  # its new value
    before: State
    after: State

    @property
    def rising(self) -> bool:
        return self.value == 1

    def switching(self, roles: CellRoles) -> dict[str, bool]:
        """Outputs that switch: role -> rises."""
        if self.before.q is None or self.after.q is None or self.before.q == self.after.q:
            return {}
        return {o: roles.out_value(o, self.after.q) == 1 for o in roles.outputs}

    def passive_when(self, roles: CellRoles) -> str:
        """Condition of a passive event: the other inputs and the outputs."""
        ins = {r: v for r, v in self.before.inputs.items() if r != self.role}
        return roles.when(ins, self.before.q)


def arc_events(roles: CellRoles) -> list[Event]:
    seq = LATCH_SEQUENCE if roles.kind == "latch" else FLOP_SEQUENCE
    seq = [(r, v) for r, v in seq if roles.has(r)]
    s = roles.start()
    out = []
    if s.q is None:  # flop without clear: a falling then rising clock sets Q first
        seq = [(roles.gate, 0), (roles.gate, 1)] + seq
    for r, v in seq:
        if s.inputs[r] == v:
            continue
        n = roles.step(s, r, v)
        out.append(Event(r, v, s, n))
        s = n
    return out


def arc_prefix(roles: CellRoles, events: list[Event]) -> list[Event]:
    """The shortest start of the sequence in which every arc class (input,
    output, output direction) has appeared: enough for the delay and power
    tables at loads where no passive event is measured."""
    need = {(e.role, o, r) for e in events for o, r in e.switching(roles).items()}
    seen = set()
    for k, e in enumerate(events):
        seen |= {(e.role, o, r) for o, r in e.switching(roles).items()}
        if seen == need:
            return events[:k + 1]
    return events


def arc_kind(roles: CellRoles, in_role: str, in_rising: bool, out_rising: bool) -> tuple[str, str]:
    """(timing_type, timing_sense) of the arc from an input to an output."""
    if in_role == roles.gate:
        return "rising_edge", "non_unate"
    sense = "positive_unate" if in_rising == out_rising else "negative_unate"
    if in_role == "clear":
        return ("preset" if out_rising else "clear"), sense
    return "combinational", sense


# ---------------------------------------------------------------------------
# leakage
# ---------------------------------------------------------------------------
def leakage_states(roles: CellRoles) -> list[State]:
    """Every input combination with each Q it can hold, ordered by the Liberty
    condition text."""
    return sorted(roles.all_states(), key=lambda s: s.when(roles))


# ---------------------------------------------------------------------------
# constraints
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class ConsSpec:
    timing_type: str  # setup_falling | hold_falling | setup_rising | hold_rising | recovery_rising | removal_rising
    pin: str  # constrained role (data, clear)
    related: str  # the gate role
    rel_value: int  # the related pin's new value (0: falling edge)
    new: int  # the constrained pin's new value
    before: bool  # the constrained event comes first (setup, recovery) or after (hold, removal)
    init: State  # before both events
    criterion: str  # "pushout": Q moves to q_pass in time | "glitch": Q stays at q_pass
    q_pass: int  # Q at the end of a passing trial
    delay_from: str  # "pin" | "related": where the pushout delay is measured from
    pushout: float = SETUP_PUSHOUT  # allowed delay increase over the reference (pushout criterion)

    @property
    def table(self) -> str:
        return "rise_constraint" if self.new == 1 else "fall_constraint"


def _state(roles: CellRoles, ins: dict[str, int], q: int) -> State:
    return State(tuple((r, ins[r]) for r in roles.inputs), q)


def constraint_specs(roles: CellRoles) -> list[ConsSpec]:
    """Setup/hold of data, recovery/removal of clear, from the kind:
    latch (closing edge: enable falls): Q follows D while transparent, so
      setup = Q reaches the new D in time (delay from D), hold = Q keeps the
      old D (no glitch over 10 %);
    flop (capturing edge: clock rises; Q starts opposite to the value to be
      captured, so the edge moves it): setup = Q takes the new D in time
      (delay from the clock edge, SETUP_PUSHOUT), hold = Q takes the old D in
      time (HOLD_PUSHOUT); recovery = after clear is released Q takes D (=1)
      in time; removal = while clear is still held at the edge Q stays 0 (no
      glitch)."""
    g = roles.gate
    edge_val = 0 if roles.kind == "latch" else 1
    edge = "falling" if edge_val == 0 else "rising"
    base = {r: SENSITIZE[r] for r in roles.inputs}
    base[g] = 1 - edge_val
    latch = roles.kind == "latch"
    frm = "pin" if latch else "related"
    out = []
    for new in (1, 0):
        ins = dict(base, data=1 - new)
        out.append(ConsSpec(f"setup_{edge}", "data", g, edge_val, new, True,
                            _state(roles, ins, 1 - new), "pushout", new, frm))
    for new in (1, 0):
        ins = dict(base, data=1 - new)
        if latch:
            out.append(ConsSpec(f"hold_{edge}", "data", g, edge_val, new, False,
                                _state(roles, ins, 1 - new), "glitch", 1 - new, frm))
        else:
            out.append(ConsSpec(f"hold_{edge}", "data", g, edge_val, new, False,
                                _state(roles, ins, new), "pushout", 1 - new, frm, HOLD_PUSHOUT))
    if roles.has("clear"):
        ins = dict(base, clear=0, data=1)
        out.append(ConsSpec(f"recovery_{edge}", "clear", g, edge_val, 1, True, _state(roles, ins, 0),
                            "pushout", 1, frm))
        out.append(ConsSpec(f"removal_{edge}", "clear", g, edge_val, 1, False, _state(roles, ins, 0),
                            "glitch", 0, frm))
    return out


# ---------------------------------------------------------------------------
# pulse widths
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class PulseSpec:
    pin: str  # role pulsed
    high: bool  # a high pulse (rise_constraint) or a low one (fall_constraint)
    writes: tuple[State, ...]  # states before the pulse; the pulse changes Q in each

    @property
    def table(self) -> str:
        return "rise_constraint" if self.high else "fall_constraint"

    @property
    def rest(self) -> int:
        return 0 if self.high else 1


def _pulse_writes(roles: CellRoles, pin: str, high: bool) -> tuple[State, ...]:
    """Every state (pin at rest, Q known) in which the pulse changes Q: the
    width must do in each (the binding one sets the figure)."""
    rest = 0 if high else 1
    out = []
    for s in roles.all_states():
        if s.inputs[pin] != rest or s.q is None:
            continue
        a = roles.step(roles.step(s, pin, 1 - rest), pin, rest)
        if a.q != s.q:
            out.append(s)
    return tuple(sorted(out, key=lambda s: (s.q, s.when(roles))))  # Q=0 first: writes 1, then 0


def pulse_specs(roles: CellRoles) -> list[PulseSpec]:
    out = [PulseSpec(roles.gate, True, _pulse_writes(roles, roles.gate, True))]
    if roles.kind == "flop":
        out.append(PulseSpec(roles.gate, False, _pulse_writes(roles, roles.gate, False)))
    if roles.has("clear"):
        out.append(PulseSpec("clear", False, _pulse_writes(roles, "clear", False)))
    return [p for p in out if p.writes]
