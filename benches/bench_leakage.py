"""Leakage bench (leakage.sp, a DC sweep): per state, VDD x (cell supply
current + the current drawn from every input source that is high), in pW; the
Liberty's cell_leakage_power is compared with the mean of the states."""
from __future__ import annotations

from bench_common import template  # loaded by bench.py

# (slot, data, enable, output) of leakage.sp
STATES = ((1, 0, 1, 0), (2, 0, 0, 0), (3, 1, 0, 0), (4, 1, 1, 1), (5, 1, 0, 1), (6, 0, 0, 1))
# steps of the DC sweep's control voltage, tried in turn until the latch keeps
# every state (a coarse step can let the continuation jump to the other value)
DC_STEPS = (0.002, 0.001, 0.0005)


def measure_leakage(c) -> tuple[dict[str, float], dict[str, dict[str, int]], dict[str, float]]:
    """(values {'leakage@<slot>': pW}, states {key: {pin: level}}, the VDD-only
    figures {key: pW} for the record)."""
    from itsel.errors import ItselError

    v = c.vdd
    for n, step in enumerate(DC_STEPS):
        m = c.run(template("leakage.sp").substitute(c.common() | {"STEP": f"{step:g}"}), f"leakage_{n}")
        wrong = [k for k, d, g, q in STATES if (m[f"q{k}"] > 0.5 * v) != bool(q)]
        if not wrong:
            break
    else:
        raise ItselError(f"leakage bench: the output is not at the state's level in slot(s) "
                         f"{', '.join(map(str, wrong))} with every DC step {DC_STEPS}")
    values, states, vdd_only = {}, {}, {}
    for k, d, g, q in STATES:
        i = -m[f"i{k}"]  # into the cell from VDD
        if d:
            i += m[f"id{k}"]  # into the cell from the data source (0 V probe in series)
        if g:
            i += m[f"ig{k}"]
        key = f"leakage@{k}"
        values[key] = i * v * 1e12
        vdd_only[key] = -m[f"i{k}"] * v * 1e12
        states[key] = {c.data: d, c.enable: g, c.q: q}
    return values, states, vdd_only
