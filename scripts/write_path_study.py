#!/usr/bin/env python3
"""The write path of dice_dffr_x1: what it costs and what it buys, at schematic level.

Usage (from the repository, with ITSEL's venv):

    .venv/bin/python scripts/write_path_study.py RUN_DIR [--corners typ_1p20V_25C slow_1p08V_125C]
                                                 [--variants drawn shared shared_w2] [--jobs 2]

Netlists (schematic only: the schematic CDLs, no wiring capacitance, no extraction):

* ``drawn``: cells/dice_dffr_x1/dice_dffr_x1.cdl, a driver per master node and
  a slave inverter per slave node, each from a different master node;
* ``shared``: tests/cases/dffr/dice_dffr_shared_write.cdl, subcircuit
  dice_dffr_shared_write: the DICE latch's shared write path (X0, X2 from one
  net DB; X1, X3 from one net DN; Y0, Y2 from one net YB = !X3; Y1, Y3 from
  one net YN = !X2), each shared driver at the size of the drawn driver it
  continues;
* ``shared_w2``: the same file, subcircuit dice_dffr_shared_write_w2: each
  shared driver at the summed width of the two drawn drivers it replaces.

Every variant is driven by the same benches with the same plan:

* static, from the CDL: transistors, total gate width, gate width on D, CLK
  and RESET_B (sum of W x m of the gates on the pin);
* upset (the product's benches: itsel.sim.strike.StrikeSession with
  allow_schematic, the fast plan's settings of UpsetPlan(): event time steps,
  8 copies per deck; 5/50 ps double exponential; Qcrit lattice 200 fC / 2**8):
  - hold Qcrit per node and value (itsel.sim.qcrit.bisect_many over
    hold_makers, [0, 200 fC]);
  - the closing-edge window of each latch (itsel.sim.window.closing_window_fast,
    -500..+100 ps, 10 ps grid, 50 fC scan): the master at its capturing edge
    (CLK rise), the slave at its closing edge (CLK fall), each struck on its own
    nodes.  A window with no flip up to 200 fC is checked again at 200 fC on
    every point of the 10 ps grid (the fast scan simulates every 4th);
  - one bench the product does not run: the MASTER's nodes struck around the
    SLAVE's closing edge (the slave is written from the master while CLK is
    high; a shared slave write net carries one master node into two slave
    nodes).  Every 20 ps from -500 to +100 ps, 50 fC; then a bisection on the
    same charge lattice over the points that flipped (or, when none flips at
    50 fC, every point at 200 fC first);
* timing (own decks; D and CLK through the product's bench driver, two x1
  inverters, from 20 ps source edges; RESET_B tied high; 5 fF on Q; steps of
  at most 2 ps): the D -> master write delay with CLK low (D pin 50 % to the
  LAST of X0..X3 crossing 50 %), and the setup time of D against CLK's rising
  edge with the product's setup criterion (itsel.char.constraints: Q ends
  within 10 % of VDD of the new value and its 50 % crossing comes at most
  1.1 x the reference CLK->Q after CLK; reference: D 2 ns (x the corner's
  time scale) before the edge), by bisection on the source offset to 1 ps,
  reported at the pins (50 % to 50 %).

At most ``--jobs`` ngspice processes at a time; every deck has
``set num_threads=1``.  Deterministic: fixed stimuli, fixed searches, no
clock time in any decision.  Writes RUN_DIR/results.json and
RUN_DIR/table.md and prints the table.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from itsel import corners
from itsel.cdl import parse_cdl
from itsel.cells import get_cell
from itsel.char.bench import tscale_for
from itsel.errors import ItselError
from itsel.kit import Kit
from itsel.sim.netlist import DRIVER_NAME, bench_header, prepare_netlist, pwl, wrapper_name, wrapper_ports
from itsel.sim.ngspice import Ledger, run_deck
from itsel.sim.qcrit import RESOLUTION_FC, STEPS, TOP_FC, bisect_many, hold_makers
from itsel.sim.strike import LOAD_FF, StrikeSession, probe
from itsel.sim.upset import UpsetPlan
from itsel.sim.window import CHARGE_FC, EDGE_TOL_PS, FROM_PS, STEP_PS, TO_PS, closing_window_fast

REPO = Path(__file__).resolve().parents[1]
CELL = "dice_dffr_x1"
VARIANT_CDL = REPO / "tests/cases/dffr/dice_dffr_shared_write.cdl"
VARIANTS = {  # name -> (subcircuit, CDL)
    "drawn": (CELL, REPO / "cells" / CELL / f"{CELL}.cdl"),
    "shared": ("dice_dffr_shared_write", VARIANT_CDL),
    "shared_w2": ("dice_dffr_shared_write_w2", VARIANT_CDL),
}
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

CROSS_STEP_PS = 20          # master nodes struck at the slave's closing edge: time grid
TIMING_TMAX_PS = 2.0        # timing decks: largest step
SRC_EDGE_PS = 20.0          # timing decks: source edges in front of the bench driver
SETUP_PUSHOUT = 0.10        # as itsel.char.stimuli.SETUP_PUSHOUT
GLITCH = 0.10               # as itsel.char.constraints.GLITCH
SETUP_RES_PS = 1.0          # bisection on the source offset down to this


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True,
                          text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=REPO, capture_output=True, text=True,
                           check=True).stdout.strip()
    return head + ("-dirty" if dirty else "")


# ---------------------------------------------------------------------------
# static figures
# ---------------------------------------------------------------------------
def static_figures(sub: str, cdl: Path) -> dict:
    s = parse_cdl(cdl)[sub]
    def mult(d):  # parallel devices (m); w is a device's whole width whatever its fingers (ng)
        return int(float(d.params.get("m", "1")))
    devs = s.devices
    um = 1e6
    def gate_w(pin):
        return round(sum(d.w * mult(d) for d in devs if d.g == pin) * um, 3)
    return {"transistors": sum(mult(d) for d in devs),
            "total_gate_w_um": round(sum(d.w * mult(d) for d in devs) * um, 3),
            "total_gate_area_um2": round(sum(d.w * d.l * mult(d) for d in devs) * um * um, 4),
            "gate_w_D_um": gate_w("D"), "gate_w_CLK_um": gate_w("CLK"), "gate_w_RESET_B_um": gate_w("RESET_B")}


# ---------------------------------------------------------------------------
# upset
# ---------------------------------------------------------------------------
def edge_grid(sess: StrikeSession, pr, latch: str, nodes: list[str], q: float, times: list[int],
              tag: str, points=None) -> tuple[list, float]:
    """Strike each (node, stored, t) with ``q`` fC ``t`` ps from ``latch``'s
    closing edge (the product's Probe.edge_strike); the points that flip and
    the largest landing error (ps) of the strikes after the edge."""
    pts = points if points is not None else [(n, s, t) for s in (0, 1) for n in nodes for t in times]
    strikes = [pr.edge_strike(sess.plan, latch, s, t, ((n, q),), f"{n}/{s}@{t}") for n, s, t in pts]
    outs = sess.run(strikes, tag)
    err = 0.0
    flips = []
    for (n, s, t), o in zip(pts, outs):
        if o.edge_ns is None:
            raise ItselError(f"no closing edge measured for {n}/{s}@{t}: {o.deck}")
        e = (o.strike.t_ns - o.edge_ns) * 1e3 - t
        if t > 0:
            err = max(err, abs(e))
            if abs(e) > EDGE_TOL_PS:
                raise ItselError(f"strike {n}/{s} meant {t} ps after the edge landed {t + e:.2f} ps: {o.deck}")
        if o.flipped:
            flips.append((n, s, t))
    return flips, err


def cross_window(sess: StrikeSession, pr, latch: str, nodes: list[str], tag: str) -> dict:
    """``nodes`` (of another latch) struck around ``latch``'s closing edge:
    flips at 50 fC on the CROSS_STEP_PS grid, then the lowest charge of the
    lattice TOP_FC / 2**STEPS that flips some grid point (bisection over the
    points that flipped at the upper end)."""
    times = list(range(FROM_PS, TO_PS + 1, CROSS_STEP_PS))
    unit = TOP_FC / 2 ** STEPS
    k50 = round(CHARGE_FC / unit)
    n = 0

    def ask(pts, k):
        nonlocal n
        n += 1
        f, _ = edge_grid(sess, pr, latch, nodes, k * unit, times, f"{tag}_s{n:02d}", points=pts)
        return f

    all_pts = [(nd, s, t) for s in (0, 1) for nd in nodes for t in times]
    scan = ask(all_pts, k50)
    out = {"nodes": nodes, "latch_edge": latch, "from_ps": FROM_PS, "to_ps": TO_PS, "step_ps": CROSS_STEP_PS,
           "charge_fc": CHARGE_FC, "flips_at_charge": [list(p) for p in scan],
           "points": len(all_pts)}
    if scan:
        lo, hi, S = 0, k50, scan
    else:
        top = ask(all_pts, 2 ** STEPS)
        if not top:
            out.update(qcrit_min_fc=None, qcrit_min_at=None, lo_fc=TOP_FC)
            return out
        lo, hi, S = k50, 2 ** STEPS, top
    while hi - lo > 1:
        mid = (lo + hi) // 2
        got = ask(S, mid)
        if got:
            hi, S = mid, got
        else:
            lo = mid
    w = sorted(S, key=lambda p: (nodes.index(p[0]), p[1], p[2]))[0]
    ts = [t for _, _, t in scan]
    out.update(qcrit_min_fc=hi * unit, lo_fc=lo * unit,
               qcrit_min_at={"node": w[0], "stored": w[1], "t_ps": w[2]},
               flip_span_ps=[min(ts), max(ts)] if ts else None)
    return out


def upset_study(kit: Kit, variant: str, corner: str, run: Path, jobs: int) -> dict:
    sub, cdl = VARIANTS[variant]
    base = get_cell(CELL)
    cell = dataclasses.replace(base, name=sub)  # same pins and storage data; the subcircuit by name
    plan = UpsetPlan()
    sess = StrikeSession(kit, cdl, cell, corner, run, workers=jobs, allow_schematic=True,
                         max_copies=plan.max_copies, timestep=plan.timestep)
    if not sess.schematic:
        raise ItselError(f"{cdl}: expected a schematic netlist")
    pr = probe(sess)
    out: dict = {"netlist": str(cdl.relative_to(REPO)), "subckt": sub, "schematic": True,
                 "plan": plan.as_dict(), "latches": {}}
    master_nodes = sess.plan.latch("master").latch.node_names
    for lp in sess.plan.latches:
        name = lp.name
        hold = bisect_many(sess, hold_makers(sess.plan, pr, name), f"hold_{name}", TOP_FC, STEPS,
                           resolution_fc=RESOLUTION_FC)
        wf = closing_window_fast(sess, pr, name, CHARGE_FC, FROM_PS, TO_PS, STEP_PS, TOP_FC, STEPS, RESOLUTION_FC,
                                 stride=plan.stride, edge_ps=plan.edge_ps, refine_fc=plan.refine_fc,
                                 gallop=plan.gallop)
        w = wf.as_dict()
        if wf.hi_fc is None:  # no flip up to the top on the coarse scan: every grid point at the top
            nodes = lp.latch.node_names
            grid = list(range(FROM_PS, TO_PS + 1, STEP_PS))
            f, _ = edge_grid(sess, pr, name, nodes, TOP_FC, grid, f"win_{name}_topgrid")
            w["top_grid_check"] = {"charge_fc": TOP_FC, "points": 2 * len(nodes) * len(grid),
                                   "flips": [list(p) for p in f]}
        out["latches"][name] = {
            "hold": {k: q.figure for k, q in hold.items()},
            "hold_min_fc": min((q.hi_fc for q in hold.values() if q.hi_fc is not None), default=None),
            "window": w}
    out["cross_master_at_slave_edge"] = cross_window(sess, pr, "slave", master_nodes, "xwin_slave")
    out["cost"] = sess.ledger.as_dict()
    t = sess.ledger.total()
    out["cost_total"] = {"runs": t.runs, "points": t.points, "cpu_s": round(t.cpu_s, 1)}
    return out


# ---------------------------------------------------------------------------
# timing: D -> master write delay, setup
# ---------------------------------------------------------------------------
class Timing:
    def __init__(self, kit: Kit, variant: str, corner: str, run: Path, ledger: Ledger):
        self.kit, self.variant, self.corner, self.run, self.ledger = kit, variant, corner, Path(run), ledger
        sub, cdl = VARIANTS[variant]
        self.cell = dataclasses.replace(get_cell(CELL), name=sub)
        self.nodes = [n for s in self.cell.storage for n in s.node_names]
        self.run.mkdir(parents=True, exist_ok=True)
        self.include = self.run / "cell_timing.spice"
        self.include.write_text(prepare_netlist(cdl, self.cell, expose=self.nodes))
        c = corners.get(corner)
        self.vdd = c.vdd
        self.ts = tscale_for(corner)

    def _wave(self, pts: list[tuple[float, int]], end_ns: float) -> str:
        e = SRC_EDGE_PS * 1e-12
        out = [(0.0, pts[0][1] * self.vdd)]
        for t, v in pts[1:]:
            out.append((t * 1e-9, out[-1][1]))
            out.append((t * 1e-9 + e, v * self.vdd))
        out.append((end_ns * 1e-9, out[-1][1]))
        return pwl(out)

    def deck(self, d_pts, clk_pts, end_ns: float, meas: list[str], title: str) -> str:
        nets = {"CLK": "clk", "D": "d", "Q": "q", "RESET_B": "vdd", "VDD": "vdd", "VSS": "0"}
        nets.update({n: f"n_{n.lower()}" for n in self.nodes})
        ports = wrapper_ports(self.cell, self.nodes)
        lines = [bench_header(self.kit, self.corner, f"write_path_study {self.variant} {self.corner} {title}"),
                 f".include {self.include}",
                 f"Vdd vdd 0 {self.vdd}",
                 f"Vsd srcd 0 {self._wave(d_pts, end_ns)}",
                 f"Vsc srcc 0 {self._wave(clk_pts, end_ns)}",
                 f"Xdd srcd d vdd 0 {DRIVER_NAME}",
                 f"Xdc srcc clk vdd 0 {DRIVER_NAME}",
                 f"Xc {' '.join(nets[p] for p in ports)} {wrapper_name(self.cell)}",
                 f"Cq q 0 {LOAD_FF:g}f",
                 *meas,
                 f".tran 1p {end_ns:.6g}n 0 {TIMING_TMAX_PS:g}p",
                 ".save v(d) v(clk) v(q) " + " ".join(f"v({nets[n]})" for n in self.nodes),
                 ".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def sim(self, text: str, name: str, stage: str):
        return run_deck(self.kit, text, self.run / name, name="t", ledger=self.ledger, stage=stage)

    def write_delay(self) -> dict:
        """CLK low (master open): D rises at 0.5 ns, falls at 0.5 + 2 ts ns (source)."""
        ts, h = self.ts, 0.5 * self.vdd
        t_r, t_f = 0.5, 0.5 + 2.0 * ts
        end = t_f + 2.0 * ts
        meas = [f".meas tran td_r when v(d)={h:.6g} rise=1", f".meas tran td_f when v(d)={h:.6g} fall=1"]
        pol = self.cell.storage_polarity()
        master = self.cell.storage[0].node_names
        for n in master:
            a, b = ("rise", "fall") if pol[n] == 1 else ("fall", "rise")
            meas.append(f".meas tran x_{n.lower()}_r when v(n_{n.lower()})={h:.6g} {a}=1")
            meas.append(f".meas tran x_{n.lower()}_f when v(n_{n.lower()})={h:.6g} {b}=1 td={t_f:.6g}n")
        r = self.sim(self.deck([(0, 0), (t_r, 1), (t_f, 0)], [(0, 0)], end, meas, "write delay"),
                     "write_delay", "write_delay")
        m = r.measures
        out = {}
        for k, d in (("r", "td_r"), ("f", "td_f")):
            per = {n: round((m[f"x_{n.lower()}_{k}"] - m[d]) * 1e12, 1) for n in master}
            out[f"D{'rise' if k == 'r' else 'fall'}"] = {"last_ps": max(per.values()), "per_node_ps": per}
        return out

    def trial(self, new: int, offset_ns: float, name: str) -> dict:
        """Q = 1 - new written by a first clock pulse; D moves to ``new`` at
        tc - offset (source), CLK rises at tc (source)."""
        ts, h, vdd = self.ts, 0.5 * self.vdd, self.vdd
        old = 1 - new
        tc = 4.0 * ts
        end = tc + 1.5 * ts
        clk = [(0, 0), (0.2, 1), (0.2 + 1.0 * ts, 0), (tc, 1)]
        dpts = [(0, old), (tc - offset_ns, new)]
        edge = "rise" if new else "fall"
        meas = [f".meas tran tclk when v(clk)={h:.6g} rise=2",
                f".meas tran tdp when v(d)={h:.6g} {edge}=1",
                f".meas tran tq when v(q)={h:.6g} {edge}=1 td={tc - 0.01:.6g}n",
                f".meas tran qend find v(q) at={end - 0.01:.6g}n",
                f".meas tran qpre find v(q) at={tc - 0.01:.6g}n"]
        r = self.sim(self.deck(dpts, clk, end, meas, f"setup {edge} {offset_ns:.4f}"), name, "setup")
        m = r.measures
        if "qpre" not in m or abs(m["qpre"] - old * vdd) > GLITCH * vdd:
            raise ItselError(f"{r.deck}: Q is not {old} before the capture edge")
        ok_end = abs(m["qend"] - new * vdd) <= GLITCH * vdd
        tq = m.get("tq")
        return {"offset_src_ns": offset_ns, "setup_pin_ps": (m["tclk"] - m["tdp"]) * 1e12 if "tdp" in m else None,
                "clk_q_ps": None if (tq is None or not ok_end) else (tq - m["tclk"]) * 1e12, "end_ok": ok_end}

    def setup(self, new: int) -> dict:
        ts = self.ts
        ref = self.trial(new, 2.0 * ts, f"setup_{new}_ref")
        if ref["clk_q_ps"] is None:
            raise ItselError(f"{self.variant} {self.corner}: the reference trial does not capture D={new}")
        limit = ref["clk_q_ps"] * (1 + SETUP_PUSHOUT)

        def passes(t):
            return t["clk_q_ps"] is not None and t["clk_q_ps"] <= limit

        lo = self.trial(new, -0.2 * ts, f"setup_{new}_lo")  # D after the clock: must fail
        if passes(lo):
            raise ItselError(f"{self.variant} {self.corner}: D={new} 0.2 ns after the clock still captured")
        hi = ref
        i = 0
        while (hi["offset_src_ns"] - lo["offset_src_ns"]) * 1e3 > SETUP_RES_PS:
            i += 1
            mid = round(0.5 * (hi["offset_src_ns"] + lo["offset_src_ns"]), 6)
            t = self.trial(new, mid, f"setup_{new}_s{i:02d}")
            if passes(t):
                hi = t
            else:
                lo = t
        return {"setup_ps": round(hi["setup_pin_ps"], 1), "failing_ps": round(lo["setup_pin_ps"], 1),
                "clk_q_ref_ps": round(ref["clk_q_ps"], 1), "clk_q_limit_ps": round(limit, 1), "trials": i + 2}


# ---------------------------------------------------------------------------
# table
# ---------------------------------------------------------------------------
def fmt_q(fig, at=None) -> str:
    if fig is None:
        return "none up to 200"
    s = f"{fig:.2f}" if not isinstance(fig, list) else f"[{fig[0]:.2f}, {fig[1]:.2f}]"
    if at:
        s += f" ({at['node']}/{at['stored']} at {at['t_ps']:+d} ps)"
    return s


def table(res: dict) -> str:
    vs = [v for v in VARIANTS if v in res["variants"]]
    head = "| figure | " + " | ".join(f"{v} {corners.short(c)}" for v in vs for c in res["corners"]) + " |"
    sep = "|---|" + "---|" * (len(vs) * len(res["corners"]))
    rows = []

    def row(label, fn):
        cells = []
        for v in vs:
            for c in res["corners"]:
                try:
                    cells.append(fn(res["variants"][v], c))
                except (KeyError, TypeError):
                    cells.append("not measured")
        rows.append(f"| {label} | " + " | ".join(cells) + " |")

    st = lambda k: (lambda r, c: f"{r['static'][k]:g}")
    row("transistors", st("transistors"))
    row("total gate width (um)", st("total_gate_w_um"))
    row("D pin gate width (um)", st("gate_w_D_um"))
    row("CLK pin gate width (um)", st("gate_w_CLK_um"))
    row("RESET_B pin gate width (um)", st("gate_w_RESET_B_um"))

    def win(latch, key="window"):
        def f(r, c):
            w = r["upset"][c]["latches"][latch][key]
            s = fmt_q(w["qcrit_min_fc"], w["qcrit_min_at"])
            if w["qcrit_min_fc"] is None and "top_grid_check" in w:
                g = w["top_grid_check"]
                s += f" (all {g['points']} grid points at 200: {len(g['flips'])} flip)"
            return s
        return f

    def span(latch):
        def f(r, c):
            sp = r["upset"][c]["latches"][latch]["window"]["flip_span_ps"]
            return "no flip" if sp is None else f"{sp[0]:+d} .. {sp[1]:+d} ps"
        return f

    row("master window at CLK rise: lowest single-node Qcrit, fC (node/value at time)", win("master"))
    row("master window: strike times that flip at 50 fC", span("master"))
    row("slave window at CLK fall: lowest single-node Qcrit, fC", win("slave"))
    row("slave window: strike times that flip at 50 fC", span("slave"))

    def cross(r, c):
        x = r["upset"][c]["cross_master_at_slave_edge"]
        s = fmt_q(x["qcrit_min_fc"], x["qcrit_min_at"])
        if x.get("flip_span_ps"):
            s += f"; flips at 50 fC {x['flip_span_ps'][0]:+d} .. {x['flip_span_ps'][1]:+d} ps"
        return s
    row("master node struck at the slave's closing edge (CLK fall): lowest Qcrit, fC (20 ps grid)", cross)

    def hold(latch):
        return lambda r, c: fmt_q(r["upset"][c]["latches"][latch]["hold_min_fc"])
    row("hold Qcrit, master, lowest over nodes and values (fC)", hold("master"))
    row("hold Qcrit, slave, lowest over nodes and values (fC)", hold("slave"))

    def wd(r, c):
        w = r["timing"][c]["write_delay"]
        return f"{w['Drise']['last_ps']:.1f} / {w['Dfall']['last_ps']:.1f}"
    row("D -> master write delay r/f (ps, D pin to the last of X0..X3)", wd)

    def su(r, c):
        s = r["timing"][c]["setup"]
        return f"{s['rise']['setup_ps']:.1f} / {s['fall']['setup_ps']:.1f}"
    row("setup r/f (ps, at the pins)", su)

    def cq(r, c):
        s = r["timing"][c]["setup"]
        return f"{s['rise']['clk_q_ref_ps']:.1f} / {s['fall']['clk_q_ref_ps']:.1f}"
    row("CLK -> Q r/f (ps, the setup reference, 5 fF)", cq)

    def cost(r, c):
        u = r["upset"][c]["cost_total"]
        t = r["timing"][c]["cost_total"]
        return f"{u['runs'] + t['runs']} runs, {(u['cpu_s'] + t['cpu_s']) / 60:.1f} CPU-min"
    row("ngspice runs, CPU (upset + timing)", cost)
    return "\n".join([head, sep, *rows]) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("run_dir", type=Path)
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--variants", nargs="+", default=list(VARIANTS), choices=list(VARIANTS))
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time (default 2)")
    ap.add_argument("--skip-upset", action="store_true")
    ap.add_argument("--skip-timing", action="store_true")
    a = ap.parse_args(argv)
    run = a.run_dir.resolve()
    if REPO / "build" in [run, *run.parents]:
        raise SystemExit("the run folder must not be under the repository's build/")
    run.mkdir(parents=True, exist_ok=True)
    kit = Kit.find()
    jobs = max(1, a.jobs)
    cmd = ["scripts/write_path_study.py", *(sys.argv[1:] if argv is None else argv)]
    res = {"command": " ".join(cmd),
           "commit": commit(), "corners": a.corners, "variants": {}}
    out = run / "results.json"
    t0 = time.monotonic()
    for v in a.variants:
        sub, cdl = VARIANTS[v]
        r = res["variants"].setdefault(v, {"static": static_figures(sub, cdl), "upset": {}, "timing": {}})
        for c in a.corners:
            if not a.skip_timing:
                led = Ledger()
                tm = Timing(kit, v, c, run / v / c / "timing", led)
                with ThreadPoolExecutor(max_workers=jobs) as ex:
                    fw = ex.submit(tm.write_delay)
                    fr = ex.submit(tm.setup, 1)
                    ff = ex.submit(tm.setup, 0)
                    r["timing"][c] = {"write_delay": fw.result(),
                                      "setup": {"rise": fr.result(), "fall": ff.result()}}
                tot = led.total()
                r["timing"][c]["cost"] = led.as_dict()
                r["timing"][c]["cost_total"] = {"runs": tot.runs, "points": tot.points, "cpu_s": round(tot.cpu_s, 1)}
                out.write_text(json.dumps(res, indent=1))
            if not a.skip_upset:
                r["upset"][c] = upset_study(kit, v, c, run / v / c / "upset", jobs)
                out.write_text(json.dumps(res, indent=1))
            print(f"[{time.monotonic() - t0:7.0f} s] {v} {c} done", file=sys.stderr, flush=True)
    res["commit_end"] = commit()
    out.write_text(json.dumps(res, indent=1))
    tab = table(res)
    (run / "table.md").write_text(tab)
    print(tab)
    return 0


if __name__ == "__main__":
    sys.exit(main())
