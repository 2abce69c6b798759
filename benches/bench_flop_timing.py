"""Timing checks of a flip-flop with an active-low clear (flop_trial.sp), by
bisection with a fixed number of trials: setup/hold of the data pin and
recovery/removal of the clear pin against the clock's rising (capturing) edge,
and the minimum pulse widths of the clock (high and low) and of the clear
(low).

Definitions (the Liberty's; offsets and widths measured at the pins, 50 % to
50 %; every trial's clock edge and constrained event come from the fixed
chains, their slews measured at the pins and used for the lookup):
  * setup_rising: the smallest t50(clock rise) - t50(data) at which q, which
    holds the other value, takes the new data value (ends within 10 % of VDD
    of it) and its clock->q delay is at most PUSHOUT (10 %) over the delay with
    the data switched ``span`` before the edge; rise_constraint: data rising.
  * hold_rising: the smallest t50(data) - t50(clock rise) at which q, which
    holds the new value, takes the old one (the value before the data moved)
    with its clock->q delay at most PUSHOUT over the delay with the data
    switched ``span`` after the edge; rise_constraint: data rising.
  * recovery_rising: the smallest t50(clock rise) - t50(clear rise) at which q
    (cleared, data 1) takes the 1 with its clock->q delay at most PUSHOUT over
    the delay with the clear released ``span`` before the edge.
  * removal_rising: the smallest t50(clear rise) - t50(clock rise) at which q
    (cleared, data 1) stays within 10 % of VDD of 0 from before the edge to the
    end of the trial.
  * min_pulse_width: the narrowest complete pulse, 50 % to 50 % at the pin,
    after which q and every storage node of the cell data are within 10 % of
    VDD of the level the function gives them and q's delay from the pulse
    edge that moves it (the leading edge of a clock-high or clear pulse, the
    trailing edge of a clock-low pulse) is at most MPW_PUSHOUT (20 %) over a
    wide pulse's.  Clock high (rise_constraint): writes 1 and writes 0;
    clock low (fall_constraint): the same; clear low (fall_constraint):
    clears a 1 with the clock high and with the clock low; each figure is
    the largest of its writes.  Complete: the pin reaches FULL_SWING (90 %)
    of the active level, and the pulse is a full swing in the Liberty's own
    edge model (slew thresholds 20/80 %, slew_derate 1: an edge is a ramp
    whose rail-to-rail time is its 20-80 % time / 0.6), i.e. its 50 % width
    is at least half the sum of its two edges' rail-to-rail times (the kit's
    flop widths at slews from 0.5 ns are that, about slew / 0.6; on the
    fixed chain, whose edges end in slow tails, 90 % alone gave 1.37-1.52 x
    the slew).  A storage node missing from the netlist, a measurement
    missing from a trial, a reference pulse that does not write, a node not
    at its level before the pulse, or no bracket raises MpwBenchError (never
    a NaN figure).
The latches of the cell data are told apart by when they hold: the one that
holds with the clock high (the master) and the one that holds with it low
(the slave).
"""
from __future__ import annotations

import math

from bench_common import BISECT_STEPS, QN_LOAD_PF, SRC_RAMP_NS, pwl, steps, template  # loaded by bench.py
from bench_timing import MpwBenchError, _store_net, check_measures, storage_netlist

