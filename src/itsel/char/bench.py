"""What every characterization deck shares: the cell wrapped by name, the
supplies, net names by role, the ``.tran``/``.control`` tail, the run with a
count-bounded retry, and the worker pool."""
from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

import numpy as np

from .. import corners
from ..cells import CellSpec
from ..errors import ItselError
from ..kit import Kit
from ..sim.netlist import load_core, prepare_netlist, spice_safe, wrapper_name, wrapper_ports
from ..sim.ngspice import Ledger, model_lines, run_deck
from .measure import Wave, read_wave
from .roles import CellRoles, roles_of

TSTEP = 2e-12  # s: largest time step of a deck at the fastest slews
TSTEP_PER_SLEW = 1 / 60  # ... and at longer slews: this fraction of the slowest input slew in the deck
TSTEP_CONS = 4e-12  # s: largest step of the pass/fail trials at the fastest slews
TSTEP_TRIAL_MAX = 10e-12  # s: ... and at most this at any slew (tmax_trial)
RETRY_TMAX = (1.0, 0.93, 0.81)  # max-step factors tried in turn when ngspice aborts
# time steps that follow the events (run(), steps "events")
QUIET_TMAX = 40e-12  # s: largest step of the quiet time of the run itself
PILOT_TMAX = 200e-12  # s: largest step of the pilot run (it only finds where nodes move)
EVENT_DV = 0.02  # a node moving faster than this fraction of VDD per QUIET_TMAX is moving
EVENT_HALF = 100e-12  # s (x tscale): the fine stretch reaches this far before and after the moving one ...
EVENT_HALF_PER_SLEW = 0.2  # ... plus this many of the deck's slowest input slew
EVENT_HALF_UNKNOWN = 600e-12  # s: ... or this far when the caller does not give that slew
BP_PER_TMAX = 3  # breakpoints every this many of the deck's own largest step over a moving stretch
STATE_LEVEL = 0.02  # a deck started in a state (Bench.state_ic): its outputs and held storage nodes
#                     within this fraction of VDD of their rails before the first test event
STATE_LEAD = 0.05e-9  # s (x tscale): from the start of such a deck to the first test ramp's start
# the stages of a characterization, by the run folder each writes under the characterization's folder
STAGES = {"cal": "drivers", "cal_pre": "drivers", "arc": "arcs", "cons": "constraints", "mpw": "pulse_widths",
          "pincap": "pin_capacitance", "leak": "leakage"}


OUT_EDGE = (0.012e-9, 3.5e-9)  # estimate of an output's 20-80 % time: s + s/pF x load
TSTEP_PER_EDGE = 1 / 8  # at most this fraction of the fastest output edge expected


def tmax_for(slew_ns: float, base: float = TSTEP, load_pf: float | None = None) -> float:
    """Largest time step for a deck whose slowest input edge is ``slew_ns``
    and whose outputs drive ``load_pf`` (None: no output edge is measured).
    ngspice's own step control let a 15 ps output edge pass in one 21 ps step
    (slew 1.263 ns, 1 fF), so the step also follows the fastest output edge."""
    t = slew_ns * 1e-9 * TSTEP_PER_SLEW
    if load_pf is not None:
        t = min(t, (OUT_EDGE[0] + OUT_EDGE[1] * load_pf) * TSTEP_PER_EDGE)
    return max(base, t)


def tmax_trial(slew_ns: float) -> float:
    """Largest time step of a pass/fail trial (constraints, pulse widths):
    TSTEP_CONS at the fastest slews, following the slowest input edge as
    :func:`tmax_for` does, never over TSTEP_TRIAL_MAX.  No output-edge clamp
    (tmax_for's): a trial reads Q's 50 % crossings only, which a 10 ps step
    moved by under 1 ps against 4 ps on the DICE latch (typ, trials at input
    slews 0.0186-2.5074 ns), while a 24.6 ns trial ran 2.5 times faster."""
    return min(max(TSTEP_CONS, slew_ns * 1e-9 * TSTEP_PER_SLEW), TSTEP_TRIAL_MAX)


