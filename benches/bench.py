"""Separate re-measurement of a latch cell's or a flip-flop's Liberty figures.

This is a separate code path from itsel.char: SPICE templates of its own
(arc.sp, constraint.sp, mpw.sp, leakage.sp beside this file) filled with
string.Template, measured with ngspice ``.meas`` statements (char.py analyses
waveforms with numpy), inputs through a fixed two-inverter kit-model chain
(char.py calibrates an inverter per slew).  Shared with the product: the
ngspice runner (itsel.sim.ngspice.run_deck: PDK, .spiceinit, num_threads=1),
the by-name wrapper of the netlist (itsel.sim.netlist.prepare_netlist), the
corner table (itsel.corners), the cell data (itsel.cells) and, for the
comparison with a Liberty file, ITSEL's Liberty reader and its bilinear table
lookup (itsel.libcheck.crosscheck, itsel.views.liberty).

Role-based: pins are found by their roles in the cell data (latch: data,
enable, q; flop: data, clock, clear, q, qn); figure keys carry the cell's own
pin names.  Two operating points: the anchor
(chain edge near 0.1 ns, load 23.4 fF) and the large end (chain edge of about
1.3-2.5 ns, load 0.3 pF).  The modules:

  bench_common.py   context (roles -> bench nets), BenchFigures, constants
  bench_arcs.py     arc.sp: delays, transitions, energies, facts, pin capacitance
  bench_leakage.py  leakage.sp: leakage per state
  bench_timing.py   constraint.sp, mpw.sp: setup/hold and enable pulse width
  bench_flop_arcs.py, bench_flop_leakage.py, bench_flop_timing.py
                    the same for a flip-flop with an active-low clear
                    (flop_arc.sp, flop_leakage.sp, flop_trial.sp)

    python benches/bench.py LIB NETLIST CORNER RUN_DIR [CELL|kit:CELL]   # prints the cross-check
"""
from __future__ import annotations

import importlib.util
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent


def _sibling(name: str):
    """A module of this folder (registered under its own name, so that the
    siblings' ``from bench_common import ...`` finds it)."""
    path = HERE / f"{name}.py"
    mod = sys.modules.get(name)
    if mod is not None and getattr(mod, "__file__", None) == str(path):
        return mod
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


common = _sibling("bench_common")
arcs = _sibling("bench_arcs")
leakage = _sibling("bench_leakage")
timing = _sibling("bench_timing")
flop_arcs = _sibling("bench_flop_arcs")
flop_leakage = _sibling("bench_flop_leakage")
flop_timing = _sibling("bench_flop_timing")
BenchFigures = common.BenchFigures

# the operating points: chain capacitor (pF), load (pF), trial slot (ns), arc
# event slot (ns), maximum time step (ps), half-span of the constraint
# bisection (ns), span of the pulse-width bisection (ns)
POINTS = {
    "anchor": dict(chain=common.CHAIN_ANCHOR_PF, load=common.LOAD_ANCHOR_PF, T=common.PERIOD_ANCHOR_NS,
                   T_arc=common.PERIOD_ANCHOR_NS, tmax=5.0, span=1.5, mpw_span=1.5),
    "fast": dict(chain=common.CHAIN_FAST_PF, load=common.LOAD_ANCHOR_PF, T=common.PERIOD_ANCHOR_NS,
                 T_arc=common.PERIOD_ANCHOR_NS, tmax=5.0, span=1.5, mpw_span=1.5),
    "large": dict(chain=common.CHAIN_LARGE_PF, load=common.LOAD_LARGE_PF, T=common.PERIOD_LARGE_NS,
                  T_arc=common.PERIOD_LARGE_ARC_NS, tmax=10.0, span=4.0, mpw_span=8.0),
}
MPW_POINTS = ("fast", "large")  # the pulse width: near the kit's first index point, and the large end
# largest time step (ps) of a flop's constraint and pulse trials: most of a trial's time points are the
# flat stretches between its events, capped by this step (measured on the kit flop, typ: 10 ps at the
# anchor and 20 ps at the large end moved its setup, hold and recovery figures by under 1 ps and its removal by
# one bisection step, 3 ps, for 23 % / 37 % less CPU than 5 / 10 ps); the pulses of the fast point keep 5 ps
FLOP_TRIAL_TMAX = {"anchor": 10.0, "fast": 5.0, "large": 20.0}


