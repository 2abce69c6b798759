"""Setup / hold (constraint.sp) and minimum enable pulse width (mpw.sp) of a
latch, by bisection with a fixed number of trials.

Definitions (the Liberty's; offsets and widths measured at the pins):
  * setup (setup_falling): the smallest t50(enable fall) - t50(data) at which
    the output reaches the new data value and its data->output delay is at
    most 10 % over the transparent delay (enable held high, same driver and
    load), 4.8 fF on the output.
  * hold (hold_falling): the smallest t50(data) - t50(enable fall) at which the
    output moves by less than 10 % of VDD.
  * rise_constraint: data rising; fall_constraint: data falling; looked up at
    (data slew, enable slew) as measured at the pins.
  * min_pulse_width (enable high): the narrowest enable pulse, t50 of its rise
    to t50 of its fall at the pin, after which every storage node of the cell
    data and the output are within 10 % of VDD of the new value, and the
    output's 50 % crossing comes at most MPW_PUSHOUT (20 %) later after the
    pulse's rise than after a wide pulse (the span); the larger of the
    write-1 and write-0 figures, the mid-point of the last failing and
    passing widths.  A netlist without a storage node's name, a trial without
    one of its measurements, a reference pulse that does not write, or no
    bracket raises MpwBenchError: the check is never dropped or left NaN.  A pulse that does not
    reach FULL_SWING of VDD at the pin is no full-swing pulse and fails (the
    kit's figures at slews from 0.5 ns on are the full-swing triangle's width,
    about slew / 0.6).
"""
from __future__ import annotations

import math
from pathlib import Path

from bench_common import BISECT_STEPS, SRC_RAMP_NS, pwl, template  # loaded by bench.py
from itsel.errors import ItselError

PUSHOUT = 0.10
GLITCH = 0.10
FULL_SWING = 0.90  # an enable pulse must reach this fraction of VDD at the pin
MPW_PUSHOUT = 0.20  # the output's delay after the pulse's rise, over a wide pulse's


class MpwBenchError(ItselError):
    """The pulse-width bench cannot make its check: a storage node, a
    measurement, a writing reference pulse or a bracket missing."""


def constraint_trial(c, kind: str, d_rise: bool, offset: float, name: str, chain_pf: float, T: float,
                     tmax_ps: float, g_falls: bool = True, load_pf: float = 0.0048) -> dict[str, float]:
    """offset (ns, at the sources): setup = how long d switches before g falls; hold = after."""
    t0 = 0.6 * T
    lead = offset if kind == "setup" else -offset
    td, tg = (t0, t0 + lead) if lead >= 0 else (t0 - lead, t0)
    if not g_falls:
        tg = 1e4
    r = SRC_RAMP_NS
    tend = max(td, tg if g_falls else td) + T
    s = c.common()
    v = c.vdd
    s.update({"TG0": f"{tg:.6g}", "TG1": f"{tg + r:.6g}", "TD0": f"{td:.6g}", "TD1": f"{td + r:.6g}",
              "DOLD": f"{0 if d_rise else v:g}", "DNEW": f"{v if d_rise else 0:g}",
              "DDIR": "rise" if d_rise else "fall", "DA": s["VL"] if d_rise else s["VU"],
              "DB": s["VU"] if d_rise else s["VL"], "TEND": f"{tend:.6g}", "TQ": f"{tend - 0.02:.6g}",
              "TW": f"{min(td, tg) - 0.05:.6g}", "LOAD_PF": f"{load_pf:g}", "CHAIN_PF": f"{chain_pf:g}",
              "TMAX": f"{tmax_ps:g}"})
    return c.run(template("constraint.sp").substitute(s), name)


def _passes(c, kind: str, d_rise: bool, m: dict, d_ref: float) -> tuple[bool, float]:
    v = c.vdd
    if kind == "setup":
        off = (m["tg50"] - m["td50"]) * 1e9
        final_ok = m["qend"] > (1 - GLITCH) * v if d_rise else m["qend"] < GLITCH * v
        in_time = "tq50" in m and (m["tq50"] - m["td50"]) * 1e9 <= (1 + PUSHOUT) * d_ref
        return final_ok and in_time, off
    off = (m["td50"] - m["tg50"]) * 1e9
    moved = m["qmax"] if d_rise else v - m["qmin"]
    return moved <= GLITCH * v, off


