"""Arc bench (arc.sp): delays, transitions, internal energies, function facts
and the delay-equivalent pin capacitance of a latch, at one fixed driver
chain and one load.

Definitions (the kit Liberty's):
  * delay: 50 % of the input pin to 50 % of the output; transition: the
    output's 20-80 % time; the Liberty is looked up at the 20-80 % time of the
    input edge measured at the pin and at the bench's load.
  * internal energy of an event (pJ): the energy drawn from the cell's supply
    over the event's slot (from 0.1 slot before the event to 0.88 after),
    minus the quiescent share (the current averaged over the window's last
    0.1 slot, times its length), minus C_load VDD^2 when the output rises (the
    load's energy, which STA counts as switching power).  Output arcs: the
    output switches; input-pin (passive) energies: it does not.
  * pin capacitance: the delay-equivalent capacitor.  Copies of the same driver
    chain drive plain capacitors; the pin's capacitance on an edge is the
    capacitor at which a copy's 50 % time equals the pin's (interpolated
    between the copies, piecewise linear).  rise / fall: the mean over the
    pin's rising / falling edges in the bench.
"""
from __future__ import annotations

import math
from string import Template

from bench_common import SRC_RAMP_NS, steps, template  # loaded by bench.py (registered in sys.modules)

# (slot, role of the switching pin, new level).  See arc.sp for what each does.
EVENTS = ((1, "enable", 0), (2, "data", 1), (3, "enable", 1), (4, "data", 0), (5, "data", 1),
          (6, "enable", 0), (7, "data", 0), (8, "enable", 1), (9, "enable", 0), (10, "enable", 1),
          (11, "data", 1), (12, "enable", 0), (13, "enable", 1))
N_SLOTS = 14
# output arcs: slot -> (related role, output edge)
ARC_SLOTS = {3: ("enable", "rise"), 8: ("enable", "fall"), 5: ("data", "rise"), 4: ("data", "fall")}
REPEATS = (11,)  # the output switches again (data rises, enable high): not a figure
# reference capacitors of the delay-equivalent pin capacitance (fF, on top of the chain's own)
REF_FF = (0.0, 1.0, 2.0, 3.0, 4.5, 6.5, 9.0, 12.0, 16.0, 22.0)
NET = {"data": "d", "enable": "g"}
PROBE = {"data": "vpd", "enable": "vpg"}


def _levels(role: str, T: float) -> list[tuple[float, int]]:
    return [(k * T, lv) for k, r, lv in EVENTS if r == role]


