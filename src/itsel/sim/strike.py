"""Strike benches: independent copies of a storage cell in one ngspice deck,
each driven into one state and struck by double-exponential current pulses.

Everything comes from the cell's data (``cell.storage``: latches, their nodes
with polarity, pairs, ``holds_when``; pins by role), never from a pin or
cell name.

Each copy holds one state of one storage latch (:mod:`itsel.sim.storage`).
The control pin of each copy has its own two-inverter driver
(:data:`itsel.sim.netlist.DRIVER_SUBCKT`); q/qn outputs carry ``LOAD_FF``.

A hit removes charge from a node holding 1 and adds charge to a node holding 0
(the node's value follows from its polarity and ``s``; the probe run checks
that the netlist agrees).  The current is

    I(t) = I0 (exp(-t/tau_f) - exp(-t/tau_r)),  charge Q = I0 (tau_f - tau_r),

starting at the strike time (a breakpoint: the solver lands on it).  Two
time-step schemes (``StrikeSession(timestep=...)``):

* ``"fixed"`` (the reference): the largest time step is ``TMAX_PS`` (5 ps)
  over the whole run.  The source carries Q (1 + CHARGE_MARGIN) because the
  5 ps steps lose about 0.2 % of it (ngspice's integral comes out about
  0.3 % over Q).  5 ps, not 2: on the DICE latch at slow every hold, pair and
  window figure came out the same to the bisection's step, in half the time
  (10 ps moved one pair figure by a step).
* ``"events"``: small steps only where something moves.  The largest step is
  ``QUIET_PS`` (50 ps); one PWL source of no consequence puts breakpoints
  (ngspice lands on every PWL corner and, after each, restarts with a tenth
  of the gap to the next one and grows from there) at ``HIT_MARKS`` after
  each strike (1-4 tau_r over the rise, 0.6-6.4 tau_f over the decay) and at
  ``EDGE_MARKS_PS`` after each edge of a control source (the driver and the
  latch switching).  Measured on the DICE extraction (typ and slow; pairs a
  bisection step either side of their Qcrit, closing-edge strikes a step
  either side of the window's Qcrit, 200 fC hits): every flip judged as with
  ``"fixed"``, the control pin's 50 % time within 0.3 ps, a third to a half
  of the time points; ngspice's integral of each hit 0.45-0.65 % over Q with
  the same CHARGE_MARGIN (the rise is resolved finer than at 5 ps, the decay
  coarser: -0.05 to +0.15 % against the source's own charge), inside
  [Q, Q (1 + CHARGE_TOL)] with room on both sides, so CHARGE_MARGIN is kept.

ngspice's own integral of each source must lie in [Q, Q (1 + CHARGE_TOL)]
(checked on every run, both schemes).

A copy *flips* when, ``settle_ns`` after its strike (and no earlier than
its latch's ``LatchPlan.settled_ns``: a flop's slave written at the master's
closing edge must have settled first), any storage node of any latch, q or qn
is not at the logic level the state implies (between 20 % and 80 % of VDD
counts as wrong).  The stimulus times that wait for another latch are scaled
by the corner (:func:`itsel.sim.storage.plan_cell`, ``tscale``).

The run starts from the DC state with the control pin at its first level, so
each copy has its own closing time (``Strike.close_ns``): a strike lands
shortly after t = 0 and decks stay short (the device evaluations, not the
number of processes, set the cost; each copy also costs its set-up, about a
quarter to a third of its share).  Data and clear pins are constant and tied to the rails; only the
control pin, whose edge matters, is driven through a gate.
"""
from __future__ import annotations

import itertools
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from ..cells import CellSpec
from ..errors import ItselError
from ..kit import Kit
from .func import logic
from .netlist import (DRIVER_NAME, bench_header, count_parasitics, is_schematic, load_core, prepare_netlist,
                      pwl, require_parasitics, spice_safe, wrapper_name, wrapper_ports)
from .ngspice import corner as corner_info
from .ngspice import Ledger, run_deck
from .storage import CAPTURE_LEAD_NS, FIRST_EDGE_NS, HOLD_AFTER_NS, CellPlan, LatchPlan, plan_cell  # noqa: F401