def measure_constraint(c, kind: str, d_rise: bool, chain_pf: float, T: float, span: float,
                       tmax_ps: float, tag: str) -> tuple[float, tuple]:
    """(figure ns, (data slew, enable slew) ns): BISECT_STEPS trials on the
    source offset over [-span, span] ns."""
    ref = constraint_trial(c, "setup", d_rise, 0.0, f"{tag}_{kind}_{int(d_rise)}_ref", chain_pf, T, tmax_ps,
                           g_falls=False)
    d_ref = (ref["tq50"] - ref["td50"]) * 1e9
    lo, hi = -span, span
    last_pass = last_fail = None
    slews = (math.nan, math.nan)
    for k in range(BISECT_STEPS):
        mid = 0.5 * (lo + hi)
        m = constraint_trial(c, kind, d_rise, mid, f"{tag}_{kind}_{int(d_rise)}_{k:02d}", chain_pf, T, tmax_ps)
        ok, off = _passes(c, kind, d_rise, m, d_ref)
        slews = (m["d_slew"] * 1e9, m["g_slew"] * 1e9)
        if ok:
            hi, last_pass = mid, off
        else:
            lo, last_fail = mid, off
    if last_pass is None or last_fail is None:
        return math.nan, slews
    return 0.5 * (last_pass + last_fail), slews


# ---------------------------------------------------------------------------
# minimum enable pulse width
# ---------------------------------------------------------------------------
def storage_netlist(c) -> tuple[Path, list[str]]:
    """The netlist with the cell's storage nodes as extra wrapper ports (own
    file), and those nodes.  A netlist that lacks one of them by name (or
    cannot be wrapped with them) raises MpwBenchError naming it."""
    from itsel.sim.netlist import prepare_netlist

    nodes = list(c.cell.storage_nodes)
    inc = c.run_dir / "bench_netlist_storage.spice"
    try:
        text = prepare_netlist(c.netlist, c.cell, expose=nodes)
    except ItselError as e:
        raise MpwBenchError(f"mpw bench: the storage nodes {', '.join(nodes)} of the cell data cannot be "
                            f"exposed in {c.netlist}: {e}") from e
    if not inc.is_file():
        inc.write_text(text)
    return inc, nodes


def _store_net(n: str) -> str:
    return "s_" + "".join(ch if ch.isalnum() else "_" for ch in n).lower()


def check_measures(m: dict[str, float], keys: list[str], deck_dir: Path) -> None:
    """Every measurement a pulse-width trial decides on must be there (the
    output and storage levels before and after, the pulse's peak); one that
    ngspice did not write raises MpwBenchError naming it and the run."""
    absent = [k for k in keys if k.lower() not in m]
    if absent:
        raise MpwBenchError(f"mpw bench: ngspice measured no {', '.join(absent)} in {deck_dir}: the check "
                            f"cannot run")