def _template(name: str) -> Template:
    return common.template(name)


def _suffix(point: str) -> str:
    return "" if point in ("anchor", "fast") else f"@{point}"


def measure_all(kit, netlist: Path, cell, corner: str, run_dir: Path, jobs: int = 4) -> BenchFigures:
    """Every bench of one cell at one corner (about 110 ngspice runs over
    ``jobs`` threads); figure keys (pins by the cell's names, q/d/g here):

      q<-g.cell_rise, q<-g.rise_transition, q<-g.rise_power (and _fall, and q<-d.*)
      d<-g.setup_falling.rise_constraint ... hold_falling.fall_constraint
      g<-g.min_pulse_width.rise_constraint
      d.capacitance, d.rise_capacitance, d.fall_capacitance (and g.*)
      d.rise_power@<slot> ... (input-pin energies, with .states), leakage@<slot>

    each at the anchor (the pulse width at the chain's fastest edge); the same
    with '@large' at the large end (not the capacitances and leakage)."""
    c = common.Ctx(kit, Path(netlist), cell, corner, Path(run_dir))
    timing.storage_netlist(c)  # written once, before the threads
    if c.kind == "flop":
        return _measure_flop(c, jobs)
    d, g, q = c.data, c.enable, c.q
    tasks = []
    for point in ("large", "anchor"):  # the longest runs first
        tasks += [("mpw", point, new) for new in (1, 0) if point in MPW_POINTS]
        tasks += [("cons", point, (kind, rise)) for kind in ("setup", "hold") for rise in (True, False)]
    tasks += [("mpw", "fast", new) for new in (1, 0)]
    tasks += [("arcs", "anchor", True), ("arcs", "large", False), ("leak", None, None)]

    def do(t):
        kind, point, arg = t
        p = POINTS.get(point, {})
        if kind == "arcs":
            return arcs.measure_arcs(c, p["chain"], p["load"], p["T_arc"], p["tmax"], point, refs=arg)
        if kind == "leak":
            return leakage.measure_leakage(c)
        if kind == "mpw":
            return timing.measure_mpw(c, arg, p["chain"], p["T"], p["mpw_span"], p["tmax"], point)
        return timing.measure_constraint(c, arg[0], arg[1], p["chain"], p["T"], p["span"], p["tmax"], point)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        outs = dict(zip(tasks, ex.map(do, tasks)))
    bf = BenchFigures(c.corner, pins=dict(c.role_pin), vdd=c.vdd)
    for t, out in outs.items():
        kind, point, arg = t
        sfx = _suffix(point) if point else ""
        if kind == "arcs":
            for key, val in out["values"].items():
                bf.values[key + sfx] = val
                if key in out["at"]:
                    bf.slews[key + sfx] = out["at"][key]
                if key in out["states"]:
                    bf.states[key + sfx] = out["states"][key]
            if point == "anchor":
                bf.facts.update(out["facts"])
                bf.extra["cap_edges"] = out["raw"].get("cap_edges", [])
            else:
                bf.facts.update({f"{k}{sfx}": v for k, v in out["facts"].items()})
        elif kind == "leak":
            vals, states, vdd_only = out
            bf.values.update(vals)
            bf.states.update(states)
            bf.extra["leakage_vdd_only"] = vdd_only
        elif kind == "cons":
            key = f"{d}<-{g}.{arg[0]}_falling.{'rise' if arg[1] else 'fall'}_constraint{sfx}"
            bf.values[key], bf.slews[key] = out
    # min pulse width: the larger of the two writes, at that write's enable slew
    for point in MPW_POINTS:
        mp = [outs[t] for t in tasks if t[0] == "mpw" and t[1] == point]
        val, sl = max(mp, key=lambda x: x[0] if math.isfinite(x[0]) else math.inf)
        key = f"{g}<-{g}.min_pulse_width.rise_constraint{_suffix(point)}"
        bf.values[key], bf.slews[key] = val, (sl,)
    del q
    bf.extra["cost"] = c.ledger.as_dict()
    return bf


# the pulses of a flip-flop: pulse -> (pulsed role, Liberty table)
FLOP_PULSES = {"clock_high": ("clock", "rise_constraint"), "clock_low": ("clock", "fall_constraint"),
               "clear_low": ("clear", "fall_constraint")}


