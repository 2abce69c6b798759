"""Leakage (the kit's definition): the total static power of the cell in a
state, VDD x I(VDD) plus, for every input, V(input) x I(into the input) -- the
gate leakage fed by a high input counts (a low input feeds none).  One
``leakage_power`` group per state (every input combination with each Q it can
hold); cell_leakage_power is their mean.

The states are DC operating points.  A transient cannot give them: internal
nodes held only by leakage settle over microseconds.  So two decks:
  1. a transient with one copy of the cell per state, each walked by ideal
     input sources from the DC start to its state (the model's shortest
     path), then left for SETTLE; every node voltage at the end is written;
  2. an operating point (.op) of the same copies with the inputs as DC
     sources and every node ``.nodeset`` to deck 1's end values, so each copy
     converges to the DC solution of its own state.  Q of every copy is
     checked against the state.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import ItselError
from ..sim.netlist import load_core
from ..sim.ngspice import run_deck
from ..views import liberty as lib
from .bench import Bench, control, run
from .roles import State
from .stimuli import leakage_states

STEP = 0.4e-9  # s between the input changes of the walk (x tscale)
EDGE = 30e-12  # s ramps of the ideal sources
SETTLE = 2e-9  # s after the last change (x tscale)


@dataclass
class LeakState:
    state: State
    when: str
    power_pw: float
    vdd_only_pw: float  # the VDD share alone (the old definition, kept for comparison)


def _pwl(points) -> str:
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def leakage(b: Bench, netlist: Path, run_dir: Path) -> list[LeakState]:
    run_dir = Path(run_dir)
    roles = b.roles
    states = leakage_states(roles)
    start = roles.start()
    core = load_core(netlist, b.cell.name)
    exposed = {n for n, _ in b.storage}
    inner = sorted(n for n in core.nets() if n not in core.ports and n not in exposed)
    step = STEP * b.tscale
    paths = [roles.walk_from_start(s) for s in states]
    n_ev = max(len(p) for p in paths)
    t_end = step * (n_ev + 1) + SETTLE * b.tscale
    # ---- deck 1: walk every copy to its state
    deck = b.header("leakage states: walk to each state")
    vecs = []
    for k, (s, path) in enumerate(zip(states, paths)):
        sfx = f"_{k}"
        for r in roles.inputs:
            v = start.inputs[r]
            pts = [(0.0, v * b.vdd)]
            for j, (rr, vv) in enumerate(path):
                if rr == r:
                    t = step * (j + 1)
                    pts += [(t, v * b.vdd), (t + EDGE, vv * b.vdd)]
                    v = vv
            deck += f"V{r}{sfx} {b.net(r, sfx)} 0 {_pwl(pts)}\n"
        deck += b.dut(f"l{k}", sfx) + b.loads(sfx, 0.001)
        vecs += [f"v({b.net(o, sfx)})" for o in roles.outputs]
        vecs += [f"v({b.node_net(n, sfx)})" for n, _ in b.storage]
        vecs += [f"v(xl{k}.xcore.{n})" for n in inner]
    w = run(b, deck + control(t_end, vecs, 20e-12), run_dir / "walk")
    # ---- deck 2: the operating points
    deck = b.header("leakage states: operating points").replace("Vvdd vdd_cell 0", "* Vvdd vdd_cell 0")
    prints = []
    for k, s in enumerate(states):
        sfx = f"_{k}"
        deck += f"Vvdd{sfx} vdd{sfx} 0 {b.vdd}\n"
        for r in roles.inputs:
            deck += f"V{r}{sfx} {b.net(r, sfx)} 0 {s.inputs[r] * b.vdd}\n"
        deck += b.dut(f"l{k}", sfx, vdd=f"vdd{sfx}") + b.loads(sfx, 0.001)
        names = [f"v({b.net(o, sfx)})" for o in roles.outputs]
        names += [f"v({b.node_net(n, sfx)})" for n, _ in b.storage]
        names += [f"v(xl{k}.xcore.{n})" for n in inner]
        sets = [f"{nm}={float(w[nm][-1]):.6g}" for nm in names]
        for j in range(0, len(sets), 8):
            deck += ".nodeset " + " ".join(sets[j:j + 8]) + "\n"
        prints += [f"v({b.net('q', sfx)})", f"i(vvdd{sfx})"] + [f"i(v{r}{sfx})" for r in roles.inputs]
    deck += (".control\nset num_threads=1\noption numdgt=10\nop\n"
             + "".join(f"print {p}\n" for p in prints) + "quit\n.endc\n.end\n")
    r = run_deck(b.kit, deck, run_dir / "op", "op", ledger=b.ledger, stage=b.stage_of(run_dir / "op"))
    vals = {m.group(1).lower(): float(m.group(2)) for m in
            re.finditer(r"^\s*([vi]\([^)]+\))\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)}
    out = []
    for k, s in enumerate(states):
        sfx = f"_{k}"
        try:
            q = vals[f"v({b.net('q', sfx)})"]
            i_vdd = -vals[f"i(vvdd{sfx})"]
            i_in = {rr: -vals[f"i(v{rr}{sfx})"] for rr in roles.inputs}
        except KeyError as e:
            raise ItselError(f"leakage: no {e} in the operating point output ({run_dir / 'op'})") from e
        if int(q > 0.5 * b.vdd) != s.q:
            raise ItselError(f"leakage: the operating point of state {s.when(roles)} has Q = {q:.3f} V")
        p_vdd = b.vdd * i_vdd
        p = p_vdd + sum(s.inputs[rr] * b.vdd * i for rr, i in i_in.items())
        out.append(LeakState(s, s.when(roles), p * 1e12, p_vdd * 1e12))
    return out


def leakage_groups(states: list[LeakState]) -> tuple[float, list[lib.LeakageState]]:
    """(cell_leakage_power, per-state groups) in pW."""
    total = float(np.mean([s.power_pw for s in states]))
    return total, [lib.LeakageState(s.when, s.power_pw) for s in states]