TAU_R_PS = 5.0
TAU_F_PS = 50.0
TMAX_PS = 5.0          # "fixed": largest time step, whole run (the stated charge is then injected)
STEP_PS = 5.0
QUIET_PS = 50.0        # "events": largest time step; breakpoints make it small where something moves
HIT_MARKS = ((1.0, 2.0, 3.0, 4.0),                          # "events": after each strike, in tau_r ...
             (0.6, 0.8, 1.2, 1.6, 2.4, 3.2, 4.8, 6.4))       # ... and in tau_f
EDGE_MARKS_PS = (10.0, 20.0, 40.0, 80.0, 160.0)  # "events": after the end of each control source edge
MARK_MERGE_PS = 1.0    # "events": breakpoints closer than this to the previous one are dropped
TIMESTEPS = ("fixed", "events")
SETTLE_NS = 1.0        # a copy is checked max(SETTLE_NS, 20 tau_f) after its strike
EDGE_PS = 20.0         # edge of the ideal source in front of the control pin's driver
LOAD_FF = 5.0          # on each q / qn output
OPEN_BEFORE_NS = 0.5   # the probe reads an open latch this long before its closing edge
CHARGE_TOL = 0.01      # ngspice's integral of a hit must lie in [Q, Q (1 + CHARGE_TOL)]
CHARGE_MARGIN = 0.005  # the source carries Q (1 + CHARGE_MARGIN): the 5 ps trapezoid loses about 0.2 %
                       # ("events": -0.05 .. +0.15 %, measured; see the module doc)
PRE_PS = 10.0          # levels read this long before a copy's strike
MAX_COPIES = 32        # copies per ngspice deck
MIN_COPIES = 4         # a round is split over the workers down to this many copies per deck


def pulse_amplitude(charge_fc: float, tau_r_ps: float = TAU_R_PS, tau_f_ps: float = TAU_F_PS) -> float:
    """Peak-scale I0 (A) of the double exponential carrying ``charge_fc``."""
    if not (tau_f_ps > tau_r_ps > 0):
        raise ItselError(f"pulse needs tau_f > tau_r > 0 (got tau_r={tau_r_ps} ps, tau_f={tau_f_ps} ps)")
    return charge_fc * 1e-15 / ((tau_f_ps - tau_r_ps) * 1e-12)


# ---------------------------------------------------------------------------
# strikes and their outcome
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Strike:
    """One copy: latch ``latch`` written with ``stored``, its control source
    closing at ``close_ns``; the ``hits`` (node, fC) all start at ``t_ns``
    (absolute).  No hits: a probe copy (levels read at ``t_ns``)."""
    latch: str
    stored: int
    close_ns: float
    t_ns: float
    hits: tuple[tuple[str, float], ...] = ()
    tag: str = ""


@dataclass
class Outcome:
    strike: Strike
    flipped: bool
    pre: dict[str, str]          # logic level of every storage node / output just before the strike
    end: dict[str, str]          # ... at the check time
    injected_fc: dict[str, float] = field(default_factory=dict)  # node -> ngspice's integral
    edge_ns: float | None = None  # 50 % time of the control pin at the closing edge
    deck: Path | None = None

    def short_hits(self) -> list[str]:
        """Hits whose injected charge is not the stated one (see CHARGE_TOL)."""
        bad = []
        for n, q in self.strike.hits:
            got = self.injected_fc.get(n, 0.0)
            if not (q <= got <= q * (1 + CHARGE_TOL)):
                bad.append(f"{n}: {got:.4f} fC for {q:g} fC")
        return bad


# ---------------------------------------------------------------------------
# netlists
# ---------------------------------------------------------------------------
def check_netlist(netlist: Path, allow_schematic: bool = False) -> tuple[tuple[int, int], bool]:
    """(C, R counts, schematic?).  A netlist without parasitics is refused
    unless ``allow_schematic`` (tests and development only): a kit CDL or the
    kit's schematic SPICE (X lines, no C or R)."""
    netlist = Path(netlist)
    if allow_schematic:
        if is_schematic(netlist):
            return (0, 0), True
        par = count_parasitics(netlist)
        if par == (0, 0):
            return par, True
        return par, False
    return require_parasitics(netlist), False


