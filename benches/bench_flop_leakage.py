"""Leakage bench of a flip-flop with an active-low clear (flop_leakage.sp, a DC
sweep): per state, VDD x (cell supply current + the current drawn from every
input source that is high), in pW; the Liberty's cell_leakage_power is
compared with the mean of the states."""
from __future__ import annotations

from bench_common import template  # loaded by bench.py

# (state k, clock, data, clear, q) of flop_leakage.sp, and the input changes
# (role, level, s at which the change starts) that lead from state k-1 to k.
# A change takes 0.2 of s; states are read at s = k - 0.1.
STATES = ((1, 0, 0, 0, 0), (2, 0, 1, 0, 0), (3, 1, 1, 0, 0), (4, 1, 0, 0, 0), (5, 1, 0, 1, 0),
          (6, 0, 0, 1, 0), (7, 0, 1, 1, 0), (8, 1, 1, 1, 1), (9, 1, 0, 1, 1), (10, 0, 1, 1, 1),
          (11, 0, 0, 1, 1), (12, 1, 1, 1, 0))
CHANGES = {2: [("data", 1, 1.0)], 3: [("clock", 1, 2.0)], 4: [("data", 0, 3.0)], 5: [("clear", 1, 4.0)],
           6: [("clock", 0, 5.0)], 7: [("data", 1, 6.0)], 8: [("clock", 1, 7.0)], 9: [("data", 0, 8.0)],
           10: [("data", 1, 9.0), ("clock", 0, 9.4)], 11: [("data", 0, 10.0)],
           12: [("clock", 1, 11.0), ("data", 1, 11.4)]}
ROLES = ("clock", "data", "clear")
# steps of the DC sweep's control voltage, tried in turn until the cell keeps
# every state (a coarse step can let the continuation jump to the other value)
DC_STEPS = (0.002, 0.001, 0.0005)


def _pwl(role: str, v: float) -> str:
    """pwl(v(s), ...) points of one input: its level in state 1, then each change."""
    i = 1 + ROLES.index(role)
    lv = STATES[0][i]
    pts = [(0.0, lv)]
    for k in sorted(CHANGES):
        for r, new, s0 in CHANGES[k]:
            if r == role:
                pts += [(s0, lv), (s0 + 0.2, new)]
                lv = new
    pts.append((len(STATES), lv))
    return ", ".join(f"{s:g},{x * v:g}" for s, x in pts)


def leakage_deck(c, step: float) -> str:
    v = c.vdd
    m = []
    for k, *_ in STATES:
        at = k - 0.1
        m += [f".meas dc i{k} find i(vvdd) at={at:g}", f".meas dc ic{k} find i(vcm) at={at:g}",
              f".meas dc id{k} find i(vdm) at={at:g}", f".meas dc ir{k} find i(vrm) at={at:g}",
              f".meas dc q{k} find v(q) at={at:g}"]
    states = "; ".join(f"{k}: c={cc} d={dd} r={rr} (q={qq})" for k, cc, dd, rr, qq in STATES)
    return template("flop_leakage.sp").substitute(
        c.common() | {"STEP": f"{step:g}", "SEND": f"{len(STATES):g}", "STATES": states,
                      "C_PWL": _pwl("clock", v), "D_PWL": _pwl("data", v), "R_PWL": _pwl("clear", v),
                      "MEAS": "\n".join(m)})


def measure_leakage(c) -> tuple[dict[str, float], dict[str, dict[str, int]], dict[str, float]]:
    """(values {'leakage@<state>': pW}, states {key: {pin: level}}, the VDD-only
    figures {key: pW} for the record)."""
    from itsel.errors import ItselError

    v = c.vdd
    for n, step in enumerate(DC_STEPS):
        m = c.run(leakage_deck(c, step), f"leakage_{n}")
        absent = [f"{x}{k}" for k, *_ in STATES for x in ("i", "ic", "id", "ir", "q") if f"{x}{k}" not in m]
        if absent:
            raise ItselError(f"flop leakage bench: ngspice measured no {', '.join(absent)}")
        wrong = [k for k, _, _, _, q in STATES if (m[f"q{k}"] > 0.5 * v) != bool(q)]
        if not wrong:
            break
    else:
        raise ItselError(f"flop leakage bench: the output is not at the state's level in state(s) "
                         f"{', '.join(map(str, wrong))} with every DC step {DC_STEPS}")
    values, states, vdd_only = {}, {}, {}
    for k, cc, dd, rr, qq in STATES:
        i = -m[f"i{k}"]  # into the cell from VDD
        for lv, src in ((cc, "ic"), (dd, "id"), (rr, "ir")):
            if lv:
                i += m[f"{src}{k}"]  # into the cell from that input's source (0 V probe in series)
        key = f"leakage@{k}"
        values[key] = i * v * 1e12
        vdd_only[key] = -m[f"i{k}"] * v * 1e12
        states[key] = {c.clock: cc, c.data: dd, c.clear: rr, c.q: qq} | (
            {c.role_pin["qn"]: 1 - qq} if c.has("qn") else {})
    return values, states, vdd_only