@dataclass
class Bench:
    """Everything a deck needs that does not change between runs."""
    kit: Kit
    corner: str
    vdd: float
    cell: CellSpec
    roles: CellRoles
    include: Path  # netlist text with the <cell>_itsel wrapper
    wrapper: str
    tscale: float  # 1 at typ and fast; longer windows at the slow corner
    storage: tuple[tuple[str, int], ...] = ()  # storage nodes exposed as wrapper ports (node, polarity)
    holds: tuple[tuple[str, tuple[tuple[str, int], ...]], ...] = ()  # node -> (role, value) when its latch holds
    root: Path | None = None  # the run folder of the characterization: a run's stage is its first sub-folder
    ledger: Ledger = field(default_factory=Ledger)  # ngspice runs, time points and CPU per stage
    steps: str = "events"  # time steps: "events" (follow the events) or "dense" (the reference); run()

    def stage_of(self, run_dir: Path) -> str:
        """The stage a run folder belongs to (STAGES of its first sub-folder under ``root``)."""
        try:
            first = Path(run_dir).resolve().relative_to(Path(self.root).resolve()).parts[0]
        except (ValueError, IndexError, TypeError):
            return "other"
        return STAGES.get(first, first)

    def holding(self, node: str, inputs: dict[str, int]) -> bool:
        """Whether the storage latch of ``node`` holds (is not transparent) at these inputs."""
        cond = dict(self.holds).get(node, ())
        return all(inputs.get(r) == v for r, v in cond)

    def can_start_in(self, state) -> bool:
        """Whether a deck can start in ``state`` itself (:meth:`state_ic`):
        every storage node of the cell data is a wrapper port and the state's Q is known."""
        return bool(self.storage) and state.q is not None

    def state_ic(self, state, sfx: str = "") -> str:
        """``.ic`` of every storage node whose latch holds in ``state``, at the
        level the stored Q gives it (polarity 1: Q, 0: its complement): the
        operating point the transient starts from is solved with those nodes
        held there (no ``uic``), so it is the cell settled in that state, with
        its inputs at the state's levels (no walk to it).  (A ``.nodeset`` is
        only the solver's first guess: on the 62-transistor flip-flop the operating point
        came out at the held latch's metastable point, every node of it at
        0.58 V.)  The nodes of a transparent latch follow the inputs and are
        left to the solver; a deck that reads the state checks it before its
        test events (:meth:`state_problems`)."""
        if not self.can_start_in(state):
            raise ItselError(f"a deck cannot start in state {state.when(self.roles)}: storage nodes not "
                             f"exposed or Q unknown")
        ins = state.inputs
        sets = [f"v({self.node_net(n, sfx)})={self.vdd * (state.q if pol else 1 - state.q):g}"
                for n, pol in self.storage if self.holding(n, ins)]
        return f".ic {' '.join(sets)}\n" if sets else ""

    def state_vectors(self, state, sfx: str = "") -> dict[str, int]:
        """Vector -> logic level that ``state`` implies: the outputs, and the
        storage nodes of every latch that holds in it."""
        want = {f"v({self.net(o, sfx)})": self.roles.out_value(o, state.q) for o in self.roles.outputs}
        want |= {f"v({self.node_net(n, sfx)})": (state.q if pol else 1 - state.q) for n, pol in self.storage
                 if self.holding(n, state.inputs)}
        return want

    def state_problems(self, w, state, t: float, sfx: str = "") -> list[str]:
        """The vectors of :meth:`state_vectors` that are not within STATE_LEVEL
        x VDD of their rail at time ``t`` of the wave (a vector the wave lacks
        is a problem too): a deck started in ``state`` holds it until its first
        test event."""
        out = []
        for vec, v in self.state_vectors(state, sfx).items():
            if vec.lower() not in w.v:
                out.append(f"{vec} not in the wave")
                continue
            x = w.at(vec, t)
            if not (x >= (1 - STATE_LEVEL) * self.vdd if v else x <= STATE_LEVEL * self.vdd):
                out.append(f"{vec} = {x:.3f} V at {t * 1e9:.4f} ns, not {v}")
        return out

    @property
    def pins(self):
        """Legacy (itsel.libcheck): the driver keys of data and the gate (roles)."""
        from types import SimpleNamespace

        return SimpleNamespace(data="data", enable=self.roles.gate)

    def header(self, title: str) -> str:
        return (f"* {title}\n{model_lines(self.kit, self.corner)}"
                f".include {self.include}\n"
                f"Vvdd vdd_cell 0 {self.vdd}\nVdrv vdd_drv 0 {self.vdd}\n")

    def net(self, role: str, sfx: str = "") -> str:
        return f"{role}{sfx}"

    def node_net(self, node: str, sfx: str = "") -> str:
        return f"s_{spice_safe(node).lower()}{sfx}"

    def dut(self, name: str, sfx: str = "", vdd: str = "vdd_cell") -> str:
        nets = {p: self.net(r, sfx) for r, p in self.roles.pins}
        nets[self.roles.vdd] = vdd
        nets[self.roles.vss] = "0"
        nets |= {n: self.node_net(n, sfx) for n, _ in self.storage}
        ports = wrapper_ports(self.cell, [n for n, _ in self.storage])
        return f"X{name} {' '.join(nets[p] for p in ports)} {self.wrapper}\n"

    def loads(self, sfx: str, load_pf: float) -> str:
        return "".join(f"C{o}{sfx} {self.net(o, sfx)} 0 {load_pf * 1e-12:.6g}\n" for o in self.roles.outputs)