def _measure_flop(c, jobs: int) -> BenchFigures:
    """Every bench of a flip-flop with an active-low clear (about 270 ngspice
    runs); figure keys (pins by the cell's names, q/d/c/r here):

      q<-c.cell_rise, q<-c.rise_transition, q<-c.rise_power (and _fall)
      q<-r.cell_fall, q<-r.fall_transition, q<-r.fall_power (the clear arc)
      d<-c.setup_rising.rise_constraint ... hold_rising.fall_constraint
      r<-c.recovery_rising.rise_constraint, r<-c.removal_rising.rise_constraint
      c<-c.min_pulse_width.rise_constraint (high) / .fall_constraint (low),
      r<-r.min_pulse_width.fall_constraint (low)
      c.capacitance, c.rise_capacitance, c.fall_capacitance (and d.*, r.*;
      with _min/_max: the extremes over the pin's edges)
      c.rise_power@<slot> ... (input-pin energies, with .states), leakage@<state>

    each at the anchor (the pulse widths at the chain's fastest edge); the
    same with '@large' at the large end (not the capacitances and leakage)."""
    d, ck, r = c.data, c.clock, c.clear
    pin_of = {"data": d, "clear": r, "clock": ck}
    tasks = []
    for point in ("large", "anchor"):  # the longest runs first
        tasks += [("mpw", point, (pulse, w)) for pulse, ws in flop_timing.PULSES.items() for w in ws
                  if point in MPW_POINTS]
        tasks += [("cons", point, kn) for kn in flop_timing.CONSTRAINTS]
    tasks += [("mpw", "fast", (pulse, w)) for pulse, ws in flop_timing.PULSES.items() for w in ws]
    tasks += [("arcs", "anchor", True), ("arcs", "large", False), ("leak", None, None)]

    def do(t):
        kind, point, arg = t
        p = POINTS.get(point, {})
        if kind == "arcs":
            return flop_arcs.measure_arcs(c, p["chain"], p["load"], p["T_arc"], p["tmax"], point, refs=arg)
        if kind == "leak":
            return flop_leakage.measure_leakage(c)
        tmax = FLOP_TRIAL_TMAX[point]
        if kind == "mpw":
            return flop_timing.measure_mpw(c, arg[0], arg[1], p["chain"], p["T"], p["mpw_span"], tmax, point,
                                           chain_m=flop_timing.FAST_CHAIN_M if point == "fast" else (1, 1))
        return flop_timing.measure_constraint(c, arg[0], arg[1], p["chain"], p["T"], p["span"], tmax, point)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        outs = dict(zip(tasks, ex.map(do, tasks)))
    bf = BenchFigures(c.corner, pins=dict(c.role_pin), vdd=c.vdd)
    for t, out in outs.items():
        kind, point, arg = t
        sfx = _suffix(point) if point else ""
        if kind == "arcs":
            for key, val in out["values"].items():
                bf.values[key + sfx] = val
                if key in out["at"]:
                    bf.slews[key + sfx] = out["at"][key]
                if key in out["states"]:
                    bf.states[key + sfx] = out["states"][key]
            bf.extra.update({k + sfx: v for k, v in out["extra"].items()})
            if point == "anchor":
                bf.facts.update(out["facts"])
                bf.extra["cap_edges"] = out["raw"].get("cap_edges", [])
            else:
                bf.facts.update({f"{k}{sfx}": v for k, v in out["facts"].items()})
        elif kind == "leak":
            vals, states, vdd_only = out
            bf.values.update(vals)
            bf.states.update(states)
            bf.extra["leakage_vdd_only"] = vdd_only
        elif kind == "cons":
            ctype, new = arg
            pin = pin_of["data" if ctype in ("setup", "hold") else "clear"]
            key = f"{pin}<-{ck}.{ctype}_rising.{'rise' if new else 'fall'}_constraint{sfx}"
            bf.values[key], bf.slews[key] = out
    # pulse widths: the largest of each pulse's writes, at that write's slew
    for point in MPW_POINTS:
        for pulse, (role, table) in FLOP_PULSES.items():
            mp = [(outs[t], t[2][1]) for t in tasks if t[0] == "mpw" and t[1] == point and t[2][0] == pulse]
            (val, sl), w = max(mp, key=lambda x: x[0][0] if math.isfinite(x[0][0]) else math.inf)
            pin = pin_of[role]
            key = f"{pin}<-{pin}.min_pulse_width.{table}{_suffix(point)}"
            bf.values[key], bf.slews[key] = val, (sl,)
            bf.extra[f"{key}.writes"] = {wr: v for (v, _), wr in mp}
    if c.has("qn"):
        bf.extra["qn_load_pf"] = common.QN_LOAD_PF
    bf.extra["cost"] = c.ledger.as_dict()
    return bf


