"""The Liberty cell from the benches' results, the library around it, and the
index-range rule every written Liberty must meet.

Groups (the kit Liberty's, for the same kinds):
  * latch: ``latch (IQ, IQN)``; Q: enable -> Q rising_edge non_unate, data ->
    Q combinational positive_unate; data: setup_falling / hold_falling vs
    enable; enable: min_pulse_width (rise_constraint, high pulse);
  * flop: ``ff (IQ, IQN)`` with clear; Q: clock -> Q rising_edge non_unate,
    clear -> Q ``clear`` positive_unate (cell_fall); Q_N: clock rising_edge,
    clear -> Q_N ``preset`` negative_unate (cell_rise); data: setup_rising /
    hold_rising vs clock; clear: recovery_rising / removal_rising vs clock and
    min_pulse_width (fall_constraint, low pulse); clock: min_pulse_width high
    (rise_constraint) and low (fall_constraint).
Internal power of an output (related pin = the input that moves it): the
supply energy of the event, less C_load x VDD^2 for every output that rises
(its load's energy: STA's switching power), shared equally by the outputs that
switch.  Input-pin (passive) power: the supply energy of input changes that
move no output, per condition of the other pins, and a default group (mean).
"""
from __future__ import annotations

import math
from collections import defaultdict
from typing import Sequence

import numpy as np

from ..cells import CellSpec
from ..corners import get as corner_get
from ..views import liberty as lib
from .arcs import EventResult
from .constraints import ConsPoint
from .mpw import MpwPoint
from .plan import KIT_CONS_SLEWS, KIT_LOADS, KIT_SLEWS, CharPlan
from .roles import CellRoles
from .stimuli import Event, arc_kind

MIN_POINTS = 5  # delay/transition/power tables: points per side
MIN_CONS_POINTS = 3  # constraint and pulse-width tables: points per side


def _tab(template: str, i1, i2, vals) -> lib.Table:
    return lib.Table(template, [float(x) for x in i1], [float(x) for x in i2] if i2 is not None else None,
                     [[float(v) for v in r] for r in vals])


def arc_classes(roles: CellRoles, events: Sequence[Event]) -> dict[tuple[str, str, bool], int]:
    """(input role, output role, output rises) -> index of the first event of that class."""
    out: dict[tuple[str, str, bool], int] = {}
    for k, e in enumerate(events):
        for o, rises in e.switching(roles).items():
            out.setdefault((e.role, o, rises), k)
    return out