def arc_deck(c, chain_pf: float, load_pf: float, T: float, tmax_ps: float, refs: bool) -> str:
    s = c.common()
    v = c.vdd
    s.update({"G_PWL": steps(1, _levels("enable", T), v),
              "D_PWL": steps(0, _levels("data", T), v),
              "CHAIN_PF": f"{chain_pf:g}", "LOAD_PF": f"{load_pf:g}", "T": f"{T:g}",
              "RAMP_NS": f"{SRC_RAMP_NS:g}", "TEND": f"{N_SLOTS * T:g}", "TMAX": f"{tmax_ps:g}"})
    ref_lines = []
    if refs:
        for role, n in NET.items():
            src = "sd" if role == "data" else "sg"
            for j, cf in enumerate(REF_FF):
                ref_lines += [f"X{n}rc{j} {src} {n}r{j} vdrv bchain",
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
        m.append(f".meas tran c{k} integ i({PROBE[role]}) from={(k - 0.1) * T:g}n to={(k + 0.88) * T:g}n")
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
    return template("arc.sp").substitute(s)


def _state_before(k: int) -> dict[str, int]:
    """Levels of d and g just before slot k (q from the bench itself)."""
    st = {"data": 0, "enable": 1}
    for kk, role, lv in EVENTS:
        if kk >= k:
            break
        st[role] = lv
    return st


def delay_equivalent(t_pin: float, t_refs: list[float], refs_ff=REF_FF) -> float:
    """Capacitor (fF, on top of the chain's) whose 50 % time equals the pin's:
    piecewise-linear interpolation in the references ``refs_ff`` (nan outside them)."""
    pts = [(cf, t) for cf, t in zip(refs_ff, t_refs) if t is not None and math.isfinite(t)]
    for (c0, t0), (c1, t1) in zip(pts, pts[1:]):
        if min(t0, t1) <= t_pin <= max(t0, t1) and t1 != t0:
            return c0 + (t_pin - t0) * (c1 - c0) / (t1 - t0)
    return math.nan


def measure_arcs(c, chain_pf: float, load_pf: float, T: float, tmax_ps: float, tag: str,
                 refs: bool = False) -> dict:
    """One arc deck (with the pin-capacitance references when ``refs``);
    returns {'values', 'at', 'states', 'facts', 'raw'} with figure keys
    '<q><-<rel>.cell_rise', '<pin>.rise_power@<slot>', '<pin>.rise_capacitance'
    ... (pin names of the cell; see bench.py)."""
    m = c.run(arc_deck(c, chain_pf, load_pf, T, tmax_ps, refs), f"arc_{tag}")
    v = c.vdd
    nan = math.nan
    g = lambda key: m.get(key, nan)  # noqa: E731  (a missing figure is NaN: its cross-check row fails)
    pin_of = {"data": c.data, "enable": c.enable}
    values, at, states = {}, {}, {}
    absent = [f"qa{k}" for k in range(1, N_SLOTS + 1) if f"qa{k}" not in m]
    if absent:  # the output levels decide the facts (edge, sense): never read a missing one as low
        from itsel.errors import ItselError

        raise ItselError(f"arc bench {tag}: ngspice measured no {', '.join(absent)} (the output level before "
                         f"each slot) in {c.run_dir / f'arc_{tag}'}: the facts cannot be decided")
    hi = {k: m[f"qa{k}"] > 0.5 * v for k in range(1, N_SLOTS + 1)}
    for k, role, lv in EVENTS:
        rel = pin_of[role]
        slew = g(f"s{k}") * 1e9
        e_int = -v * (g(f"e{k}") - g(f"iq{k}") * 0.98 * T * 1e-9)  # J
        st = _state_before(k)
        q_after = int(hi[k + 1])
        if k in ARC_SLOTS:
            _, oe = ARC_SLOTS[k]
            base = f"{c.q}<-{rel}"
            values[f"{base}.cell_{oe}"] = (g(f"o{k}") - g(f"p{k}")) * 1e9
            values[f"{base}.{oe}_transition"] = g(f"ot{k}") * 1e9
            if oe == "rise":
                e_int -= load_pf * 1e-12 * v * v
            values[f"{base}.{oe}_power"] = e_int * 1e12
            for key in (f"{base}.cell_{oe}", f"{base}.{oe}_transition", f"{base}.{oe}_power"):
                at[key] = (slew, load_pf)
        elif k not in REPEATS:
            key = f"{rel}.{'rise' if lv else 'fall'}_power@{k}"
            values[key] = e_int * 1e12
            at[key] = (slew,)
            # the state the Liberty's when-condition describes: the other pins,
            # the output (unchanged by a passive event)
            states[key] = {pin_of[r]: st[r] for r in ("data", "enable") if r != role} | {c.q: q_after}
    facts = _facts(hi)
    raw = {"m": m, "hi": hi}
    if refs:
        caps: dict[tuple[str, str], list[float]] = {}
        for k, role, lv in EVENTS:
            cf = delay_equivalent(g(f"p{k}"), [g(f"r{k}_{j}") for j in range(len(REF_FF))])
            caps.setdefault((pin_of[role], "rise" if lv else "fall"), []).append(cf)
            raw.setdefault("cap_edges", []).append((k, pin_of[role], lv, cf, abs(g(f"c{k}")) / v * 1e15))
        for (pin, e), xs in caps.items():
            values[f"{pin}.{e}_capacitance"] = sum(xs) / len(xs) * 1e-3  # pF
        for pin in pin_of.values():
            values[f"{pin}.capacitance"] = 0.5 * (values[f"{pin}.rise_capacitance"]
                                                  + values[f"{pin}.fall_capacitance"])
    return {"values": values, "at": at, "states": states, "facts": facts, "raw": raw}


def _facts(hi: dict[int, bool]) -> dict[str, str]:
    # slot k changes the output if the level after it (sampled before slot k+1)
    # differs from the level before it
    changed = {k: hi[k + 1] != hi[k] for k, _, _ in EVENTS}
    en_fall = [k for k, r, lv in EVENTS if r == "enable" and lv == 0]
    g_rise_changes = changed[3] and changed[8]
    g_fall_changes = any(changed[k] for k in en_fall)
    passive_g_rise = not changed[10] and not changed[13]
    facts = {"enable.timing_type": ("rising_edge" if g_rise_changes and passive_g_rise and not g_fall_changes
                                    else "falling_edge" if g_fall_changes and not g_rise_changes else "none")}
    d_fall_q_fall = changed[4] and not hi[5]
    d_rise_q_rise = changed[5] and hi[6]
    d_fall_q_rise = changed[4] and hi[5]
    d_rise_q_fall = changed[5] and not hi[6]
    facts["data.timing_sense"] = ("positive_unate" if d_fall_q_fall and d_rise_q_rise else
                                  "negative_unate" if d_fall_q_rise and d_rise_q_fall else "none")
    held = not changed[2] and not changed[7]
    facts["constraint_edge"] = "falling" if held and not g_fall_changes else "none"
    return facts
