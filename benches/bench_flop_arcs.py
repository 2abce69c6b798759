"""Arc bench of a flip-flop with an active-low clear (flop_arc.sp): clock->q
and clear->q delays and transitions, internal energies, function facts and
the delay-equivalent pin capacitance of the clock, data and clear pins, at
one fixed driver chain and one load.

Definitions (the kit Liberty's, as in bench_arcs.py for the latch):
  * delay: 50 % of the input pin to 50 % of the output; transition: the
    output's 20-80 % time; the Liberty is looked up at the 20-80 % time of the
    input edge measured at the pin and at the bench's load.
  * the clear arc (timing_type clear): q falls as the clear pin falls.  The
    bench clears the cell twice, once with the clock high (slot 14) and once
    with it low (slot 23); the figure is the one with the clock high
    (CLEAR_SLOT), the other is kept in the record (extra).
  * internal energy of an event (pJ): the supply energy over the event's slot
    (0.1 slot before to 0.88 after) minus the quiescent share (the current
    averaged over the window's last 0.1 slot, times its length), minus
    C_load VDD^2 for every output that rises (q's load, or the complementary
    output's QN_LOAD_PF).  The Liberty's figure of an output event is the sum
    over the outputs that switch of their internal_power entries of that
    related pin (STA's sum); input-pin (passive) energies: no output moves.
  * pin capacitance: the delay-equivalent capacitor (bench_arcs.py, with two
    more references up to 40 fF); rise/fall: the mean over the pin's edges
    in operation (a pin other than the clear: its edges with the clear
    released; the clear: all its edges); the extremes over every edge of the
    pin in the sequence, in clear too, are kept (_min, _max) for the
    Liberty's capacitance ranges.
"""
from __future__ import annotations

import math
from string import Template

import bench_arcs  # the latch's reference capacitors
from bench_common import QN_LOAD_PF, SRC_RAMP_NS, steps, template  # loaded by bench.py

# (slot, role of the switching pin, new level).  See flop_arc.sp for what each does.
EVENTS = ((1, "clear", 1), (2, "data", 1), (3, "clock", 1), (4, "data", 0), (5, "clock", 0), (6, "clock", 1),
          (7, "clock", 0), (8, "clock", 1), (9, "data", 1), (10, "clock", 0), (11, "clock", 1), (12, "clock", 0),
          (13, "clock", 1), (14, "clear", 0), (15, "clock", 0), (16, "clock", 1), (17, "data", 0),
          (18, "clear", 1), (19, "clock", 0), (20, "data", 1), (21, "clock", 1), (22, "clock", 0),
          (23, "clear", 0), (24, "clear", 1), (25, "clear", 0), (26, "data", 0))
N_SLOTS = 27
START = {"clock": 0, "data": 0, "clear": 0}  # the DC levels (cleared: q = 0)
# q after each slot as the function of a rising-edge flip-flop with an active-low clear gives it
EXPECTED_Q = {0: 0, 1: 0, 2: 0, 3: 1, 4: 1, 5: 1, 6: 0, 7: 0, 8: 0, 9: 0, 10: 0, 11: 1, 12: 1, 13: 1, 14: 0,
              15: 0, 16: 0, 17: 0, 18: 0, 19: 0, 20: 0, 21: 1, 22: 1, 23: 0, 24: 0, 25: 0, 26: 0}
CLEAR_SLOT = 14  # the clear arc's figure: clock high
CLEAR_SLOT_CLOCK_LOW = 23
# output arcs: slot -> (related role, q's edge)
ARC_SLOTS = {3: ("clock", "rise"), 6: ("clock", "fall"), CLEAR_SLOT: ("clear", "fall"),
             CLEAR_SLOT_CLOCK_LOW: ("clear", "fall")}
FIGURE_SLOTS = (3, 6, CLEAR_SLOT)
REPEATS = (11, 21)  # q rises again on the clock: neither a figure nor a passive event
# reference capacitors of the delay-equivalent pin capacitance (fF, on top of the chain's own): the latch's,
# and more above them (an extracted flip-flop's clear pin loads its driver with about 22 fF)
REF_FF = bench_arcs.REF_FF + (30.0, 40.0)
NET = {"clock": "c", "data": "d", "clear": "r"}
PROBE = {"clock": "vpc", "data": "vpd", "clear": "vpr"}
SRC = {"clock": "sc", "data": "sd", "clear": "sr"}


def _levels(role: str, T: float) -> list[tuple[float, int]]:
    return [(k * T, lv) for k, r, lv in EVENTS if r == role]