PUSHOUT = 0.10  # setup, hold, recovery: clock->q delay at most 10 % over the reference
GLITCH = 0.10
FULL_SWING = 0.90
RAMP_SPAN = 0.8 - 0.2  # the Liberty's slew thresholds (20 % and 80 %, slew_derate 1): a ramp's share of its swing
MPW_PUSHOUT = 0.20
EDGE_SLOT = 2.0  # the test clock edge (or pulse) at EDGE_SLOT x T at the source
CONSTRAINTS = (("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0), ("recovery", 1), ("removal", 1))
PULSES = {"clock_high": (1, 0), "clock_low": (1, 0), "clear_low": (1, 0)}  # pulse -> its writes
# the fast point's chain for a flop's pulses (no chain capacitor): its stages 4 x and 16 x the x1 chain's.
# The x1 chain gives 0.02-0.03 ns on the kit flop's pins but 0.09-0.15 ns on the extracted DICE flop's clock
# and clear (14 and 22 fF), where a pulse-width table is a straight line from its cell-bound 0.0186 ns point
# to its edge-bound 0.516 ns point, not the cell's own curve (there the DICE flop's characterized widths came
# 10-16 % over the bench's); this chain gives 0.015-0.019 ns on the kit flop and 0.019-0.026 ns on the DICE
# flop, near the table's first point
FAST_CHAIN_M = (4, 16)


def _deck(c, what: str, levels: dict[str, tuple[int, list]], chain_pf: float, load_pf: float, tend: float,
          tmax_ps: float, meas: list[str], timeline: str, store=None, pulse_pwl: dict | None = None,
          chain_m: tuple[int, int] = (1, 1)) -> str:
    """flop_trial.sp filled: ``levels`` role -> (DC level, [(t ns, level)]), or
    ``pulse_pwl`` role -> PWL text for the pulsed pin; ``chain_m``: the
    multipliers of the chain's two stages (FAST_CHAIN_M for the fast point)."""
    s = c.common()
    s.update({"M1": str(chain_m[0]), "M2": str(chain_m[1])})
    v = c.vdd
    for role, key in (("clock", "C_PWL"), ("data", "D_PWL"), ("clear", "R_PWL")):
        if pulse_pwl and role in pulse_pwl:
            s[key] = pulse_pwl[role]
        else:
            v0, evs = levels[role]
            s[key] = steps(v0, evs, v)
    s.update({"WHAT": what, "TIMELINE": timeline, "CHAIN_PF": f"{chain_pf:g}", "LOAD_PF": f"{load_pf:g}",
              "RAMP_NS": f"{SRC_RAMP_NS:g}", "TEND": f"{tend:.6g}", "TMAX": f"{tmax_ps:g}",
              "QN_LOAD": f"Cqn qn 0 {QN_LOAD_PF:g}p" if c.has("qn") else "* no complementary output",
              "STORE_NETS": "none", "MEAS": "\n".join(meas)})
    if store is not None:
        inc, nodes = store
        from itsel.sim.netlist import wrapper_ports

        nets = dict(c.net_of_pin) | {n: _store_net(n) for n in nodes}
        s.update({"NETLIST": str(inc.resolve()), "STORE_NETS": " ".join(_store_net(n) for n in nodes),
                  "DUT_NETS": " ".join(nets[p] for p in wrapper_ports(c.cell, nodes))})
    return template("flop_trial.sp").substitute(s)


# ---------------------------------------------------------------------------
# setup / hold / recovery / removal
# ---------------------------------------------------------------------------
def constraint_trial(c, kind: str, new: int, offset: float, name: str, chain_pf: float, T: float, span: float,
                     tmax_ps: float, load_pf: float = 0.0048, chain_m: tuple[int, int] = (1, 1)
                     ) -> dict[str, float]:
    """One trial; ``offset`` (ns, at the sources): setup/recovery = how long the
    constrained pin switches before the clock rises; hold/removal = after;
    ``chain_m``: the multipliers of the chains' two stages (FAST_CHAIN_M: the
    fastest edges)."""
    v, r = c.vdd, SRC_RAMP_NS
    te = EDGE_SLOT * T
    tx = te - offset if kind in ("setup", "recovery") else te + offset
    pin = "data" if kind in ("setup", "hold") else "clear"
    if pin == "data":
        q0 = 1 - new if kind == "setup" else new  # q holds the value the pass moves it away from
        d_old = 1 - new
        levels = {"clear": (1, []), "clock": (0, [(0.3 * T, 1), (0.6 * T, 0), (te, 1)]),
                  "data": (q0, [(0.8 * T, d_old), (tx, new)])}
        q_pass = new if kind == "setup" else d_old
        timeline = (f"clear high; data {q0} captured by a clock pulse at {0.3 * T:g}; data {d_old} at "
                    f"{0.8 * T:g}; the clock rises at {te:g}; data {new} at {tx:.6g}")
    else:
        q0, q_pass = 0, (1 if kind == "recovery" else 0)
        levels = {"clear": (0, [(tx, 1)]), "clock": (0, [(te, 1)]), "data": (1, [])}
        timeline = f"cleared at DC, data 1; the clock rises at {te:g}; the clear rises at {tx:.6g}"
    net = {"data": "d", "clear": "r"}[pin]
    xdir = "rise" if new else "fall"
    a, b = ("$VL", "$VU") if new else ("$VU", "$VL")
    qdir = "rise" if q_pass > q0 else "fall"
    t_win = te - span - 0.2 * T
    tend = max(te, tx) + T
    meas = [f".meas tran tc50 when v(c)=$VH rise=1 td={te - 0.5 * T:.6g}n",
            f".meas tran c_slew trig v(c) val=$VL td={te - 0.5 * T:.6g}n rise=1 targ v(c) val=$VU "
            f"td={te - 0.5 * T:.6g}n rise=1",
            f".meas tran tx50 when v({net})=$VH td={t_win:.6g}n {xdir}=1",
            f".meas tran x_slew trig v({net}) val={a} td={t_win:.6g}n {xdir}=1 targ v({net}) val={b} "
            f"td={t_win:.6g}n {xdir}=1",
            f".meas tran q_pre find v(q) at={t_win:.6g}n",
            f".meas tran qend find v(q) at={tend - 0.02:.6g}n",
            f".meas tran qmax max v(q) from={t_win:.6g}n to={tend:.6g}n"]
    if q_pass != q0:
        meas.append(f".meas tran tq50 when v(q)=$VH td={t_win:.6g}n {qdir}=1")
    s = c.common()
    meas = [ln.replace("$VH", s["VH"]).replace("$VL", s["VL"]).replace("$VU", s["VU"]) for ln in meas]
    m = c.run(_deck(c, f"{kind} trial, {pin} to {new}", levels, chain_pf, load_pf, tend, tmax_ps, meas, timeline,
                    chain_m=chain_m), name)
    m["q0"], m["q_pass"] = q0, q_pass
    return m


def _passes(c, kind: str, m: dict, d_ref: float | None, pushout: float = PUSHOUT
            ) -> tuple[bool, float, float | None]:
    """(pass, the offset measured at the pins in ns, the delay margin in ns:
    the allowed clock->q delay ((1 + ``pushout``) x the reference's) minus the
    trial's, when q ends at the right level and crosses; None otherwise and
    for the removal)."""
    from itsel.errors import ItselError

    v = c.vdd
    need = ["tc50", "tx50", "q_pre", "qend", "qmax"]
    absent = [k for k in need if k not in m]
    if absent:
        raise ItselError(f"flop constraint bench: ngspice measured no {', '.join(absent)} ({kind})")
    if (m["q_pre"] > 0.5 * v) != bool(m["q0"]):
        raise ItselError(f"flop constraint bench ({kind}): q is not at {m['q0']} before the trial's events")
    off = (m["tc50"] - m["tx50"]) * 1e9 if kind in ("setup", "recovery") else (m["tx50"] - m["tc50"]) * 1e9
    if kind == "removal":
        return m["qmax"] <= GLITCH * v and m["qend"] <= GLITCH * v, off, None
    end_ok = m["qend"] >= (1 - GLITCH) * v if m["q_pass"] else m["qend"] <= GLITCH * v
    if d_ref is None:
        return end_ok, off, None
    if not end_ok or "tq50" not in m:
        return False, off, None
    margin = (1 + pushout) * d_ref - (m["tq50"] - m["tc50"]) * 1e9
    return margin >= 0, off, margin


def measure_constraint(c, kind: str, new: int, chain_pf: float, T: float, span: float, tmax_ps: float,
                       tag: str, chain_m: tuple[int, int] = (1, 1), pushout: float = PUSHOUT
                       ) -> tuple[float, tuple]:
    """(figure ns, (constrained pin slew, clock slew) ns): a reference trial
    (the constrained event ``span`` away, for the delay criteria) and
    BISECT_STEPS trials on the source offset over [-span, span] ns.  The
    figure is the offset at the pins where the delay margin of the last
    passing and failing trials interpolates to 0 when both have one (the
    delay criteria near the boundary), else their mid-point; NaN without a
    passing and a failing trial (its cross-check row fails).  ``chain_m``:
    the chains' stage multipliers; ``pushout``: the delay criterion's allowed
    increase (PUSHOUT, the definition's, unless a study asks for another:
    scripts/hold_study.py)."""
    from itsel.errors import ItselError

    d_ref = None
    if kind != "removal":
        ref = constraint_trial(c, kind, new, span, f"{tag}_{kind}_{new}_ref", chain_pf, T, span, tmax_ps,
                               chain_m=chain_m)
        ok, _, _ = _passes(c, kind, ref, None)
        if not ok or "tq50" not in ref:
            raise ItselError(f"flop constraint bench: the reference {kind} trial ({span:g} ns) does not move q to "
                             f"{ref['q_pass']} ({c.run_dir / f'{tag}_{kind}_{new}_ref'})")
        d_ref = (ref["tq50"] - ref["tc50"]) * 1e9
    lo, hi = -span, span
    last_pass = last_fail = None
    slews = (math.nan, math.nan)
    for k in range(BISECT_STEPS):
        mid = 0.5 * (lo + hi)
        m = constraint_trial(c, kind, new, mid, f"{tag}_{kind}_{new}_{k:02d}", chain_pf, T, span, tmax_ps,
                             chain_m=chain_m)
        ok, off, margin = _passes(c, kind, m, d_ref, pushout)
        slews = (m.get("x_slew", math.nan) * 1e9, m.get("c_slew", math.nan) * 1e9)
        if ok:
            hi, last_pass = mid, (off, margin)
        else:
            lo, last_fail = mid, (off, margin)
    if last_pass is None or last_fail is None:
        return math.nan, slews
    (op, mp), (of, mf) = last_pass, last_fail
    if mp is not None and mf is not None and mp > mf:  # both delays measured: where the margin is 0
        return of + (op - of) * (0.0 - mf) / (mp - mf), slews
    return 0.5 * (op + of), slews


# ---------------------------------------------------------------------------
# minimum pulse widths
# ---------------------------------------------------------------------------
def _latch_roles(c) -> dict[str, list[tuple[str, int]]]:
    """'master' / 'slave' -> [(node, polarity)] from when each latch of the cell data holds."""
    out: dict[str, list[tuple[str, int]]] = {}
    for lt in c.cell.storage:
        hw = dict(lt.holds_when)
        if hw.get("clock") == 1:
            out.setdefault("master", []).extend(lt.nodes)
        elif hw.get("clock") == 0:
            out.setdefault("slave", []).extend(lt.nodes)
        else:
            raise MpwBenchError(f"mpw bench: latch {lt.name} of {c.cell.name} holds when {hw}, neither with the "
                                f"clock high nor low")
    if set(out) != {"master", "slave"}:
        raise MpwBenchError(f"mpw bench: {c.cell.name}'s cell data names no master and slave latch ({sorted(out)})")
    return out


def _pulse_points(rest: int, t0: float, w: float, v: float) -> list[tuple[float, float]]:
    """Source points of one pulse from ``rest`` starting at t0 (ns), width w at
    the source (start of its first ramp to start of its second); a triangle
    when narrower than the ramp."""
    r = SRC_RAMP_NS
    act = (1 - rest) * v
    base = rest * v
    if w > r:
        return [(t0, base), (t0 + r, act), (t0 + w, act), (t0 + w + r, base)]
    if w > 0:
        return [(t0, base), (t0 + w, base + (act - base) * w / r), (t0 + 2 * w, base)]
    return [(t0, base)]


def _pulse_setup(pulse: str, write: int, T: float):
    """(levels of the other pins, the pulsed role, its DC level, its rest level,
    its events before the pulse, expected (pre, end) of q and of each latch's
    value)."""
    if pulse == "clock_high":
        new = write
        levels = {"clear": (1, []), "data": (1 - new, [(0.8 * T, new)])}
        return levels, "clock", 0, 0, [(0.3 * T, 1), (0.6 * T, 0)], {
            "q": (1 - new, new), "master": (new, new), "slave": (1 - new, new)}
    if pulse == "clock_low":
        new = write
        levels = {"clear": (1, []), "data": (1 - new, [(0.8 * T, new)])}
        return levels, "clock", 0, 1, [(0.3 * T, 1)], {
            "q": (1 - new, new), "master": (1 - new, new), "slave": (1 - new, new)}
    clk = write  # clear_low: clears a 1 with the clock high (write 1) or low (write 0)
    cev = [(0.3 * T, 1)] + ([(0.6 * T, 0)] if clk == 0 else [])
    levels = {"data": (1, []), "clock": (0, cev)}
    return levels, "clear", 1, 1, [], {"q": (1, 0), "master": (1, 0 if clk else 1), "slave": (1, 0)}


def mpw_trial(c, pulse: str, write: int, width_ns: float, name: str, chain_pf: float, T: float,
              tmax_ps: float, d_ref: float | None = None, chain_m: tuple[int, int] = (1, 1)
              ) -> tuple[bool, float | None, float | None, float]:
    """One pulse; returns (pass, its width at the pin or None, its leading
    edge's 20-80 % time at the pin, q's delay from its moving edge in ns, inf
    when q does not cross)."""
    v = c.vdd
    levels, role, dc, rest, pre_ev, want = _pulse_setup(pulse, write, T)
    tp0 = EDGE_SLOT * T
    w = max(width_ns, 0.0)
    tend = tp0 + w + SRC_RAMP_NS + T
    pts = [(0.0, dc * v)]
    cur = dc
    for t, lv in pre_ev:
        pts += [(t, cur * v), (t + SRC_RAMP_NS, lv * v)]
        cur = lv
    if cur != rest:
        raise MpwBenchError(f"mpw bench {name}: the {role} is not at rest before the pulse")
    pts += _pulse_points(rest, tp0, w, v)
    net = {"clock": "c", "clear": "r"}[role]
    inc, nodes = storage_netlist(c)
    roles = _latch_roles(c)
    s = c.common()
    lead, trail = ("rise", "fall") if rest == 0 else ("fall", "rise")
    a, b = (s["VL"], s["VU"]) if lead == "rise" else (s["VU"], s["VL"])
    q_pre, q_end = want["q"]
    qdir = "rise" if q_end > q_pre else "fall"
    td = tp0 - 0.1 * T
    meas = [f".meas tran t_lead when v({net})={s['VH']} td={td:.6g}n {lead}=1",
            f".meas tran t_trail when v({net})={s['VH']} td={td:.6g}n {trail}=1",
            f".meas tran p_slew trig v({net}) val={a} td={td:.6g}n {lead}=1 targ v({net}) val={b} td={td:.6g}n "
            f"{lead}=1",
            f".meas tran t_slew trig v({net}) val={b} td={td:.6g}n {trail}=1 targ v({net}) val={a} td={td:.6g}n "
            f"{trail}=1",
            f".meas tran p_peak {'max' if rest == 0 else 'min'} v({net}) from={tp0:.6g}n to={tend:.6g}n",
            f".meas tran q_pre find v(q) at={tp0:.6g}n",
            f".meas tran q_end find v(q) at={tend - 0.02:.6g}n",
            f".meas tran tq50 when v(q)={s['VH']} td={td:.6g}n {qdir}=1"]
    expect = {"q": want["q"]}
    for lt, nn in roles.items():
        for n, pol in nn:
            sn = _store_net(n)
            meas += [f".meas tran {sn}_pre find v({sn}) at={tp0:.6g}n",
                     f".meas tran {sn}_end find v({sn}) at={tend - 0.02:.6g}n"]
            expect[sn] = tuple(x if pol == 1 else 1 - x for x in want[lt])
    timeline = (f"{pulse} pulse writing {write}: {role} at {rest} (events {pre_ev}), other pins {levels}; the "
                f"pulse starts at {tp0:g}, {w:.6g} ns at the source")
    m = c.run(_deck(c, f"{pulse} pulse trial", levels, chain_pf, 0.0048, tend, tmax_ps, meas, timeline,
                    store=(inc, nodes), pulse_pwl={role: pwl(pts)}, chain_m=chain_m), name)
    check_measures(m, [f"{n}_{when}" for n in expect for when in ("pre", "end")] + ["p_peak"], c.run_dir / name)
    for n, (pre, _) in expect.items():
        if (m[f"{n}_pre"] > 0.5 * v) != bool(pre):
            raise MpwBenchError(f"mpw bench {name}: {n} is not at {pre} before the pulse")
    ok = all((m[f"{n}_end"] >= (1 - GLITCH) * v) if end else (m[f"{n}_end"] <= GLITCH * v)
             for n, (_, end) in expect.items())
    full = m["p_peak"] >= FULL_SWING * v if rest == 0 else m["p_peak"] <= (1 - FULL_SWING) * v
    width = (m["t_trail"] - m["t_lead"]) * 1e9 if "t_lead" in m and "t_trail" in m else None
    slew = m["p_slew"] * 1e9 if "p_slew" in m else None
    # complete in the Liberty's own edge model: each edge a ramp whose rail-to-rail time is its 20-80 %
    # time / (0.8 - 0.2), so the pulse is at least half of each of its two ramps wide at 50 %
    full = full and width is not None and slew is not None and "t_slew" in m and \
        width >= 0.5 * (slew + m["t_slew"] * 1e9) / RAMP_SPAN
    ok = ok and full
    edge = m.get("t_trail" if pulse == "clock_low" else "t_lead")
    delay = (m["tq50"] - edge) * 1e9 if "tq50" in m and edge is not None else math.inf
    if d_ref is not None:
        ok = ok and delay <= (1 + MPW_PUSHOUT) * d_ref
    return ok, width, slew, delay


def measure_mpw(c, pulse: str, write: int, chain_pf: float, T: float, span: float, tmax_ps: float,
                tag: str, chain_m: tuple[int, int] = (1, 1)) -> tuple[float, float]:
    """(narrowest passing pulse at the pin, ns; its leading edge's slew, ns)
    for one write: a reference pulse of ``span`` and BISECT_STEPS trials on
    the source width over [0, span]."""
    ref = mpw_trial(c, pulse, write, span, f"{tag}_{pulse}_{write}_ref", chain_pf, T, tmax_ps, chain_m=chain_m)
    if not ref[0] or not math.isfinite(ref[3]):
        raise MpwBenchError(f"mpw bench: the reference {pulse} pulse ({span:g} ns at the source) does not write "
                            f"({c.run_dir / f'{tag}_{pulse}_{write}_ref'})")
    lo, hi = 0.0, span
    last_pass = last_fail = None
    for k in range(BISECT_STEPS):
        mid = 0.5 * (lo + hi)
        res = mpw_trial(c, pulse, write, mid, f"{tag}_{pulse}_{write}_{k:02d}", chain_pf, T, tmax_ps,
                        d_ref=ref[3], chain_m=chain_m)
        if res[0]:
            hi, last_pass = mid, res
        else:
            lo, last_fail = mid, res
    if last_pass is None or last_fail is None or last_pass[1] is None:
        what = ("no trial passed" if last_pass is None else "no trial failed" if last_fail is None
                else "the last passing pulse has no 50 % width at the pin")
        raise MpwBenchError(f"mpw bench: no {pulse} width bracket for write {write} over [0, {span:g}] ns "
                            f"({what}; trials {c.run_dir}/{tag}_{pulse}_{write}_*)")
    wp, wf = last_pass[1], last_fail[1]
    return (wp if wf is None else 0.5 * (wp + wf)), last_pass[2]
