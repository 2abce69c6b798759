"""characterize(): one cell at one corner, from its extracted netlist to a
Liberty cell.  Steps (each a function of explicit inputs):

  1. drivers: one calibrated inverter per (input role, slew) of the plan;
  2. in one pool of ``jobs`` workers (longest chains first): the pulse-width
     bisections, the constraint bisections, the arc benches (one per slew x
     load), the leakage states;
  3. the delay-equivalent pin capacitances from the arc bench at the plan's
     capacitance slew and smallest load;
  4. the Liberty cell (:mod:`itsel.char.assemble`).
The run log (drivers, brackets, pin capacitance per edge, leakage per state,
timing) is ``cell.char_log`` and run_dir/char_log.json.
"""
from __future__ import annotations

import json
import threading
import time
from collections import defaultdict
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from ..cells import CellSpec
from ..errors import ItselError
from ..kit import Kit
from ..sim.netlist import require_parasitics
from ..views import liberty as lib
from .arcs import run_arc_point
from .assemble import assemble_cell
from .bench import make_bench, pmap
from .constraints import GLITCH, ConsPoint, bisect, root_search
from .drivers import calibrate_all, calibrate_gate_driven
from .leakage import leakage, leakage_groups
from .mpw import MPW_LEVEL, MPW_PUSHOUT, MPW_SETTLE, MpwPoint, bisect_mpw, root_search_mpw
from .pincap import CapTarget, equivalent_caps
from .plan import CharPlan
from .seeds import Seeds
from .stimuli import HOLD_PUSHOUT, SETUP_PUSHOUT, arc_events, constraint_specs, pulse_specs


@dataclass
class CharLog:
    runtime_s: float = 0.0
    n_decks: int = 0
    jobs: int = 0
    drivers: list = field(default_factory=list)
    cons: list[ConsPoint] = field(default_factory=list)
    mpw: list[MpwPoint] = field(default_factory=list)
    caps: list[CapTarget] = field(default_factory=list)
    leakage: list = field(default_factory=list)
    cost: dict = field(default_factory=dict)  # stage -> {runs, points, cpu_s} (Bench.ledger)
    seeds: str = ""  # where the searches started (itsel.char.seeds; "": from nothing)
    arc_windows: list = field(default_factory=list)  # per (slew, load): the arc bench's window (reruns)


def area_from_build(netlist: Path, cell: str) -> float:
    """Area of the prBoundary (189/4) of build/CELL/CELL.gds next to pex/."""
    for gds in (netlist.parent.parent / f"{cell}.gds", netlist.parent / f"{cell}.gds"):
        if gds.is_file():
            import klayout.db as kdb

            ly = kdb.Layout()
            ly.read(str(gds))
            top = ly.cell(cell)
            li = ly.find_layer(189, 4)
            if top is None or li is None:
                break
            box = top.dbbox_per_layer(li)
            return round(box.width() * box.height(), 4)
    raise ItselError(f"characterize: no area given and no {cell}.gds with a prBoundary beside {netlist}")