def arc_deck(c, chain_pf: float, load_pf: float, T: float, tmax_ps: float, refs: bool) -> str:
    s = c.common()
    v = c.vdd
    s.update({"C_PWL": steps(START["clock"], _levels("clock", T), v),
              "D_PWL": steps(START["data"], _levels("data", T), v),
              "R_PWL": steps(START["clear"], _levels("clear", T), v),
              "CHAIN_PF": f"{chain_pf:g}", "LOAD_PF": f"{load_pf:g}", "QN_LOAD_PF": f"{QN_LOAD_PF:g}",
              "QN_LOAD": f"Cqn qn 0 {QN_LOAD_PF:g}p" if c.has("qn") else "* no complementary output",
              "T": f"{T:g}", "RAMP_NS": f"{SRC_RAMP_NS:g}", "TEND": f"{N_SLOTS * T:g}", "TMAX": f"{tmax_ps:g}"})
    ref_lines = []
    if refs:
        for role, n in NET.items():
            for j, cf in enumerate(REF_FF):
                ref_lines += [f"X{n}rc{j} {SRC[role]} {n}r{j} vdrv bchain",
                              f"C{n}r{j} {n}r{j} 0 {chain_pf * 1e3 + cf:g}f"]
    s["REFS"] = "\n".join(ref_lines)
    m = []
    for k, role, lv in EVENTS:
        pin = NET[role]
        t0 = (k - 0.1) * T
        e = "rise" if lv else "fall"
        a, b = ("VL", "VU") if lv else ("VU", "VL")
        m.append(f".meas tran s{k} trig v({pin}) val=${a} td={t0:g}n {e}=1 targ v({pin}) val=${b} td={t0:g}n {e}=1")
        m.append(f".meas tran p{k} when v({pin})=$VH td={t0:g}n {e}=1")
        m.append(f".meas tran qa{k} find v(q) at={(k - 0.02) * T:g}n")
        m.append(f".meas tran e{k} integ i(vvdd) from={(k - 0.1) * T:g}n to={(k + 0.88) * T:g}n")
        m.append(f".meas tran iq{k} avg i(vvdd) from={(k + 0.78) * T:g}n to={(k + 0.88) * T:g}n")
        if k in ARC_SLOTS:
            oe = ARC_SLOTS[k][1]
            oa, ob = ("VL", "VU") if oe == "rise" else ("VU", "VL")
            m.append(f".meas tran o{k} when v(q)=$VH td={t0:g}n {oe}=1")
            m.append(f".meas tran ot{k} trig v(q) val=${oa} td={t0:g}n {oe}=1 "
                     f"targ v(q) val=${ob} td={t0:g}n {oe}=1")
        if refs:
            for j in range(len(REF_FF)):
                m.append(f".meas tran r{k}_{j} when v({pin}r{j})=$VH td={t0:g}n {e}=1")
    m.append(f".meas tran qa{N_SLOTS} find v(q) at={(N_SLOTS - 0.02) * T:g}n")
    s["MEAS"] = Template("\n".join(m)).substitute(s)  # the levels ($VH, $VL, $VU)
    return template("flop_arc.sp").substitute(s)


def _state_before(k: int) -> dict[str, int]:
    """Levels of the inputs (by role) just before slot k."""
    st = dict(START)
    for kk, role, lv in EVENTS:
        if kk >= k:
            break
        st[role] = lv
    return st


def _outputs(c, q: int) -> dict[str, int]:
    """The output pins' levels for q (the complementary output when there is one)."""
    return {c.q: q} | ({c.role_pin["qn"]: 1 - q} if c.has("qn") else {})


