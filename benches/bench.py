"""Independent re-measurement of a latch cell's Liberty figures.

This is a separate code path from itsel.char: hand-written SPICE templates
(arc.sp, constraint.sp, mpw.sp, leakage.sp beside this file) filled with
string.Template, measured with ngspice ``.meas`` statements (char.py analyses
waveforms with numpy), inputs through a fixed two-inverter kit-model driver
(char.py calibrates one inverter per slew).  Only the plumbing is shared: the
ngspice runner (itsel.sim.ngspice.run_deck: PDK, .spiceinit, num_threads=1) and
the by-name wrapper of the netlist (itsel.sim.netlist.prepare_netlist).

    python benches/bench.py LIB NETLIST CORNER RUN_DIR     # prints the cross-check
"""
from __future__ import annotations

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent
LOAD_PF = 0.0234  # arc bench load (the kit's anchor load)
CONS_LOAD_PF = 0.0048  # load while checking setup/hold (as the Liberty's definition)
CPIN_PF = 0.008  # extra capacitance at each driven pin
BISECT_STEPS = 10
PERIOD_NS = {"typ_1p20V_25C": 2.0, "slow_1p08V_125C": 3.0, "fast_1p32V_m40C": 1.6}


@dataclass
class BenchFigures:
    corner: str
    values: dict[str, float] = field(default_factory=dict)  # figure -> value (ns, pF, pJ, pW)
    slews: dict[str, tuple] = field(default_factory=dict)  # figure -> (x1, x2) to look the Liberty up at
    facts: dict[str, str] = field(default_factory=dict)  # structural findings (sense, edges)


def _template(name: str) -> Template:
    return Template((HERE / name).read_text())


class _Ctx:
    def __init__(self, kit, netlist: Path, cell, corner: str, run_dir: Path):
        from itsel.sim.netlist import prepare_netlist, wrapper_name
        from itsel.sim.ngspice import corner as corner_info, model_lines

        self.kit = kit
        self.cell = cell
        self.netlist = Path(netlist)
        self.corner = corner
        _, self.vdd, _ = corner_info(corner)
        self.models = model_lines(kit, corner)
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.inc = self.run_dir / "bench_netlist.spice"
        self.inc.write_text(prepare_netlist(netlist, cell))
        self.wrapper = wrapper_name(cell)
        nets = {"D": "d", "G": "g", "Q": "q", "VDD": "vdd", "VSS": "0"}
        self.dut_nets = " ".join(nets[p] for p in cell.pin_names)
        self.T = PERIOD_NS.get(corner, 2.5)

    def common(self) -> dict:
        v = self.vdd
        return {"MODELS": self.models, "NETLIST": str(self.inc.resolve()), "VDD": f"{v:g}",
                "VH": f"{0.5 * v:g}", "VL": f"{0.2 * v:g}", "VU": f"{0.8 * v:g}",
                "DUT_NETS": self.dut_nets, "WRAPPER": self.wrapper, "CPIN_PF": f"{CPIN_PF:g}"}

    def run(self, text: str, name: str) -> dict[str, float]:
        from itsel.errors import ItselError
        from itsel.sim.ngspice import run_deck

        r = run_deck(self.kit, text, self.run_dir / name, "bench")
        if "aborted" in r.stdout.lower():
            raise ItselError(f"bench {name}: ngspice aborted")
        return r.measures