def main(argv: list[str]) -> int:  # pragma: no cover
    from itsel.cells import get_cell, get_kit_cell
    from itsel.kit import Kit
    from itsel.libcheck import crosscheck

    lib_path, netlist, corner, run_dir = argv[:4]
    name = argv[4] if len(argv) > 4 else Path(netlist).name.split(".")[0]
    kit = Kit.find()
    cell = get_kit_cell(name[4:], kit) if name.startswith("kit:") else get_cell(name)
    res = crosscheck(kit, Path(lib_path), Path(netlist), cell, corner, Path(run_dir), jobs=3)
    print(res.table())
    return 0 if res.ok else 1


if __name__ == "__main__":  # pragma: no cover
    sys.exit(main(sys.argv[1:]))


# ---------------------------------------------------------------------------
# single-node upset (benches/upset.sp)
# ---------------------------------------------------------------------------
def upset_bench(kit, netlist: Path, cell, corner: str, run_dir: Path, node: str, stored: int,
                charge_fc: float, tau_r_ps: float = 5.0, tau_f_ps: float = 50.0) -> dict:
    """One hit on one storage node of a latch cell in hold; returns the node
    levels before and after, Q, the injected charge as integrated by ngspice
    and ``flipped``.  Nodes and their polarity come from the cell's data."""
    from itsel.sim.netlist import prepare_netlist, wrapper_name, wrapper_ports
    from itsel.sim.ngspice import corner as corner_info, kit_lib_lines, run_deck

    _, vdd, _ = corner_info(corner)
    storage = [n for s in cell.storage for n, _ in s.nodes]
    polarity = {n: v for s in cell.storage for n, v in s.nodes}
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    inc = run_dir / "bench_netlist.spice"
    inc.write_text(prepare_netlist(netlist, cell, expose=storage))
    by_role = {"data": "d", "enable": "g", "q": "q", "power": "vdd", "ground": "0"}
    nets = {p.name: by_role[p.role] for p in cell.pins} | {n: f"n_{n}".lower() for n in storage}
    holds_one = (stored if polarity[node] else 1 - stored) == 1
    n = nets[node]
    i0 = charge_fc * 1e-15 / ((tau_f_ps - tau_r_ps) * 1e-12)
    meas = [".meas tran q_pre find v(q) at=3.9n", ".meas tran q_end find v(q) at=10n"]
    for x in storage:
        meas += [f".meas tran {x.lower()}_pre find v({nets[x]}) at=3.9n",
                 f".meas tran {x.lower()}_end find v({nets[x]}) at=10n"]
    text = _template("upset.sp").substitute(
        MODELS=kit_lib_lines(kit, corner), NETLIST=str(inc.resolve()), VDD=f"{vdd:g}",
        D_LEVEL=f"{vdd if stored else 0:g}", DUT_NETS=" ".join(nets[p] for p in wrapper_ports(cell, storage)),
        WRAPPER=wrapper_name(cell), STORED=stored, NODE=node, CHARGE_FC=f"{charge_fc:g}",
        TAU_R_PS=f"{tau_r_ps:g}", TAU_F_PS=f"{tau_f_ps:g}", TAU_R=f"{tau_r_ps * 1e-12:g}",
        TAU_F=f"{tau_f_ps * 1e-12:g}", I0=f"{i0:.6g}", MEAS="\n".join(meas),
        FROM=n if holds_one else "0", TO="0" if holds_one else n)
    m = run_deck(kit, text, run_dir, "upset").measures
    level = lambda v: 1 if v > 0.5 * vdd else 0  # noqa: E731
    pre = {x: level(m[f"{x.lower()}_pre"]) for x in storage}
    end = {x: level(m[f"{x.lower()}_end"]) for x in storage}
    return {"pre": pre, "end": end, "q_pre": level(m["q_pre"]), "q_end": level(m["q_end"]),
            "charge_fc": abs(m["qhit"]) * 1e15,
            "flipped": end != pre or level(m["q_end"]) != stored}