def assemble_cell(cell: CellSpec, roles: CellRoles, plan: CharPlan, vdd: float, events: Sequence[Event],
                  arcs: dict[tuple[int, int], list[EventResult]], caps: dict[str, dict],
                  leak_total: float, leak_states: list[lib.LeakageState], cons: Sequence[ConsPoint],
                  mpw: Sequence[MpwPoint], area: float) -> lib.Cell:
    slews, loads, cs = plan.slews, plan.loads, plan.cons_slews
    n1, n2, nc = len(slews), len(loads), len(cs)
    dly, pwr, psv, con = f"delay_{n1}x{n2}", f"power_{n1}x{n2}", f"passive_{n1}", f"constraint_{nc}x{nc}"
    classes = arc_classes(roles, events)
    V2 = vdd ** 2
    P = roles.pin

    def grid(k, o, what):
        return [[arcs[(i, j)][k].outs[o][what] for j in range(n2)] for i in range(n1)]

    def energy(k):
        vals = []
        for i in range(n1):
            row = []
            for j in range(n2):
                r = arcs[(i, j)][k]
                sub = sum(loads[j] * V2 for (rises, _, _) in r.outs.values() if rises)
                row.append((r.energy - sub) / max(len(r.outs), 1))
            vals.append(row)
        return vals

    timings: dict[str, list[lib.Timing]] = defaultdict(list)
    powers: dict[str, list[lib.InternalPower]] = defaultdict(list)
    for o in roles.outputs:
        for src in roles.inputs:
            kr, kf = classes.get((src, o, True)), classes.get((src, o, False))
            if kr is None and kf is None:
                continue
            k0 = kr if kr is not None else kf
            ttype, sense = arc_kind(roles, src, events[k0].rising, k0 == kr)
            tabs = {}
            if kr is not None:
                tabs["cell_rise"] = _tab(dly, slews, loads, grid(kr, o, 1))
                tabs["rise_transition"] = _tab(dly, slews, loads, grid(kr, o, 2))
            if kf is not None:
                tabs["cell_fall"] = _tab(dly, slews, loads, grid(kf, o, 1))
                tabs["fall_transition"] = _tab(dly, slews, loads, grid(kf, o, 2))
            edges = "start_edge" if ttype != "combinational" else None
            timings[o].append(lib.Timing(P(src), ttype, sense, tabs, sdf_edges=edges))
            powers[o].append(lib.InternalPower(
                P(src), None, _tab(pwr, slews, loads, energy(kr)) if kr is not None else None,
                _tab(pwr, slews, loads, energy(kf)) if kf is not None else None))
    # constraints: one timing group per (constrained pin, timing type)
    tabs_c: dict[tuple[str, str], dict[str, list[list[float]]]] = defaultdict(dict)
    for pt in cons:
        t = tabs_c[(pt.spec.pin, pt.spec.timing_type)].setdefault(pt.spec.table, [[math.nan] * nc for _ in cs])
        t[cs.index(pt.pin_slew)][cs.index(pt.rel_slew)] = pt.value
    for (pin, ttype), tt in tabs_c.items():
        rel = next(pt.spec.related for pt in cons if pt.spec.pin == pin)
        timings[pin].append(lib.Timing(P(rel), ttype, None, {k: _tab(con, cs, cs, v) for k, v in sorted(
            tt.items(), key=lambda kv: kv[0] != "rise_constraint")}, sdf_edges="both_edges"))
    # pulse widths: one min_pulse_width group per pin
    mp: dict[str, dict[str, dict[float, float]]] = defaultdict(dict)
    for m in mpw:
        mp[m.spec.pin].setdefault(m.spec.table, {})[m.slew] = m.value
    for pin, tt in mp.items():
        timings[pin].append(lib.Timing(P(pin), "min_pulse_width", None, {
            k: _tab(f"mpw_constraint_{nc}", cs, None, [[v[s]] for s in cs])
            for k, v in sorted(tt.items(), key=lambda kv: kv[0] != "rise_constraint")}))
    # passive (input-pin) power at the smallest load (no output moves)
    for src in roles.inputs:
        groups: dict[str, dict[bool, list[int]]] = defaultdict(lambda: {True: [], False: []})
        for k, e in enumerate(events):
            r = arcs[(0, 0)][k]
            if e.role == src and r.when:
                groups[r.when][e.rising].append(k)
                groups[""][e.rising].append(k)

        def ptab(ks):
            if not ks:
                return None
            return _tab(psv, slews, None, [[float(np.mean([arcs[(i, 0)][k].energy for k in ks]))]
                                           for i in range(n1)])

        for when in sorted(groups, key=lambda w: (w == "", w)):
            g = groups[when]
            powers[src].append(lib.InternalPower(None, when or None, ptab(g[True]), ptab(g[False])))
    max_tr = max(max(slews), max(cs))
    pins = []
    for src in roles.inputs:
        c = caps[src]
        pins.append(lib.Pin(P(src), "input", 0.5 * (c["rise"] + c["fall"]), c["rise"], c["fall"],
                            clock=(src == roles.gate), max_transition=max_tr, timings=timings[src],
                            internal_power=powers[src], rise_capacitance_range=c.get("rise_range"),
                            fall_capacitance_range=c.get("fall_range")))
    for o in roles.outputs:
        pins.append(lib.Pin(P(o), "output", function="IQ" if o == "q" else "IQN", max_capacitance=max(loads),
                            min_capacitance=min(loads), timings=timings[o], internal_power=powers[o]))
    footprint = cell.liberty_fact("footprint") or cell.name.rsplit("_", 1)[0]
    out = lib.Cell(cell.name, area, leak_total, list(leak_states), pins, footprint=footprint)
    if roles.kind == "latch":
        out.latch = lib.Latch("IQ", "IQN", P("enable"), P("data"))
    else:
        out.ff = lib.FF("IQ", "IQN", P("clock"), P("data"), f"!{P('clear')}" if roles.has("clear") else None)
    return out


def make_library(cells: Sequence[lib.Cell], corner: str) -> lib.Library:
    """A Liberty library of characterized cells at one corner (templates from
    the cells' tables)."""
    c = corner_get(corner)
    L = lib.Library(f"itsel_{corner}", c.vdd, c.temp, 1.0)
    seen: dict[str, lib.Template] = {}
    maxtr = 0.0
    for cell in cells:
        for pin in cell.pins:
            maxtr = max(maxtr, pin.max_transition or 0.0)
            tabs = [tb for t in pin.timings for tb in t.tables.values()]
            tabs += [tb for ip in pin.internal_power for tb in (ip.rise_power, ip.fall_power) if tb]
            for tb in tabs:
                if tb.template in seen:
                    continue
                n = tb.template
                if n.startswith("mpw"):
                    t = lib.Template(n, "lu_table_template", ["constrained_pin_transition"], [tb.index_1])
                elif n.startswith("constraint"):
                    t = lib.Template(n, "lu_table_template", ["constrained_pin_transition",
                                                              "related_pin_transition"],
                                     [tb.index_1, tb.index_2 or []])
                elif n.startswith("delay"):
                    t = lib.Template(n, "lu_table_template", ["input_net_transition",
                                                              "total_output_net_capacitance"],
                                     [tb.index_1, tb.index_2 or []])
                elif n.startswith("power"):
                    t = lib.Template(n, "power_lut_template", ["input_transition_time",
                                                               "total_output_net_capacitance"],
                                     [tb.index_1, tb.index_2 or []])
                else:
                    t = lib.Template(n, "power_lut_template", ["input_transition_time"], [tb.index_1])
                seen[n] = t
    L.templates = list(seen.values())
    L.cells = list(cells)
    L.default_max_transition = maxtr or None
    return L


