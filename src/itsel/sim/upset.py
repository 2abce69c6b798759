"""Single-event upset check of a latch in hold, and critical charge.

Bench (one ngspice run per node and stored value, each in its own folder):
D is held at the stored value and G is high until ``T_HOLD`` (the value is
written through the cell's own input and pass gates, driven by a real gate),
then G is low.  At ``T_PULSE`` a double-exponential current is injected at one
storage node (an ngspice EXP source, two time constants):

    I(t) = I0 * (exp(-t/tau_f) - exp(-t/tau_r)),   charge Q = I0 * (tau_f - tau_r)

It removes charge from a node holding 1 and adds charge to a node holding 0
(the node's value is measured in a probe run without a pulse, which must
reproduce the stored value on Q).  Well after the pulse (max(1.5 ns, 30 tau_f)) Q and
every storage node must still hold their pre-pulse logic values; a node or Q
between 20 % and 80 % of VDD counts as flipped.

The storage nodes are exposed as wrapper ports (:func:`prepare_netlist` with
``expose``), so the source reaches the node itself (on an extracted netlist:
the labelled node ``X0``... of the resistor network).
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from ..cells import CellSpec
from ..errors import ItselError
from ..kit import Kit
from .func import BENCH_NET, driven_input, dut_line, logic
from .netlist import bench_header, is_schematic, prepare_netlist, require_parasitics, spice_safe
from .ngspice import corner as corner_info
from .ngspice import run_deck

DICE_NODES = ("X0", "X1", "X2", "X3")
# X0, X2 hold D; X1, X3 hold !D (COMMON names of dice_lat_x1)
DICE_POLARITY = {"X0": 1, "X1": 0, "X2": 1, "X3": 0}

T_HOLD_NS = 0.5     # G falls (through the driver) at 0.5 ns
T_PULSE_NS = 1.0    # pulse starts 0.5 ns into hold
SETTLE_NS = 1.5     # check Q and the nodes max(1.5 ns, 30 tau_f) after the pulse start
TMAX_PS = 2.0       # largest time step: the solver then injects the stated charge (>= it, to 0.1 %)
STEP_PS = 5.0       # dlhq_1 qint: same 0.04 fC bracket as with 2 ps (10 ps moved it 0.08 fC)


def check_time_ns(tau_f_ps: float) -> float:
    return T_PULSE_NS + max(SETTLE_NS, 30 * tau_f_ps * 1e-3)
LOAD_FF = 5.0


@dataclass
class UpsetRow:
    node: str
    stored: int          # value written into the latch (= Q)
    node_value: int      # logic value of the node before the pulse
    charge_fc: float
    flipped: bool
    v_min: float         # node voltage extremes from the pulse to the check
    v_max: float
    q_after: str         # logic value of Q at the check time
    nodes_after: dict[str, str] = field(default_factory=dict)
    injected_fc: float = 0.0  # charge the simulator really injected (integral of the source)

    def as_dict(self) -> dict:
        return {"node": self.node, "stored": self.stored, "node_value": self.node_value,
                "charge_fc": self.charge_fc, "flipped": self.flipped, "v_min": round(self.v_min, 4),
                "v_max": round(self.v_max, 4), "q_after": self.q_after, "nodes_after": dict(self.nodes_after),
                "injected_fc": round(self.injected_fc, 3)}


@dataclass
class UpsetResult:
    ok: bool
    cell: str
    corner: str
    netlist: Path
    charge_fc: float
    tau_r_ps: float
    tau_f_ps: float
    rows: list[UpsetRow] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)
    parasitics: tuple[int, int] = (0, 0)
    schematic: bool = False
    run_dir: Path | None = None

    @property
    def flipped(self) -> list[UpsetRow]:
        return [r for r in self.rows if r.flipped]

    def summary(self) -> dict:
        return {"ok": self.ok, "cell": self.cell, "corner": self.corner, "netlist": str(self.netlist),
                "charge_fc": self.charge_fc, "tau_r_ps": self.tau_r_ps, "tau_f_ps": self.tau_f_ps,
                "schematic": self.schematic, "parasitics": {"C": self.parasitics[0], "R": self.parasitics[1]},
                "rows": [r.as_dict() for r in self.rows], "problems": list(self.problems)}


def _check_netlist(netlist: Path, allow_schematic: bool) -> tuple[tuple[int, int], bool]:
    if allow_schematic and is_schematic(netlist):
        return (0, 0), True
    return require_parasitics(netlist), False


def pulse_amplitude(charge_fc: float, tau_r_ps: float, tau_f_ps: float) -> float:
    """Peak-scale I0 (A) of the double exponential carrying ``charge_fc``."""
    if not (tau_f_ps > tau_r_ps > 0):
        raise ItselError(f"pulse needs tau_f > tau_r > 0 (got tau_r={tau_r_ps} ps, tau_f={tau_f_ps} ps)")
    return charge_fc * 1e-15 / ((tau_f_ps - tau_r_ps) * 1e-12)


def upset_deck(kit: Kit, netlist_text: str, cell: CellSpec, corner_name: str, nodes: Sequence[str],
               stored: int, node: str | None = None, node_value: int | None = None,
               charge_fc: float = 0.0, tau_r_ps: float = 5.0, tau_f_ps: float = 50.0) -> str:
    """One hold-state bench; ``node`` None is the probe run (no pulse)."""
    _, vdd, _ = corner_info(corner_name)
    net = {n: f"n_{spice_safe(n)}" for n in nodes}
    t_check = check_time_ns(tau_f_ps)
    end = t_check + 0.1
    lines = [bench_header(kit, corner_name, f"ITSEL upset bench {cell.name} {corner_name} "
                                            f"stored={stored} node={node} Q={charge_fc:g}fC "
                                            f"tau_r={tau_r_ps:g}ps tau_f={tau_f_ps:g}ps"),
             netlist_text,
             "Vdd vdd 0 {vdd}",
             driven_input("D", [(0.0, stored)], vdd, 20.0, end),
             driven_input("G", [(0.0, 1), (T_HOLD_NS, 0)], vdd, 20.0, end),
             dut_line(cell, nodes, net),
             f"Cload {BENCH_NET['Q']} 0 {LOAD_FF:g}f"]
    if node is not None and charge_fc > 0:
        i0 = pulse_amplitude(charge_fc, tau_r_ps, tau_f_ps)
        a, b = (net[node], "0") if node_value == 1 else ("0", net[node])
        t0 = T_PULSE_NS * 1e-9
        lines.append(f"Iupset {a} {b} EXP(0 {i0:.6g} {t0:.6g} {tau_r_ps * 1e-12:.6g} "
                     f"{t0:.6g} {tau_f_ps * 1e-12:.6g})")
    lines.append(f".tran {STEP_PS:g}p {end:g}n 0 {TMAX_PS:g}p")
    if node is not None and charge_fc > 0:
        lines.append(".save all @iupset[current]")
        lines.append(f".meas tran qinj integ @iupset[current] from={T_PULSE_NS:g}n to={end:g}n")
    pre = T_PULSE_NS - 0.01
    lines.append(f".meas tran qpre find v({BENCH_NET['Q']}) at={pre:g}n")
    lines.append(f".meas tran qend find v({BENCH_NET['Q']}) at={t_check:g}n")
    for n in nodes:
        s = spice_safe(n).lower()
        lines.append(f".meas tran pre_{s} find v({net[n]}) at={pre:g}n")
        lines.append(f".meas tran end_{s} find v({net[n]}) at={t_check:g}n")
        lines.append(f".meas tran min_{s} min v({net[n]}) from={T_PULSE_NS:g}n to={t_check:g}n")
        lines.append(f".meas tran max_{s} max v({net[n]}) from={T_PULSE_NS:g}n to={t_check:g}n")
    lines += [".control", "set num_threads=1", "run", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _get(meas: dict[str, float], key: str, deck) -> float:
    if key not in meas:
        raise ItselError(f"ngspice measured no {key} in {deck}")
    return meas[key]


@dataclass
class _Probe:
    q: str
    nodes: dict[str, str]


def _probe(kit, text, cell, corner_name, nodes, stored, run_dir) -> _Probe:
    _, vdd, _ = corner_info(corner_name)
    deck = upset_deck(kit, text, cell, corner_name, nodes, stored)
    sim = run_deck(kit, deck, run_dir, name="probe")
    q = logic(_get(sim.measures, "qpre", sim.deck), vdd)
    vals = {n: logic(_get(sim.measures, f"pre_{spice_safe(n).lower()}", sim.deck), vdd) for n in nodes}
    return _Probe(q=q, nodes=vals)


def _pulse_run(kit, text, cell, corner_name, nodes, stored, node, node_value, charge_fc,
               tau_r_ps, tau_f_ps, run_dir) -> UpsetRow:
    _, vdd, _ = corner_info(corner_name)
    deck = upset_deck(kit, text, cell, corner_name, nodes, stored, node, node_value,
                      charge_fc, tau_r_ps, tau_f_ps)
    sim = run_deck(kit, deck, run_dir, name="upset")
    m = sim.measures
    pre = {n: logic(_get(m, f"pre_{spice_safe(n).lower()}", sim.deck), vdd) for n in nodes}
    end = {n: logic(_get(m, f"end_{spice_safe(n).lower()}", sim.deck), vdd) for n in nodes}
    q_end = logic(_get(m, "qend", sim.deck), vdd)
    s = spice_safe(node).lower()
    flipped = q_end != str(stored) or any(end[n] != pre[n] for n in nodes)
    injected = abs(_get(m, "qinj", sim.deck)) * 1e15 if charge_fc > 0 else 0.0
    return UpsetRow(node=node, stored=stored, node_value=node_value, charge_fc=charge_fc, flipped=flipped,
                    v_min=_get(m, f"min_{s}", sim.deck), v_max=_get(m, f"max_{s}", sim.deck),
                    q_after=q_end, nodes_after=end, injected_fc=injected)


def _probes(kit, text, cell, corner_name, nodes, run_dir, workers) -> tuple[dict[int, _Probe], list[str]]:
    problems: list[str] = []
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        futs = {s: ex.submit(_probe, kit, text, cell, corner_name, nodes, s, run_dir / f"probe_{s}")
                for s in (0, 1)}
        probes = {s: f.result() for s, f in futs.items()}
    for s, p in probes.items():
        if p.q != str(s):
            problems.append(f"stored {s}: Q is {p.q} in hold before any pulse (write failed)")
        bad = [n for n, v in p.nodes.items() if v not in "01"]
        if bad:
            problems.append(f"stored {s}: node(s) {', '.join(bad)} not at a logic level in hold")
        if set(nodes) == set(DICE_NODES):
            wrong = [n for n in nodes if p.nodes[n] in "01" and int(p.nodes[n]) != (s if DICE_POLARITY[n] else 1 - s)]
            if wrong:
                problems.append(f"stored {s}: node(s) {', '.join(wrong)} hold the wrong value "
                                f"(X0,X2 must hold D and X1,X3 !D)")
    return probes, problems


def check_upsets(kit: Kit, netlist: Path, cell: CellSpec, corner: str, run_dir: Path,
                 charge_fc: float = 50.0, tau_r_ps: float = 5.0, tau_f_ps: float = 50.0,
                 nodes: Sequence[str] = DICE_NODES, workers: int = 2,
                 allow_schematic: bool = False) -> UpsetResult:
    """Inject ``charge_fc`` at each storage node for both stored values in
    hold; ok when nothing flips.  ``workers`` ngspice runs at a time."""
    netlist = Path(netlist)
    par, schematic = _check_netlist(netlist, allow_schematic)
    pulse_amplitude(charge_fc, tau_r_ps, tau_f_ps)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    text = prepare_netlist(netlist, cell, expose=nodes)
    probes, problems = _probes(kit, text, cell, corner, nodes, run_dir, workers)
    rows: list[UpsetRow] = []
    if not problems:
        jobs = [(n, s) for s in (0, 1) for n in nodes]
        with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
            futs = [ex.submit(_pulse_run, kit, text, cell, corner, nodes, s, n, int(probes[s].nodes[n]),
                              charge_fc, tau_r_ps, tau_f_ps, run_dir / f"{spice_safe(n)}_{s}")
                    for n, s in jobs]
            rows = [f.result() for f in futs]
        short = [r for r in rows if r.injected_fc < charge_fc]
        if short:
            problems.append("the simulator injected less than the stated charge: "
                            + ", ".join(f"{r.node}/{r.stored}: {r.injected_fc:.3f} fC" for r in short))
    ok = not problems and bool(rows) and not any(r.flipped for r in rows)
    return UpsetResult(ok=ok, cell=cell.name, corner=corner, netlist=netlist, charge_fc=charge_fc,
                       tau_r_ps=tau_r_ps, tau_f_ps=tau_f_ps, rows=rows, problems=problems,
                       parasitics=par, schematic=schematic, run_dir=run_dir)


@dataclass
class QcritResult:
    qcrit_fc: float       # smallest charge found to flip (math.inf: none up to hi_fc)
    node: str
    stored: int
    node_value: int
    corner: str
    tau_r_ps: float
    tau_f_ps: float
    steps: int
    lo_fc: float          # largest charge found not to flip
    hi_fc: float


def qcrit_search(kit: Kit, netlist: Path, cell: CellSpec, corner: str, node: str, stored: int,
                 run_dir: Path, steps: int = 10, hi_fc: float = 200.0, lo_fc: float = 0.0,
                 tau_r_ps: float = 5.0,
                 tau_f_ps: float = 50.0, nodes: Sequence[str] | None = None,
                 allow_schematic: bool = False) -> QcritResult:
    """Critical charge by bisection on [lo_fc, hi_fc] with a fixed number of
    steps (resolution (hi_fc - lo_fc) / 2**steps).  hi_fc not flipping gives
    qcrit_fc = math.inf; lo_fc > 0 flipping raises ItselError (bracket too high)."""
    netlist = Path(netlist)
    _check_netlist(netlist, allow_schematic)
    if steps < 1:
        raise ItselError("qcrit needs at least one bisection step")
    nodes = list(nodes) if nodes else ([*DICE_NODES] if node in DICE_NODES else [node])
    if node not in nodes:
        nodes.append(node)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    text = prepare_netlist(netlist, cell, expose=nodes)
    probe = _probe(kit, text, cell, corner, nodes, stored, run_dir / "probe")
    if probe.q != str(stored) or probe.nodes[node] not in "01":
        raise ItselError(f"{cell.name} {corner}: stored {stored} not held before the pulse "
                         f"(Q={probe.q}, {node}={probe.nodes[node]}); see {run_dir / 'probe'}")
    nv = int(probe.nodes[node])

    def flips(q: float, i: int) -> bool:
        return _pulse_run(kit, text, cell, corner, nodes, stored, node, nv, q, tau_r_ps, tau_f_ps,
                          run_dir / f"step_{i:02d}").flipped

    lo, hi = float(lo_fc), float(hi_fc)
    if not (0.0 <= lo < hi):
        raise ItselError(f"qcrit bracket must satisfy 0 <= lo_fc < hi_fc (got {lo_fc}, {hi_fc})")
    if not flips(hi, 0):
        return QcritResult(math.inf, node, stored, nv, corner, tau_r_ps, tau_f_ps, steps, hi, hi)
    if lo > 0.0 and flips(lo, 99):
        raise ItselError(f"{cell.name} {corner} {node}: flips already at lo_fc={lo} fC; lower the bracket")
    for i in range(1, steps + 1):
        mid = 0.5 * (lo + hi)
        if flips(mid, i):
            hi = mid
        else:
            lo = mid
    return QcritResult(hi, node, stored, nv, corner, tau_r_ps, tau_f_ps, steps, lo, hi)


def qcrit(kit: Kit, netlist: Path, cell: CellSpec, corner: str, node: str, stored: int,
          run_dir: Path, steps: int = 10, **kw) -> float:
    """Critical charge in fC (bisection, ``steps`` fixed); math.inf when even
    ``hi_fc`` (default 200 fC) does not flip the cell."""
    return qcrit_search(kit, netlist, cell, corner, node, stored, run_dir, steps=steps, **kw).qcrit_fc