def control(t_stop: float, vectors: Sequence[str], tmax: float = TSTEP, out: str = "wave.txt",
            options: str = "") -> str:
    """The deck's tail: the transient, and only ``vectors`` kept and written
    (``.save``: keeping every node of an extracted netlist costs about 15 %
    more CPU)."""
    return (f".option minbreak=1e-14 {options}\n.tran {tmax:.3g} {t_stop:.6e} 0 {tmax:.3g}\n"
            f".save {' '.join(vectors)}\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            f"run\nwrdata {out} {' '.join(vectors)}\nquit\n.endc\n.end\n")


def run(b: Bench, deck: str, run_dir: Path, name: str = "deck", slew_ns: float | None = None) -> Wave:
    """Run a deck with the bench's time steps (``b.steps``):

    * "dense" (the reference): the deck's own largest step over the whole run;
    * "events": time steps that follow the events.  A pilot run at
      PILOT_TMAX finds where any saved node voltage moves (faster than
      EVENT_DV x VDD per QUIET_TMAX between two pilot points).  The run itself
      keeps QUIET_TMAX in quiet time and puts a breakpoint every BP_PER_TMAX
      x the deck's own step over each moving stretch, widened on both sides
      by EVENT_HALF (x tscale) plus EVENT_HALF_PER_SLEW x the deck's slowest
      input slew ``slew_ns`` (a slow input moves the cell's inner nodes, which
      no saved vector shows, well before its output edge; without
      ``slew_ns``: EVENT_HALF_UNKNOWN).  ngspice lands a time point on every
      breakpoint and restarts small after it, so the steps there come out
      finer than the breakpoint spacing (about five points per spacing).
      Input ramps are source corners, themselves breakpoints.  A deck whose
      own step is already QUIET_TMAX or more runs once, as dense; a pilot in
      which no saved node moves that fast (slow input ramps alone, no output
      edge) is the run.
    """
    m = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    if not m:
        raise ItselError("deck without a '.tran step stop 0 tmax' line")
    tmax = float(m.group(3))
    if b.steps == "dense" or tmax >= QUIET_TMAX:
        return run_fixed(b, deck, run_dir, name)
    if b.steps != "events":
        raise ItselError(f"unknown time-step method {b.steps!r} (dense, events)")
    pilot = deck.replace(m.group(0), f".tran {m.group(1)} {m.group(2)} 0 {PILOT_TMAX:.4g}")
    w = run_fixed(b, pilot, Path(run_dir) / "pilot", name)
    half = (EVENT_HALF * b.tscale + EVENT_HALF_PER_SLEW * slew_ns * 1e-9 if slew_ns is not None
            else EVENT_HALF_UNKNOWN)
    spans = moving_spans(w, b.vdd, half)
    if not spans:  # nothing moves faster than the pilot's steps follow: the pilot is the run
        return w
    final = deck.replace(m.group(0), f".tran {m.group(1)} {m.group(2)} 0 {QUIET_TMAX:.4g}")
    bp = breakpoint_source(spans, BP_PER_TMAX * tmax, float(m.group(2)))
    final = final.replace("\n.control\n", "\n" + bp + ".control\n", 1)
    return run_fixed(b, final, run_dir, name)


def moving_spans(w: Wave, vdd: float, half: float) -> list[tuple[float, float]]:
    """Merged time spans, widened by ``half`` on each side, over which some
    saved node voltage of the wave moves faster than EVENT_DV x VDD per
    QUIET_TMAX between two consecutive points."""
    t = w.t
    act = np.zeros(len(t) - 1, dtype=bool)
    dt = np.diff(t)
    for k, v in w.v.items():
        if k.startswith("v("):
            act |= np.abs(np.diff(v)) >= EVENT_DV * vdd * np.maximum(dt, 1e-15) / QUIET_TMAX
    spans: list[list[float]] = []
    for i in np.nonzero(act)[0]:
        a, c = t[i] - half, t[i + 1] + half
        if spans and a <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], c)
        else:
            spans.append([a, c])
    return [(max(0.0, a), c) for a, c in spans]