# ---------------------------------------------------------------------------
# the index-range rule
# ---------------------------------------------------------------------------
def check_index_range(library: lib.Library, slews: Sequence[float] = KIT_SLEWS,
                      loads: Sequence[float] = KIT_LOADS, c_slews: Sequence[float] = KIT_CONS_SLEWS
                      ) -> list[str]:
    """Problems with the tables' reach (empty: none).  Delay, transition and
    power tables must span the kit's slews (0.0186-2.5074 ns) and loads
    (0.001-0.3 pF) with at least MIN_POINTS points a side; constraint tables at
    least MIN_CONS_POINTS x MIN_CONS_POINTS over the constraint slews' span,
    pulse-width tables MIN_CONS_POINTS points; input pins' max_transition is
    the largest slew index of the cell, outputs' max_capacitance the largest
    load index and min_capacitance the smallest."""
    s_lo, s_hi = min(slews), max(slews)
    l_lo, l_hi = min(loads), max(loads)
    c_lo, c_hi = min(c_slews), max(c_slews)
    eps = 1e-9
    bad: list[str] = []

    def spans(idx, lo, hi, n):
        return len(idx) >= n and min(idx) <= lo + eps and max(idx) >= hi - eps

    for cell in library.cells:
        cell_slews: list[float] = []
        cell_loads: list[float] = []
        for pin in cell.pins:
            tabs = [(t.timing_type, k, tb) for t in pin.timings for k, tb in t.tables.items()]
            tabs += [("power", k, tb) for ip in pin.internal_power
                     for k, tb in (("rise_power", ip.rise_power), ("fall_power", ip.fall_power)) if tb]
            for ttype, kind, tb in tabs:
                where = f"{cell.name}/{pin.name} {ttype} {kind}"
                if ttype == "min_pulse_width":
                    if not spans(tb.index_1, c_lo, c_hi, MIN_CONS_POINTS):
                        bad.append(f"{where}: index {tb.index_1} does not span {c_lo}-{c_hi} ns with "
                                   f">= {MIN_CONS_POINTS} points")
                    cell_slews += tb.index_1
                elif kind.endswith("_constraint"):
                    for ax, idx in (("index_1", tb.index_1), ("index_2", tb.index_2 or [])):
                        if not spans(idx, c_lo, c_hi, MIN_CONS_POINTS):
                            bad.append(f"{where}: {ax} {idx} does not span {c_lo}-{c_hi} ns with "
                                       f">= {MIN_CONS_POINTS} points")
                    cell_slews += tb.index_1 + (tb.index_2 or [])
                else:
                    if not spans(tb.index_1, s_lo, s_hi, MIN_POINTS):
                        bad.append(f"{where}: index_1 {tb.index_1} does not span {s_lo}-{s_hi} ns with "
                                   f">= {MIN_POINTS} points")
                    cell_slews += tb.index_1
                    if tb.index_2 is not None or pin.direction == "output":
                        i2 = tb.index_2 or []
                        if not spans(i2, l_lo, l_hi, MIN_POINTS):
                            bad.append(f"{where}: index_2 {i2} does not span {l_lo}-{l_hi} pF with "
                                       f">= {MIN_POINTS} points")
                        cell_loads += i2
        top_s = max(cell_slews) if cell_slews else None
        for pin in cell.pins:
            if pin.direction == "input":
                if top_s is None or pin.max_transition is None or abs(pin.max_transition - top_s) > eps:
                    bad.append(f"{cell.name}/{pin.name}: max_transition {pin.max_transition} is not the "
                               f"largest slew index {top_s}")
            elif pin.direction == "output" and cell_loads:
                if pin.max_capacitance is None or abs(pin.max_capacitance - max(cell_loads)) > eps:
                    bad.append(f"{cell.name}/{pin.name}: max_capacitance {pin.max_capacitance} is not the "
                               f"largest load index {max(cell_loads)}")
                if pin.min_capacitance is None or abs(pin.min_capacitance - min(cell_loads)) > eps:
                    bad.append(f"{cell.name}/{pin.name}: min_capacitance {pin.min_capacitance} is not the "
                               f"smallest load index {min(cell_loads)}")
    return bad