def characterize(kit: Kit, netlist: Path, cell: CellSpec, corner: str, run_dir: Path, jobs: int = 4,
                 plan: CharPlan | None = None, area: float | None = None,
                 allow_schematic: bool = False, seeds: Seeds | None = None) -> lib.Cell:
    """Characterize one latch or flip-flop at one corner (itsel.corners);
    returns the Liberty cell.  Refuses a netlist without parasitics, unless
    ``allow_schematic`` -- used by itsel.kitcheck.run_kitcheck (`itsel kitcheck`) alone,
    which reproduces the kit's Liberty from the kit's schematic netlist
    because the kit cell extracted by Magic is 15-30 % slower than it.
    ``seeds``: where the driver calibrations and the root searches start
    (:mod:`itsel.char.seeds`; None: from nothing)."""
    t_start = time.monotonic()
    plan = plan or CharPlan.for_cell(cell)
    netlist = Path(netlist)
    if not allow_schematic:
        require_parasitics(netlist)
    run_dir = Path(run_dir)
    b = make_bench(kit, netlist, cell, corner, run_dir)
    b.steps = plan.steps
    roles = b.roles
    if area is None:
        area = area_from_build(netlist, cell.name)
    slews, loads, cs = plan.slews, plan.loads, plan.cons_slews
    fastest = min(plan.all_slews)
    # 1. drivers
    drv = calibrate_all(b, plan.all_slews, run_dir, jobs, seeds)
    # 2. everything else in one pool, the longest chains first.  With the root
    #    search (plan.search "root") each table runs as one chain, row by row
    #    (related slew, then the constrained pin's; pulse widths along the
    #    slew), each point started from the points of that table already
    #    found (constraints.predict); the bisection ("bisect", the dense
    #    reference) runs every point on its own.
    root = plan.search == "root"
    tasks: list[tuple[str, object]] = []
    for spec in pulse_specs(roles):
        chain = sorted(cs)
        if root:
            tasks.append(("mpw", (spec, tuple(chain))))
        else:
            tasks += [("mpw", (spec, (s,))) for s in sorted(cs, reverse=True)]
    cons = [ConsPoint(spec, sp, sr) for spec in constraint_specs(roles) for sp in cs for sr in cs]
    if root:  # one chain per table (spec), row by row
        tables: dict = defaultdict(list)
        for k, pt in enumerate(cons):
            tables[id(pt.spec)].append((k, pt))
        chains = [tuple(sorted(r, key=lambda kp: (kp[1].rel_slew, kp[1].pin_slew))) for r in tables.values()]
    else:
        chains = [((k, pt),) for k, pt in enumerate(cons)]
    tasks += [("cons", ch) for ch in sorted(chains, key=lambda ch: -sum(max(p.pin_slew, p.rel_slew)
                                                                             for _, p in ch))]
    arc_items = sorted(((i, j) for i in range(len(slews)) for j in range(len(loads))),
                       key=lambda ij: -(slews[ij[0]] + 8 * loads[ij[1]]))
    tasks += [("arc", ij) for ij in arc_items] + [("leak", None)]

    def others(slew_of: dict[str, float]):
        return {r: drv[(r, slew_of.get(r, fastest))] for r in roles.inputs}

    pulse_drv: dict[tuple[str, float], object] = {}
    locks = defaultdict(threading.Lock)

    def do(task):
        kind, it = task
        if kind == "arc":
            i, j = it
            return run_arc_point(b, others({r: slews[i] for r in roles.inputs}), loads[j],
                                 run_dir / "arc" / f"s{i}_l{j}", full=(j == 0),
                                 reruns=0 if seeds is None else seeds.arc(slews[i], loads[j]))
        if kind == "leak":
            return leakage(b, netlist, run_dir / "leak")
        if kind == "cons":
            out = []
            for k, pt in it:
                d = others({pt.spec.pin: pt.pin_slew, pt.spec.related: pt.rel_slew})
                where = run_dir / "cons" / f"c{k:03d}"
                if root:
                    seed = None if seeds is None else seeds.constraint(pt.spec.timing_type, pt.spec.table,
                                                                       pt.pin_slew, pt.rel_slew)
                    out.append((k, root_search(b, pt, d, plan.constraint_load, where,
                                               guess=[q for _, q in out] or None, seed=seed)))
                else:
                    out.append((k, bisect(b, pt, d, plan.constraint_load, plan.bisect_steps, where)))
            return out
        spec, chain = it
        out = []
        for s in chain:
            tag = f"{spec.pin}_{'high' if spec.high else 'low'}_{s:g}"
            with locks[(spec.pin, s)]:  # one gate-driven driver per (pin, slew), shared by its pulses
                if (spec.pin, s) not in pulse_drv:
                    pulse_drv[(spec.pin, s)] = calibrate_gate_driven(
                        b, spec.pin, s, run_dir / "cal_pre" / f"{spec.pin}_{s:g}",
                        None if seeds is None else seeds.driver(spec.pin, s, gate_driven=True))
            if root:
                out.append(root_search_mpw(b, spec, pulse_drv[(spec.pin, s)], others({}), run_dir / "mpw" / tag,
                                           guess=out or None,
                                           seed=None if seeds is None else seeds.pulse(spec.pin, spec.table, s)))
            else:
                out.append(bisect_mpw(b, spec, pulse_drv[(spec.pin, s)], others({}), plan.mpw_steps,
                                      run_dir / "mpw" / tag))
        return out

    done = pmap(jobs, do, tasks)
    arcs = {it: o for (k, it), o in zip(tasks, done) if k == "arc"}
    leak = next(o for (k, _), o in zip(tasks, done) if k == "leak")
    cons_done = [pt for _, pt in sorted((kp for (k, _), o in zip(tasks, done) if k == "cons" for kp in o),
                                         key=lambda kp: kp[0])]
    mpw = [pt for (k, _), o in zip(tasks, done) if k == "mpw" for pt in o]
    # 3. pin capacitance (delay-equivalent): every input edge of the arc sequence at every slew
    #    of the plan, smallest load
    events = arc_events(roles)
    targets = [CapTarget(r.role, r.rising, r.drv_delay, drv[(r.role, s)], when=events[r.k].before.when(roles),
                         slew=s, charge_c=abs(r.pin_charge) / b.vdd,
                         cleared=r.role != "clear" and events[r.k].before.inputs.get("clear") == 0)
               for i, s in enumerate(slews) for r in arcs[(i, 0)]]
    equivalent_caps(b, targets, plan.cap_steps, run_dir / "pincap")
    caps = pin_caps(targets, roles.inputs)
    # 4. the Liberty cell
    total, states = leakage_groups(leak)
    out = assemble_cell(cell, roles, plan, b.vdd, events, arcs, caps, total, states, cons_done, mpw, area)
    log = CharLog(time.monotonic() - t_start, b.ledger.total().runs, jobs,
                  list(drv.values()) + list(pulse_drv.values()), cons_done, mpw,
                  targets, leak, b.ledger.as_dict(), "" if seeds is None else seeds.source,
                  [{"slew": slews[i], "load": loads[j], "reruns": res[0].reruns} for (i, j), res in sorted(arcs.items())])
    write_log(run_dir / "char_log.json", log, corner, plan)
    out.char_log = log  # type: ignore[attr-defined]
    return out