def measure_arcs(c: _Ctx) -> tuple[dict, dict]:
    T = c.T
    ramp = 0.04
    s = c.common()
    for k in (1, 3, 6, 8):
        s[f"G{k}"] = f"{k * T:g}n"
        s[f"G{k}E"] = f"{k * T + ramp:g}n"
    for k in (2, 4, 5, 7):
        s[f"D{k}"] = f"{k * T:g}n"
        s[f"D{k}E"] = f"{k * T + ramp:g}n"
    for k in (3, 4, 5, 6, 8):
        s[f"W{k}"] = f"{(k - 0.5) * T:g}"
        s[f"W{k}E"] = f"{(k + 0.5) * T:g}"
    s["E3A"], s["E3B"], s["E3Q"] = f"{2.5 * T:g}", f"{3.9 * T:g}", f"{3.75 * T:g}"
    for k in range(1, 10):  # just before each edge at k*T (and the end)
        s[f"A{k}"] = f"{(k - 0.02) * T:g}"
    s["TEND"] = f"{9 * T:g}"
    s["LOAD_PF"] = f"{LOAD_PF:g}"
    s["T"] = f"{T:g}"
    m = c.run(_template("arc.sp").substitute(s), "arc")
    v, at = {}, {}
    for arc, pin in (("gq", "G"), ("dq", "D")):
        for edge in ("rise", "fall"):
            key = f"{arc}_{edge}"
            if key not in m or f"{key}_tr" not in m or f"{key}_in" not in m:
                v[f"Q<-{pin}.cell_{edge}"] = v[f"Q<-{pin}.{edge}_transition"] = math.nan
                continue
            v[f"Q<-{pin}.cell_{edge}"] = m[key] * 1e9
            v[f"Q<-{pin}.{edge}_transition"] = m[f"{key}_tr"] * 1e9
            x = (m[f"{key}_in"] * 1e9, LOAD_PF)
            at[f"Q<-{pin}.cell_{edge}"] = at[f"Q<-{pin}.{edge}_transition"] = x
    vdd = c.vdd
    # internal energy of the G->Q rise (pJ): supply energy - quiescent share - C V^2
    e = vdd * (m["iq_gq_rise"] * 1.4 * T * 1e-9 - m["e_gq_rise"]) - LOAD_PF * 1e-12 * vdd ** 2
    v["Q.power<-G.rise_power"] = e * 1e12
    at["Q.power<-G.rise_power"] = (m["gq_rise_in"] * 1e9, LOAD_PF)
    v["D.capacitance"] = 0.5 * (abs(m["qd_rise"]) + abs(m["qd_fall"])) / vdd * 1e12
    v["G.capacitance"] = 0.5 * (abs(m["qg_rise"]) + abs(m["qg_fall"])) / vdd * 1e12
    # function facts: Q before each edge at k*T (q_a{k} is the value left by edge k-1)
    hi = [m[f"q_a{k}"] > 0.5 * vdd for k in range(1, 10)]
    facts = {}
    # edge k changes Q if hi[k] (after edge k, sampled before edge k+1) differs from hi[k-1]
    changed = {k: hi[k] != hi[k - 1] for k in range(1, 9)}
    g_rise_changes = changed[3] and changed[8]
    g_fall_changes = changed[1] or changed[6]
    facts["Q<-G.timing_type"] = ("rising_edge" if g_rise_changes and not g_fall_changes else
                                 "falling_edge" if g_fall_changes and not g_rise_changes else "none")
    d_fall_q_fall = changed[4] and not hi[4]
    d_rise_q_rise = changed[5] and hi[5]
    facts["Q<-D.timing_sense"] = ("positive_unate" if d_fall_q_fall and d_rise_q_rise else
                                  "negative_unate" if changed[4] and hi[4] and changed[5] and not hi[5] else "none")
    # D changes while G is low do not reach Q; the latch closes on G falling
    held = not changed[2] and not changed[7]
    facts["D<-G.constraint_edge"] = "falling" if held and not g_fall_changes else "none"
    return v, {"at": at, "facts": facts}


def constraint_trial(c: _Ctx, kind: str, d_rise: bool, offset: float, name: str,
                     g_falls: bool = True) -> dict[str, float]:
    """offset (ns): setup = how long D switches before G falls; hold = after."""
    t0 = 0.8 * c.T
    lead = offset if kind == "setup" else -offset
    td, tg = (t0, t0 + lead) if lead >= 0 else (t0 - lead, t0)
    if not g_falls:
        tg = 1e3
    ramp = 0.04
    tend = max(td, tg if g_falls else td) + 1.2 * c.T
    s = c.common()
    v = c.vdd
    s.update({"TG0": f"{tg:.6g}", "TG1": f"{tg + ramp:.6g}", "TD0": f"{td:.6g}", "TD1": f"{td + ramp:.6g}",
              "DOLD": f"{0 if d_rise else v:g}", "DNEW": f"{v if d_rise else 0:g}",
              "DDIR": "rise" if d_rise else "fall", "TEND": f"{tend:.6g}", "TQ": f"{tend - 0.02:.6g}",
              "TW": f"{min(td, tg) - 0.05:.6g}", "LOAD_PF": f"{CONS_LOAD_PF:g}"})
    return c.run(_template("constraint.sp").substitute(s), name)


def _passes(c: _Ctx, kind: str, d_rise: bool, m: dict, d_ref: float) -> tuple[bool, float]:
    v = c.vdd
    if kind == "setup":
        off = (m["tg50"] - m["td50"]) * 1e9
        final_ok = m["qend"] > 0.9 * v if d_rise else m["qend"] < 0.1 * v
        in_time = "tq50" in m and (m["tq50"] - m["td50"]) * 1e9 <= 1.1 * d_ref
        return final_ok and in_time, off
    off = (m["td50"] - m["tg50"]) * 1e9
    moved = m["qmax"] if d_rise else v - m["qmin"]
    return moved <= 0.1 * v, off