def measure_arcs(c, chain_pf: float, load_pf: float, T: float, tmax_ps: float, tag: str,
                 refs: bool = False) -> dict:
    """One arc deck (with the pin-capacitance references when ``refs``);
    returns {'values', 'at', 'states', 'facts', 'raw', 'extra'} with figure keys
    '<q><-<clock>.cell_rise', '<q><-<clear>.cell_fall', '<pin>.rise_power@<slot>',
    '<pin>.rise_capacitance' ... (pin names of the cell)."""
    from itsel.errors import ItselError

    m = c.run(arc_deck(c, chain_pf, load_pf, T, tmax_ps, refs), f"arc_{tag}")
    v = c.vdd
    nan = math.nan
    g = lambda key: m.get(key, nan)  # noqa: E731  (a missing figure is NaN: its cross-check row fails)
    pin_of = {"data": c.data, "clock": c.clock, "clear": c.clear}
    absent = [f"qa{k}" for k in range(1, N_SLOTS + 1) if f"qa{k}" not in m]
    if absent:  # the output levels decide the facts: never read a missing one as low
        raise ItselError(f"flop arc bench {tag}: ngspice measured no {', '.join(absent)} (the output level "
                         f"before each slot) in {c.run_dir / f'arc_{tag}'}: the facts cannot be decided")
    hi = {k: m[f"qa{k}"] > 0.5 * v for k in range(1, N_SLOTS + 1)}
    values, at, states, extra = {}, {}, {}, {}
    for k, role, lv in EVENTS:
        rel = pin_of[role]
        slew = g(f"s{k}") * 1e9
        e_int = -v * (g(f"e{k}") - g(f"iq{k}") * 0.98 * T * 1e-9)  # J
        st = _state_before(k)
        q_after = int(hi[k + 1])
        if k in ARC_SLOTS:
            _, oe = ARC_SLOTS[k]
            base = f"{c.q}<-{rel}"
            if oe == "rise":
                e_int -= load_pf * 1e-12 * v * v
            elif c.has("qn"):
                e_int -= QN_LOAD_PF * 1e-12 * v * v
            figs = {f"{base}.cell_{oe}": (g(f"o{k}") - g(f"p{k}")) * 1e9,
                    f"{base}.{oe}_transition": g(f"ot{k}") * 1e9, f"{base}.{oe}_power": e_int * 1e12}
            if k in FIGURE_SLOTS:
                values.update(figs)
                at.update({key: (slew, load_pf) for key in figs})
            else:
                extra.update({f"{key}~slot{k}": (val, (slew, load_pf)) for key, val in figs.items()})
        elif k not in REPEATS:
            key = f"{rel}.{'rise' if lv else 'fall'}_power@{k}"
            values[key] = e_int * 1e12
            at[key] = (slew,)
            # the state the Liberty's when-condition describes: the other inputs, the outputs
            # (unchanged by a passive event)
            states[key] = {pin_of[r]: st[r] for r in ("data", "clock", "clear") if r != role} | _outputs(c, q_after)
    facts = _facts(hi)
    raw = {"m": m, "hi": hi}
    if refs:
        caps: dict[tuple[str, str], list[float]] = {}
        in_op: dict[tuple[str, str], list[float]] = {}  # the edges with the clear released (module doc)
        for k, role, lv in EVENTS:
            cf = bench_arcs.delay_equivalent(g(f"p{k}"), [g(f"r{k}_{j}") for j in range(len(REF_FF))], REF_FF)
            caps.setdefault((pin_of[role], "rise" if lv else "fall"), []).append(cf)
            if role == "clear" or _state_before(k)["clear"] == 1:
                in_op.setdefault((pin_of[role], "rise" if lv else "fall"), []).append(cf)
            raw.setdefault("cap_edges", []).append((k, pin_of[role], lv, cf))
        for (pin, e), xs in caps.items():
            ys = in_op.get((pin, e), [nan])
            values[f"{pin}.{e}_capacitance"] = sum(ys) / len(ys) * 1e-3  # pF (NaN if an edge has none)
            values[f"{pin}.{e}_capacitance_min"] = min(xs) * 1e-3 if all(map(math.isfinite, xs)) else nan
            values[f"{pin}.{e}_capacitance_max"] = max(xs) * 1e-3 if all(map(math.isfinite, xs)) else nan
        for pin in pin_of.values():
            values[f"{pin}.capacitance"] = 0.5 * (values[f"{pin}.rise_capacitance"]
                                                  + values[f"{pin}.fall_capacitance"])
    return {"values": values, "at": at, "states": states, "facts": facts, "raw": raw, "extra": extra}


def _facts(hi: dict[int, bool]) -> dict[str, str]:
    # slot k changes the output if the level after it (sampled before slot k+1)
    # differs from the level before it (sampled before slot k)
    changed = {k: hi[k + 1] != hi[k] for k, _, _ in EVENTS}
    of = lambda role, lv: [k for k, r, x in EVENTS if r == role and x == lv]  # noqa: E731
    rises, falls = of("clock", 1), of("clock", 0)
    on_rise = any(changed[k] for k in rises)
    on_fall = any(changed[k] for k in falls)
    facts = {"clock.timing_type": ("rising_edge" if on_rise and not on_fall else
                                   "falling_edge" if on_fall and not on_rise else "none")}
    facts["data.arc"] = "none" if not any(changed[k] for k in of("data", 1) + of("data", 0)) else "present"
    clr_f = [k for k in of("clear", 0) if changed[k]]
    clr_r = [k for k in of("clear", 1) if changed[k]]
    if clr_f and not clr_r and all(not hi[k + 1] for k in clr_f):
        facts["clear.timing_type"], facts["clear.timing_sense"] = "clear", "positive_unate"
    elif clr_f and not clr_r and all(hi[k + 1] for k in clr_f):
        facts["clear.timing_type"], facts["clear.timing_sense"] = "preset", "negative_unate"
    else:
        facts["clear.timing_type"], facts["clear.timing_sense"] = "none", "none"
    # the clear holds q against a capturing clock edge (slot 16: d = 1, clear low)
    facts["clear.overrides_clock"] = "yes" if not changed[16] and not hi[17] else "no"
    facts["constraint_edge"] = {"rising_edge": "rising", "falling_edge": "falling"}.get(
        facts["clock.timing_type"], "none")
    # every slot's output level as a flip-flop with an active-low clear gives it
    facts["function"] = "as expected" if all(hi[k + 1] == bool(EXPECTED_Q[k]) for k, _, _ in EVENTS) else \
        "differs at slot(s) " + ",".join(str(k) for k, _, _ in EVENTS if hi[k + 1] != bool(EXPECTED_Q[k]))
    return facts
