"""Deliberate test bug: a deck that claims to start in a state it is not in.

Not product code.  tests/test_char_state.py puts ``complement_ic`` in
the place of itsel.char.bench.Bench.state_ic for one test: every held
storage node is set to the level of the other stored value, so the
operating point the transient starts from holds the complement of the state
the deck names.  The state check before the test events must refuse it.
"""
from __future__ import annotations


def complement_ic(self, state, sfx: str = "") -> str:
    ins = state.inputs
    sets = [f"v({self.node_net(n, sfx)})={self.vdd * (1 - state.q if pol else state.q):g}"
            for n, pol in self.storage if self.holding(n, ins)]
    return f".ic {' '.join(sets)}\n" if sets else ""