def measure_constraint(c: _Ctx, kind: str, d_rise: bool) -> tuple[float, tuple]:
    ref = constraint_trial(c, "setup", d_rise, 0.0, f"{kind}_{d_rise}_ref", g_falls=False)
    d_ref = (ref["tq50"] - ref["td50"]) * 1e9
    lo, hi = -0.9 * c.T, 0.9 * c.T
    last_pass = last_fail = None
    slews = (math.nan, math.nan)
    for k in range(BISECT_STEPS):
        mid = 0.5 * (lo + hi)
        m = constraint_trial(c, kind, d_rise, mid, f"{kind}_{int(d_rise)}_{k:02d}")
        ok, off = _passes(c, kind, d_rise, m, d_ref)
        slews = ((m["d_slew"] if d_rise else m["d_slew_f"]) * 1e9, m["g_slew"] * 1e9)
        if ok:
            hi, last_pass = mid, off
        else:
            lo, last_fail = mid, off
    if last_pass is None or last_fail is None:
        return math.nan, slews
    return 0.5 * (last_pass + last_fail), slews


def measure_leakage(c: _Ctx) -> dict[str, float]:
    m = c.run(_template("leakage.sp").substitute(c.common()), "leakage")
    v = c.vdd
    if not (m["q1"] < 0.5 * v and m["q3"] < 0.5 * v and m["q4"] > 0.5 * v and m["q6"] > 0.5 * v):
        from itsel.errors import ItselError

        raise ItselError("leakage bench: the cell did not take the expected states")
    states = ("!D&G&!Q", "!D&!G&!Q", "D&!G&!Q", "D&G&Q", "D&!G&Q", "!D&!G&Q")
    return {f"leakage[{w}]": -m[f"i{k + 1}"] * v * 1e12 for k, w in enumerate(states)}


# ---------------------------------------------------------------------------
# minimum G high pulse width (mpw.sp)
# ---------------------------------------------------------------------------
MPW_NODES = ("X0", "X1", "X2", "X3")  # X0, X2 hold D; X1, X3 hold !D
MPW_STEPS = 10
MPW_RAMP_NS = 0.04  # ramps of the ideal source before the G driver chain


def _mpw_netlist(c: _Ctx) -> tuple[Path, str]:
    """The netlist with the storage nodes as extra wrapper ports (own file)."""
    from itsel.sim.netlist import prepare_netlist, wrapper_ports

    inc = c.run_dir / "bench_netlist_storage.spice"
    if not inc.is_file():
        inc.write_text(prepare_netlist(c.netlist, c.cell, expose=MPW_NODES))
    nets = {"D": "d", "G": "g", "Q": "q", "VDD": "vdd", "VSS": "0"} | {n: n.lower() for n in MPW_NODES}
    return inc, " ".join(nets[p] for p in wrapper_ports(c.cell, MPW_NODES))


def mpw_trial(c: _Ctx, new: int, width_ns: float, name: str) -> tuple[bool, float | None, float | None]:
    """One G high pulse (width at the driver-chain input) writing ``new``;
    returns (all four storage nodes and Q within 10 % of VDD of the new value at
    the end, pulse width at the pin (None if it never reached 50 %), G rise 20-80 %)."""
    from itsel.errors import ItselError

    T, v, r = c.T, c.vdd, MPW_RAMP_NS
    tg0, td0, tp0 = 0.4 * T, 0.8 * T, 1.4 * T
    w = max(width_ns, 0.0)
    pts = [(0, v), (tg0, v), (tg0 + r, 0), (tp0, 0)]
    if w > r:
        pts += [(tp0 + r, v), (tp0 + w, v), (tp0 + w + r, 0)]
    elif w > 0:
        pts += [(tp0 + w, v * w / r), (tp0 + 2 * w, 0)]
    tend = tp0 + w + r + T
    inc, dut = _mpw_netlist(c)
    s = c.common()
    s.update({"NETLIST": str(inc.resolve()), "DUT_NETS": dut,
              "GPWL": "PWL(" + " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts) + ")",
              "DOLD": f"{v * (1 - new):g}", "DNEW": f"{v * new:g}", "TG0": f"{tg0:.6g}",
              "TD0": f"{td0:.6g}", "TD1": f"{td0 + r:.6g}", "TP0": f"{tp0:.6g}", "W_NS": f"{w:.6g}",
              "RAMP_NS": f"{r:g}", "TPRE": f"{tp0:.6g}", "TEND": f"{tend:.6g}", "TQ": f"{tend - 0.02:.6g}",
              "LOAD_PF": f"{CONS_LOAD_PF:g}"})
    m = c.run(_template("mpw.sp").substitute(s), name)
    new_is_hi = {"x0": new == 1, "x2": new == 1, "x1": new == 0, "x3": new == 0, "q": new == 1}
    for n, hi in new_is_hi.items():
        if (m[f"{n}_pre"] > 0.5 * v) == hi:
            raise ItselError(f"mpw bench {name}: {n} already at the new value before the pulse")
    ok = all((m[f"{n}_end"] >= 0.9 * v) if hi else (m[f"{n}_end"] <= 0.1 * v) for n, hi in new_is_hi.items())
    width = (m["tgf"] - m["tgr"]) * 1e9 if "tgr" in m and "tgf" in m else None
    slew = m["g_slew"] * 1e9 if "g_slew" in m else None
    return ok, width, slew