def mpw_trial(c, new: int, width_ns: float, name: str, chain_pf: float, T: float,
              tmax_ps: float, d_ref: float | None = None) -> tuple[bool, float | None, float | None, float]:
    """One enable pulse (width at the source) writing ``new``; returns (pass,
    pulse width at the pin or None, enable rise 20-80 % at the pin, the
    output's delay from the pulse's rise in ns, inf when it does not cross).
    With ``d_ref`` (ns) the delay must also be at most (1 + MPW_PUSHOUT) x it."""
    v, r = c.vdd, SRC_RAMP_NS
    tg0, td0, tp0 = 0.3 * T, 0.6 * T, 1.0 * T
    w = max(width_ns, 0.0)
    pts = [(0, v), (tg0, v), (tg0 + r, 0), (tp0, 0)]
    if w > r:
        pts += [(tp0 + r, v), (tp0 + w, v), (tp0 + w + r, 0)]
    elif w > 0:
        pts += [(tp0 + w, v * w / r), (tp0 + 2 * w, 0)]
    tend = tp0 + w + r + T
    inc, nodes = storage_netlist(c)
    pol = c.cell.storage_polarity()
    s = c.common()
    nets = dict(c.net_of_pin) | {n: _store_net(n) for n in nodes}
    from itsel.sim.netlist import wrapper_ports

    meas = []
    for n in nodes:
        meas += [f".meas tran {_store_net(n)}_pre find v({_store_net(n)}) at={tp0:.6g}n",
                 f".meas tran {_store_net(n)}_end find v({_store_net(n)}) at={tend - 0.02:.6g}n"]
    s.update({"NETLIST": str(inc.resolve()), "DUT_NETS": " ".join(nets[p] for p in wrapper_ports(c.cell, nodes)),
              "STORE_NETS": " ".join(_store_net(n) for n in nodes) or "none", "STORE_MEAS": "\n".join(meas),
              "GPWL": pwl(pts), "DOLD": f"{v * (1 - new):g}", "DNEW": f"{v * new:g}",
              "TD0": f"{td0:.6g}", "TD1": f"{td0 + r:.6g}", "TP0": f"{tp0:.6g}", "W_NS": f"{w:.6g}",
              "RAMP_NS": f"{r:g}", "TPRE": f"{tp0:.6g}", "TEND": f"{tend:.6g}", "TQ": f"{tend - 0.02:.6g}",
              "LOAD_PF": "0.0048", "CHAIN_PF": f"{chain_pf:g}", "TMAX": f"{tmax_ps:g}",
              "QDIR": "rise" if new else "fall"})
    m = c.run(template("mpw.sp").substitute(s), name)
    want = {"q": new} | {_store_net(n): (new if pol[n] == 1 else 1 - new) for n in nodes}
    check_measures(m, [f"{n}_{when}" for n in want for when in ("pre", "end")] + ["g_peak"],
                   c.run_dir / name)
    for n, lv in want.items():
        if (m[f"{n}_pre"] > 0.5 * v) == bool(lv):
            raise MpwBenchError(f"mpw bench {name}: {n} already at the new value before the pulse")
    ok = all((m[f"{n}_end"] >= (1 - GLITCH) * v) if lv else (m[f"{n}_end"] <= GLITCH * v) for n, lv in want.items())
    ok = ok and m["g_peak"] >= FULL_SWING * v
    width = (m["tgf"] - m["tgr"]) * 1e9 if "tgr" in m and "tgf" in m else None
    slew = m["g_slew"] * 1e9 if "g_slew" in m else None
    delay = (m["tq50"] - m["tgr"]) * 1e9 if "tq50" in m and "tgr" in m else math.inf
    if d_ref is not None:
        ok = ok and delay <= (1 + MPW_PUSHOUT) * d_ref
    return ok, width, slew, delay


def measure_mpw(c, new: int, chain_pf: float, T: float, span: float, tmax_ps: float,
                tag: str) -> tuple[float, float]:
    """(narrowest writing pulse at the pin, ns; its enable slew, ns) for one
    new value: BISECT_STEPS trials on the source width over [0, span]."""
    ref = mpw_trial(c, new, span, f"{tag}_mpw_{new}_ref", chain_pf, T, tmax_ps)
    if not ref[0] or not math.isfinite(ref[3]):
        raise MpwBenchError(f"mpw bench: the reference pulse ({span:g} ns at the source) does not write {new} "
                            f"({c.run_dir / f'{tag}_mpw_{new}_ref'})")
    lo, hi = 0.0, span
    last_pass = last_fail = None
    for k in range(BISECT_STEPS):
        mid = 0.5 * (lo + hi)
        res = mpw_trial(c, new, mid, f"{tag}_mpw_{new}_{k:02d}", chain_pf, T, tmax_ps, d_ref=ref[3])
        if res[0]:
            hi, last_pass = mid, res
        else:
            lo, last_fail = mid, res
    if last_pass is None or last_fail is None or last_pass[1] is None:
        what = ("no trial passed" if last_pass is None else "no trial failed" if last_fail is None
                else "the last passing pulse has no 50 % width at the pin")
        raise MpwBenchError(f"mpw bench: no pulse-width bracket for writing {new} over [0, {span:g}] ns "
                            f"({what}; trials {c.run_dir}/{tag}_mpw_{new}_*)")
    wp, wf = last_pass[1], last_fail[1]
    return (wp if wf is None else 0.5 * (wp + wf)), last_pass[2]