def netlist_text(netlist: Path, cell: CellSpec, expose: Sequence[str]) -> str:
    """prepare_netlist of the cell's own subcircuit only (a kit library file
    holds hundreds of cells: only the one needed is kept)."""
    core = load_core(Path(netlist), cell.name)
    path = Path(netlist)
    if is_schematic(path):
        return prepare_netlist(core, cell, expose=expose)
    return prepare_netlist(path if _hierarchical(path, cell.name) else core, cell, expose=expose)


def _hierarchical(path: Path, name: str) -> bool:
    from .netlist import read_subckts

    subs = read_subckts(path.read_text())
    body = subs[name].body if name in subs else []
    children = {ln.split()[-1] for ln in body if ln[:1].upper() == "X"}
    return bool(children & set(subs))


# ---------------------------------------------------------------------------
# the session: one cell, one netlist, one corner; decks run on `workers`
# ---------------------------------------------------------------------------
class StrikeSession:
    """Builds and runs strike decks for one cell/netlist/corner.  At most
    ``workers`` ngspice processes at a time, whatever number of threads
    calls :meth:`run`."""

    def __init__(self, kit: Kit, netlist: Path, cell: CellSpec, corner: str, run_dir: Path,
                 workers: int = 2, allow_schematic: bool = False, tau_r_ps: float = TAU_R_PS,
                 tau_f_ps: float = TAU_F_PS, max_copies: int = MAX_COPIES, tmax_ps: float = TMAX_PS,
                 timestep: str = "fixed"):
        pulse_amplitude(1.0, tau_r_ps, tau_f_ps)
        if timestep not in TIMESTEPS:
            raise ItselError(f"time-step scheme {timestep!r}: one of {', '.join(TIMESTEPS)}")
        self.timestep = timestep
        self.kit, self.cell, self.corner = kit, cell, corner
        self.netlist = Path(netlist)
        self.parasitics, self.schematic = check_netlist(self.netlist, allow_schematic)
        from ..char.bench import tscale_for  # the characterizer's time scale of the corner

        self.tscale = tscale_for(corner)
        self.plan = plan_cell(cell, self.tscale)
        _, self.vdd, _ = corner_info(corner)
        self.tau_r_ps, self.tau_f_ps = float(tau_r_ps), float(tau_f_ps)
        self.tmax_ps = float(tmax_ps)
        self.max_copies = max(1, int(max_copies))
        self.workers = max(1, int(workers))
        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.include = self.run_dir / "cell_upset.spice"
        self.include.write_text(netlist_text(self.netlist, cell, self.plan.strike_nets))
        self._slots = threading.Semaphore(self.workers)
        self._count = itertools.count()
        self._lock = threading.Lock()
        self.decks = 0
        self.copies = 0
        self.ledger = Ledger()  # ngspice runs, time points and CPU per stage (stage_of the round's tag)

    # -- deck text ------------------------------------------------------------
    @property
    def settle_ns(self) -> float:
        return max(SETTLE_NS, 20 * self.tau_f_ps * 1e-3)

    def check_ns(self, s: Strike) -> float:
        """When a copy is read: ``settle_ns`` after its strike, and not before
        its latch's no-hit state has settled (``LatchPlan.settled_ns``)."""
        return max(s.t_ns + self.settle_ns, self.plan.latch(s.latch).settled_ns(s.close_ns))

    def deck(self, strikes: Sequence[Strike], title: str = "") -> str:
        plan, vdd = self.plan, self.vdd
        end = max(self.check_ns(s) for s in strikes) + 0.01
        lines = [bench_header(self.kit, self.corner, f"ITSEL strike deck {self.cell.name} {self.corner} "
                                                     f"tau_r={self.tau_r_ps:g}ps tau_f={self.tau_f_ps:g}ps {title}"),
                 f".include {self.include}",
                 "Vdd vdd 0 {vdd}"]
        sources: dict[tuple, str] = {}
        e = EDGE_PS * 1e-12
        saves: list[str] = []
        edges: set[float] = set()  # control source edges (ns)
        ports = wrapper_ports(self.cell, plan.strike_nets)
        watch = list(plan.nodes) + [pin for pin, _ in plan.outputs]
        for k, s in enumerate(strikes):
            lp = plan.latch(s.latch)
            nets: dict[str, str] = {}
            for p in self.cell.pins:
                if p.use == "power":
                    nets[p.name] = "vdd"
                elif p.use == "ground":
                    nets[p.name] = "0"
                elif p.name == plan.data_pin:
                    nets[p.name] = "vdd" if s.stored else "0"
                elif p.name == plan.clear_pin:
                    nets[p.name] = "vdd"  # inactive (active low)
                else:
                    nets[p.name] = f"c{k}_{spice_safe(p.name)}"
            for n in plan.strike_nets:
                nets[n] = f"c{k}_n_{spice_safe(n)}"
            wave = lp.control_wave(s.close_ns)
            edges.update(t for t, _ in wave[1:])
            if wave not in sources:
                src = f"src{len(sources)}"
                pts: list[tuple[float, float]] = [(0.0, wave[0][1] * vdd)]
                for t, v in wave[1:]:
                    pts.append((t * 1e-9, pts[-1][1]))
                    pts.append((t * 1e-9 + e, v * vdd))
                pts.append((end * 1e-9, pts[-1][1]))
                lines.append(f"V{src} {src} 0 {pwl(pts)}")
                sources[wave] = src
            ctl = nets[lp.control_pin]
            lines.append(f"Xdrv{k} {sources[wave]} {ctl} vdd 0 {DRIVER_NAME}")
            lines.append(f"Xc{k} {' '.join(nets[p] for p in ports)} {wrapper_name(self.cell)}")
            for pin, _ in plan.outputs:
                lines.append(f"Cload{k}_{spice_safe(pin)} {nets[pin]} 0 {LOAD_FF:g}f")
            pre_t = s.t_ns - PRE_PS * 1e-3
            check = self.check_ns(s)
            for j, n in enumerate(watch):
                lines.append(f".meas tran c{k}_pre{j} find v({nets[n]}) at={pre_t:.6g}n")
                lines.append(f".meas tran c{k}_end{j} find v({nets[n]}) at={check:.6g}n")
                saves.append(f"v({nets[n]})")
            lines.append(f".meas tran c{k}_edge when v({ctl})={0.5 * vdd:.6g} {lp.close_dir}=1 "
                         f"td={s.close_ns - 0.01:.6g}n")
            saves.append(f"v({ctl})")
            want = plan.levels(s.stored)
            for j, (n, q) in enumerate(s.hits):
                i0 = pulse_amplitude(q * (1 + CHARGE_MARGIN), self.tau_r_ps, self.tau_f_ps)
                a, b = (nets[n], "0") if want[n] == 1 else ("0", nets[n])
                t0 = s.t_ns * 1e-9
                lines.append(f"Ihit{k}_{j} {a} {b} EXP(0 {i0:.8g} {t0:.9g} {self.tau_r_ps * 1e-12:.6g} "
                             f"{t0:.9g} {self.tau_f_ps * 1e-12:.6g})")
                lines.append(f".meas tran c{k}_q{j} integ @ihit{k}_{j}[current] from={s.t_ns:.6g}n "
                             f"to={check:.6g}n")
                saves.append(f"@ihit{k}_{j}[current]")
        starts = sorted({s.t_ns for s in strikes if s.hits})
        if self.timestep == "events":
            lines.append(f"Vbp bp 0 {pwl(self.marks(starts, edges))}")
            lines.append(f".tran {STEP_PS:g}p {end:.6g}n 0 {QUIET_PS:g}p")
        else:
            # a breakpoint at each strike start: the solver lands on it and resolves the 5 ps rise
            for i, t in enumerate(starts):
                lines.append(f"Vbp{i} bp{i} 0 PWL(0 0 {t * 1e-9:.9g} 0 {t * 1e-9 + 1e-13:.9g} 1)")
            lines.append(f".tran {STEP_PS:g}p {end:.6g}n 0 {self.tmax_ps:g}p")
        lines.append(".save " + " ".join(saves))
        lines += [".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def marks(self, starts: Sequence[float], edges: Sequence[float]) -> list[tuple[float, float]]:
        """("events") PWL points (s, V) of the breakpoint source: each strike
        start (ns) and HIT_MARKS after it, EDGE_MARKS_PS after the end of each
        control source edge (ns); marks closer than MARK_MERGE_PS to the
        previous one are dropped (the source's own corners already land)."""
        ps: set[float] = set()
        for t in starts:
            ps.add(t * 1e3)
            ps.update(t * 1e3 + k * self.tau_r_ps for k in HIT_MARKS[0])
            ps.update(t * 1e3 + k * self.tau_f_ps for k in HIT_MARKS[1])
        for t in edges:
            ps.update(t * 1e3 + EDGE_PS + k for k in EDGE_MARKS_PS)
        kept: list[float] = []
        for t in sorted(ps):
            if t > 0 and (not kept or t - kept[-1] >= MARK_MERGE_PS):
                kept.append(t)
        return [(0.0, 0.0)] + [(t * 1e-12, float(i % 2)) for i, t in enumerate(kept, 1)]

    # -- running ---------------------------------------------------------------
    def _run_chunk(self, strikes: Sequence[Strike], name: str) -> list[Outcome]:
        text = self.deck(strikes, name)
        with self._slots:
            sim = run_deck(self.kit, text, self.run_dir / name, name="strike", ledger=self.ledger,
                           stage=stage_of(name))
        with self._lock:
            self.decks += 1
            self.copies += len(strikes)
        m = sim.measures
        watch = list(self.plan.nodes) + [pin for pin, _ in self.plan.outputs]

        def get(key: str) -> float:
            if key not in m:
                raise ItselError(f"ngspice measured no {key} in {sim.deck}")
            return m[key]

        out = []
        for k, s in enumerate(strikes):
            pre = {n: logic(get(f"c{k}_pre{j}"), self.vdd) for j, n in enumerate(watch)}
            end = {n: logic(get(f"c{k}_end{j}"), self.vdd) for j, n in enumerate(watch)}
            want = self.plan.expected(s.stored)
            flipped = any(end[n] != str(v) for n, v in want.items())
            inj = {n: abs(get(f"c{k}_q{j}")) * 1e15 for j, (n, _) in enumerate(s.hits)}
            edge = m.get(f"c{k}_edge")
            out.append(Outcome(s, flipped, pre, end, inj, None if edge is None else edge * 1e9, sim.deck))
        short = [f"copy {k} ({o.strike.tag}): " + ", ".join(o.short_hits()) for k, o in enumerate(out)
                 if o.short_hits()]
        if short:
            raise ItselError(f"{sim.deck}: the injected charge is not the stated one (ngspice's integral "
                             f"must lie in [Q, Q (1 + {CHARGE_TOL:g})]): " + "; ".join(short))
        return out

    def run(self, strikes: Sequence[Strike], tag: str) -> list[Outcome]:
        """Run the strikes (in decks of at most ``max_copies`` copies, copies
        of similar strike times together) and return one Outcome per strike,
        in order."""
        if not strikes:
            return []
        order = sorted(range(len(strikes)),
                       key=lambda i: (round(strikes[i].t_ns, 4), round(strikes[i].close_ns, 4), i))
        # spread a small round over the workers, never below MIN_COPIES copies per deck
        size = min(self.max_copies, max(MIN_COPIES, -(-len(order) // self.workers)))
        chunks = [order[i:i + size] for i in range(0, len(order), size)]
        with self._lock:
            names = [f"{tag}_{next(self._count):04d}" for _ in chunks]
        results: list[Outcome | None] = [None] * len(strikes)
        with ThreadPoolExecutor(max_workers=min(self.workers, len(chunks))) as ex:
            futs = [ex.submit(self._run_chunk, [strikes[i] for i in ch], nm) for ch, nm in zip(chunks, names)]
            for ch, f in zip(chunks, futs):
                for i, o in zip(ch, f.result()):
                    results[i] = o
        return results  # type: ignore[return-value]


# the stages of the upset figures, by the first word of a round's tag
STAGES = {"probe": "upset_probe", "gate": "upset_gate", "hold": "upset_hold", "pair": "upset_pair",
          "win": "upset_window"}


def stage_of(name: str) -> str:
    """The upset stage of a round by its tag: gate, probe, hold, pair, window."""
    head = name.split("_", 1)[0]
    return STAGES.get(head, "upset_" + head)


# ---------------------------------------------------------------------------
# the probe: every latch, both values, no hit
# ---------------------------------------------------------------------------
@dataclass
class Probe:
    """Each latch in its states without a hit."""
    delay_ns: dict[tuple[str, int], float]       # (latch, stored) -> 50 % at the pin - source edge
    hold: dict[tuple[str, int], dict[str, str]]  # levels in hold (every node and output)
    open: dict[tuple[str, int], dict[str, str]]  # levels OPEN_BEFORE_NS before closing

    def hold_strike(self, plan: CellPlan, latch: str, stored: int, hits=(), tag: str = "") -> Strike:
        """A strike in the hold state of ``latch`` (``hold_after_ns`` after its earliest closing edge)."""
        lp = plan.latch(latch)
        return Strike(latch, stored, lp.min_close_ns, lp.min_close_ns + lp.hold_after_ns, tuple(hits), tag)

    def edge_strike(self, plan: CellPlan, latch: str, stored: int, offset_ps: float, hits=(),
                    tag: str = "") -> Strike:
        """A strike ``offset_ps`` after the closing edge's 50 % time at the control pin
        (negative: before); the source edge is placed so the strike comes early in the run."""
        lp = plan.latch(latch)
        d = self.delay_ns[(latch, stored)]
        first = max(FIRST_EDGE_NS, lp.min_close_ns - OPEN_BEFORE_NS)  # no strike before this
        close = max(lp.min_close_ns, first - d - offset_ps * 1e-3)
        return Strike(latch, stored, close, close + d + offset_ps * 1e-3, tuple(hits), tag)


def probe(session: StrikeSession) -> Probe:
    """Probe copies without hits; raises ItselError when a node or output is
    not at the value its polarity (data) and the stored value imply, in hold
    (every node and output, also after settling) or while the latch is open
    (its own nodes, OPEN_BEFORE_NS before it closes)."""
    plan = session.plan
    strikes = []
    for lp in plan.latches:
        for s in (0, 1):
            close = lp.min_close_ns + OPEN_BEFORE_NS
            strikes.append(Strike(lp.name, s, lp.min_close_ns, lp.min_close_ns + lp.hold_after_ns, tag="hold"))
            strikes.append(Strike(lp.name, s, close, close - OPEN_BEFORE_NS, tag="open"))
    res = session.run(strikes, "probe")
    out = Probe({}, {}, {})
    problems: list[str] = []
    for o in res:
        s = o.strike
        key = (s.latch, s.stored)
        if o.edge_ns is None:
            raise ItselError(f"{session.cell.name}: the {plan.latch(s.latch).control_pin} pin never crossed "
                             f"50 % at the closing edge of latch {s.latch}; see {o.deck}")
        every = s.tag == "hold"
        if every:
            out.delay_ns[key] = round(o.edge_ns - s.close_ns, 4)  # 0.1 ps: copies share sources
            out.hold[key] = o.pre
            when = "in hold, before any hit"
        else:
            out.open[key] = o.pre
            when = f"while latch {s.latch} is open ({OPEN_BEFORE_NS:g} ns before it closes)"
        if _wrong(session, s, o.pre, every):
            problems.append(_level_problem(session, s, o.pre, when, every))
        if o.flipped:
            problems.append(_level_problem(session, s, o.end, "after settling, without any hit"))
    if problems:
        raise ItselError(f"{session.cell.name} {session.corner}: the storage data do not match the netlist: "
                         + "; ".join(dict.fromkeys(problems)) + f" (probe decks under {session.run_dir})")
    return out


def _wrong(session: StrikeSession, s: Strike, levels: dict[str, str], every: bool) -> list[str]:
    plan = session.plan
    want = plan.expected(s.stored) if every else plan.latch(s.latch).expected(s.stored)
    return [n for n, v in want.items() if levels.get(n) != str(v)]


def _level_problem(session: StrikeSession, s: Strike, levels: dict[str, str], when: str,
                   every: bool = True) -> str:
    plan = session.plan
    want = plan.expected(s.stored) if every else plan.latch(s.latch).expected(s.stored)
    wrong = [n for n in want if levels.get(n) != str(want[n])]
    pol = plan.cell.storage_polarity()
    desc = ", ".join(f"{n} is {levels.get(n)} (expected {want[n]}"
                     + (f", polarity {pol[n]} in the data)" if n in pol else ")") for n in wrong)
    return f"latch {s.latch} storing {s.stored}: {desc} {when}"
