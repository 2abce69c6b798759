"""Leakage bench (leakage.sp, a DC sweep): per state, VDD x (cell supply
current + the current drawn from every input source that is high), in pW; the
Liberty's cell_leakage_power is compared with the mean of the states."""
from __future__ import annotations

from bench_common import template  # loaded by bench.py

# (slot, data, enable, output) of leakage.sp
STATES = ((1, 0, 1, 0), (2, 0, 0, 0), (3, 1, 0, 0), (4, 1, 1, 1), (5, 1, 0, 1), (6, 0, 0, 1))


def measure_leakage(c) -> tuple[dict[str, float], dict[str, dict[str, int]], dict[str, float]]:
    """(values {'leakage@<slot>': pW}, states {key: {pin: level}}, the VDD-only
    figures {key: pW} for the record)."""
    from itsel.errors import ItselError

    m = c.run(template("leakage.sp").substitute(c.common()), "leakage")
    v = c.vdd
    values, states, vdd_only = {}, {}, {}
    for k, d, g, q in STATES:
        if (m[f"q{k}"] > 0.5 * v) != bool(q):
            raise ItselError(f"leakage bench: the output is {m[f'q{k}']:.3g} V in slot {k}, "
                             f"not at level {q}")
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