def breakpoint_source(spans: list[tuple[float, float]], dt: float, t_stop: float) -> str:
    """A source alone on its node (``brk``) whose PWL corners lie every ``dt``
    over each span: each corner is a breakpoint of the run."""
    ts: list[float] = []
    for a, c in spans:
        n = int(math.ceil((min(c, t_stop) - a) / dt - 1e-9))
        ts += [a + k * dt for k in range(n + 1)]
    ts = sorted({round(x, 15) for x in ts if 0.0 < x < t_stop})
    pts = ["0 0"] + [f"{x:.9e} 0" for x in ts]
    lines = [" ".join(pts[i:i + 8]) for i in range(0, len(pts), 8)]
    return "Vbrk brk 0 PWL(" + "\n+ ".join(lines) + ")\n"


def run_fixed(b: Bench, deck: str, run_dir: Path, name: str = "deck") -> Wave:
    """Run a deck at its own largest step; when ngspice aborts ('timestep too
    small' at a breakpoint, seen with the PSP models) or stops short, rerun
    with a slightly smaller maximum step (count-bounded: len(RETRY_TMAX) runs)."""
    m = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    if not m:
        raise ItselError("deck without a '.tran step stop 0 tmax' line")
    t_stop = float(m.group(2))
    run_dir = Path(run_dir)
    why = ""
    for f in RETRY_TMAX:
        tmax = float(m.group(3)) * f
        d = deck if f == 1.0 else deck.replace(m.group(0), f".tran {m.group(1)} {m.group(2)} 0 {tmax:.4g}")
        (run_dir / "wave.txt").unlink(missing_ok=True)
        r = run_deck(b.kit, d, run_dir, name, allow_abort=True, ledger=b.ledger, stage=b.stage_of(run_dir))
        if "aborted" not in r.stdout.lower() and (run_dir / "wave.txt").is_file():
            w = read_wave(run_dir / "wave.txt")
            if w.t[-1] >= t_stop * (1 - 1e-6):
                return w
            why = f"stopped at {w.t[-1] * 1e9:.4f} ns of {t_stop * 1e9:.4f} ns"
        else:
            why = "simulation aborted"
    raise ItselError(f"ngspice on {run_dir / name}.sp: {why} (after {len(RETRY_TMAX)} runs)")


def pmap(jobs: int, fn: Callable, items: list) -> list:
    if jobs <= 1 or len(items) <= 1:
        return [fn(x) for x in items]
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(fn, items))


def tscale_for(corner: str) -> float:
    c = corners.get(corner)
    return 1.0 if c.vdd >= 1.15 and c.temp <= 85 else 1.8


def make_bench(kit: Kit, netlist: Path, cell: CellSpec, corner: str, run_dir: Path) -> Bench:
    """The cell wrapped by name (its storage nodes exposed when the netlist has
    them all: a netlist extracted from a layout keeps labelled names only)."""
    c = corners.get(corner)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    roles = roles_of(cell)
    nets = load_core(netlist, cell.name).nets()
    pol = cell.storage_polarity()
    storage = tuple((n, v) for n, v in pol.items()) if pol and all(n in nets for n in pol) else ()
    inc = run_dir / f"{cell.name}_itsel.spice"
    inc.write_text(prepare_netlist(netlist, cell, expose=[n for n, _ in storage]))
    holds = tuple((n, s.holds_when) for s in cell.storage for n in s.node_names)
    return Bench(kit, corner, c.vdd, cell, roles, inc.resolve(), wrapper_name(cell), tscale_for(corner),
                 storage, holds, run_dir.resolve())


def fmt_time(t: float) -> str:
    return f"{t * 1e9:.4f} ns" if math.isfinite(t) else str(t)