def measure_mpw(c: _Ctx, new: int) -> tuple[float, float]:
    """(narrowest writing pulse at the pin, ns; its G slew, ns) for one new
    value: bisection (MPW_STEPS) on the source width over [0, T/2]; the figure
    is the mid-point of the pin widths of the last passing and failing pulses
    (the passing width when the failing pulse never reached 50 %)."""
    lo, hi = 0.0, 0.5 * c.T
    last_pass = last_fail = None
    for k in range(MPW_STEPS):
        mid = 0.5 * (lo + hi)
        res = mpw_trial(c, new, mid, f"mpw_{new}_{k:02d}")
        if res[0]:
            hi, last_pass = mid, res
        else:
            lo, last_fail = mid, res
    if last_pass is None or last_fail is None or last_pass[1] is None:
        return math.nan, math.nan
    wp, wf = last_pass[1], last_fail[1]
    return (wp if wf is None else 0.5 * (wp + wf)), last_pass[2]


def measure_all(kit, netlist: Path, cell, corner: str, run_dir: Path, jobs: int = 4) -> BenchFigures:
    c = _Ctx(kit, Path(netlist), cell, corner, Path(run_dir))
    tasks = [("arcs", None), ("leak", None)] + [("cons", (k, r)) for k in ("setup", "hold") for r in (True, False)]
    mpw_tasks = [("mpw", 1), ("mpw", 0)]
    _mpw_netlist(c)  # written once, before the threads

    def do(t):
        kind, arg = t
        if kind == "arcs":
            return measure_arcs(c)
        if kind == "leak":
            return measure_leakage(c)
        if kind == "mpw":
            return measure_mpw(c, arg)
        return measure_constraint(c, *arg)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        outs = list(ex.map(do, tasks + mpw_tasks))
    mpw_outs = outs[len(tasks):]
    outs = outs[:len(tasks)]
    bf = BenchFigures(corner)
    arcs, extra = outs[0]
    bf.values.update(arcs)
    bf.slews.update(extra["at"])
    bf.facts.update(extra["facts"])
    bf.values.update(outs[1])
    for (kind, (k, r)), (val, sl) in zip(tasks[2:], outs[2:]):
        name = f"D<-G.{k}_falling.{'rise' if r else 'fall'}_constraint"
        bf.values[name] = val
        bf.slews[name] = sl
    # min pulse width: the larger of the two writes, at that write's G slew
    val, sl = max(mpw_outs, key=lambda x: x[0] if math.isfinite(x[0]) else math.inf)
    bf.values["G<-G.min_pulse_width.rise_constraint"] = val
    bf.slews["G<-G.min_pulse_width.rise_constraint"] = (sl,)
    return bf


if __name__ == "__main__":  # pragma: no cover
    from itsel.cells import get_cell
    from itsel.kit import Kit
    from itsel.libcheck import crosscheck

    lib_path, netlist, corner, run_dir = sys.argv[1:5]
    res = crosscheck(Kit.find(), Path(lib_path), Path(netlist), get_cell("dice_lat_x1"), corner, Path(run_dir))
    print(res.table())
    sys.exit(0 if res.ok else 1)


# ---------------------------------------------------------------------------
# single-node upset (benches/upset.sp)
# ---------------------------------------------------------------------------
def upset_bench(kit, netlist: Path, cell, corner: str, run_dir: Path, node: str, stored: int,
                charge_fc: float, tau_r_ps: float = 5.0, tau_f_ps: float = 50.0) -> dict:
    """One hit on one storage node of a latch cell in hold; returns the node
    levels before and after, Q, the injected charge as integrated by ngspice
    and ``flipped``.  Nodes and their polarity come from the cell's data."""
    from itsel.sim.netlist import prepare_netlist, wrapper_name, wrapper_ports
    from itsel.sim.ngspice import corner as corner_info, model_lines, run_deck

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
        MODELS=model_lines(kit, corner), NETLIST=str(inc.resolve()), VDD=f"{vdd:g}",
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