def pin_caps(targets: list[CapTarget], inputs) -> dict[str, dict]:
    """Per input role: rise/fall capacitance (pF) = mean of the delay-equivalent
    capacitances of that pin's rising/falling edges in the arc sequence over
    the plan's slews (the table's range of use) in operation: a pin other than
    the clear, its edges while the clear is not asserted (its edges in clear
    load it otherwise: a flip-flop's data pin can fall 1-2 fF lower there,
    and a mean over both can put its fall below its rise where in operation
    it lies above); the
    (min, max) over every edge, in clear too, is the Liberty
    rise/fall_capacitance_range."""
    out = {}
    for r in inputs:
        d = {}
        for rising, key in ((True, "rise"), (False, "fall")):
            edges = [t for t in targets if t.role == r and t.rising == rising]
            if not edges:
                raise ItselError(f"pin capacitance: no {key} edge of the {r} pin in the arc sequence")
            run = [t.c * 1e12 for t in edges if not t.cleared]
            if not run:
                raise ItselError(f"pin capacitance: no {key} edge of the {r} pin with the clear released")
            cs = [t.c * 1e12 for t in edges]
            d[key] = float(np.mean(run))
            d[f"{key}_range"] = (float(min(cs)), float(max(cs)))
        out[r] = d
    return out


def write_log(path: Path, log: CharLog, corner: str, plan: CharPlan) -> None:
    def pt(c: ConsPoint):
        return {"type": c.spec.timing_type, "table": c.spec.table, "pin_slew": c.pin_slew,
                "rel_slew": c.rel_slew, "value_ns": c.value, "bracket_ns": list(c.bracket),
                "trials": c.steps, "ref_delay_ns": c.ref_delay}

    data = {"corner": corner, "runtime_s": round(log.runtime_s, 1), "decks": log.n_decks, "jobs": log.jobs,
            "plan": asdict(plan), "cost": log.cost, "seeds": log.seeds or None,
            "drivers": [d.__dict__ for d in log.drivers],
            "constraints": [pt(c) for c in log.cons],
            "min_pulse_width": [{"pin": m.spec.pin, "table": m.spec.table, "slew": m.slew, "value_ns": m.value,
                                 "bracket_ns": list(m.bracket), "top_ns": m.top, "binding": m.binding,
                                 "trials": m.steps,
                                 "shape_limited": m.shape_limited} for m in log.mpw],
            "pin_capacitance": [{"role": t.role, "rising": t.rising, "slew": t.slew, "when": t.when,
                                 "cleared": t.cleared, "c_pf": t.c * 1e12, "charge_pf": t.charge_c * 1e12,
                                 "driver_delay_ns": t.delay * 1e9, "residual_ps": t.residual * 1e12}
                                for t in log.caps],
            "leakage": [{"when": s.when, "power_pw": s.power_pw, "vdd_only_pw": s.vdd_only_pw}
                        for s in log.leakage],
            "arc_windows": log.arc_windows,
            "criteria": {
                "setup_recovery": f"Q captures; delay <= {1 + SETUP_PUSHOUT:g} x the reference delay",
                "hold_flop": f"Q takes the old D; delay <= {1 + HOLD_PUSHOUT:g} x the reference delay",
                "hold_latch_removal": f"Q stays within {GLITCH:.0%} of VDD of the held value",
                "min_pulse_width": (f"full-swing pulse; outputs (and named storage nodes) within "
                                    f"{MPW_LEVEL:.0%} of VDD of the new value {MPW_SETTLE * 1e9:g} ns "
                                    f"(x tscale) after it; Q's delay from its pulse edge <= "
                                    f"{1 + MPW_PUSHOUT:g} x a wide pulse's"),
                "constraint_stimulus": "linear ramps on the pins (20-80 % = the index slew), 50 % where the "
                                       "calibrated driver's is; arcs and pin capacitance: the calibrated driver",
                "pin_capacitance": "delay-equivalent capacitor on the same calibrated driver",
                "leakage": "VDD x I(VDD) + sum of V(input) x I(input), DC operating point per state"}}
    path.write_text(json.dumps(data, indent=1, default=float))
