"""The toggle-rate bench: N extracted cells in series, the highest clock rate
at which an alternating pattern shifts through all of them bit for bit.

The chain (:class:`ChainBench`, one deck per period):

* stage k (1..N) is the cell's extracted netlist (the parasitic netlist is
  required: :func:`itsel.sim.netlist.require_parasitics`), its data pin on
  the previous stage's ``q`` output (stage 1's on the data driver), every pin
  connected by its ROLE (itsel.cells), never by its name;
* the last stage is loaded like the others: one more copy of the cell (the
  load copy) takes its ``q`` on its data pin and is clocked like stage N+1;
  the load copy is not observed.  A ``qn`` output is left as the cell has it,
  unloaded (on a net of its own, nothing else on it);
* a flip-flop chain has one clock; a latch chain two non-overlapping phases,
  odd stages (and the load copy when N+1 is odd) on phase 1, even ones on
  phase 2.  Each phase high lasts ``T/2 - GAP x T`` at its ideal source;
  phase 2 rises ``T/2`` after phase 1 rises, so ``GAP x T`` separates a
  phase's fall from the other's rise at the sources, and both phases pass
  through gates of the same sizes;
* every input is driven through real gates of the kit's own schematic
  netlist (libs.ref/sg13g2_stdcell/spice, :func:`itsel.kitcell.kit_spice`):
  an ideal source with ``EDGE_PS`` edges into a root buffer
  (``sg13g2_buf_<s>``, sized by :func:`root_size`) that drives one leaf
  buffer ``sg13g2_buf_1`` per stage (and one for the load copy); each leaf
  drives one clock (enable) pin.  The data goes through one ``sg13g2_buf_1``;
  the clear (role ``clear``, active low) through one root buffer to every
  stage's clear pin.  A kit gate's ports are recognised from its devices
  (supplies by the bulk terminals, the input as the port on gates only), not
  from their names;
* a cell with a clear starts with the clear low (from 0 to
  ``CLEAR_RELEASE_NS`` at its source), released ``LEAD_NS -
  CLEAR_RELEASE_NS + T`` before the first capturing edge's source edge, then
  held released.

Timing, in periods T from t0 = ``LEAD_NS + T`` (every source low before):

* flip-flop: rising clock edges at ``t0 + e T`` (e = 0, 1, ...), falls half
  a period later; pattern bit j enters the data driver at ``t0 + j T - T/2``
  (half a period before edge j); stage k captures bit j at edge ``j + k - 1``;
* latch: phase 1 high from ``t0 + p T``, phase 2 from ``t0 + p T + T/2``;
  bit j enters at ``t0 + j T - T/4`` (while phase 2 is high and phase 1
  low); stage k captures bit j at the closing (falling) edge of its phase in
  period ``j + (k - 1) // 2``.

The pattern alternates, bit 0 = 1 (a cleared chain holds 0, so the first
bit is seen to arrive).  Samples: each stage's ``q`` at ``SAMPLE_BEFORE x
T`` before every capturing edge of the stage after it (the load copy after
the last), so every sample is the value the next stage takes.  The
capturing edges are read where that stage sees them, at its clock pin (the
50 % crossings of its leaf buffer's output, counted from the start), not at
the source: the clock tree's delay does not move the samples away from the
edges.  An edge that does not reach its pin within a period after its
source edge is a failure of the stage whose pin it is.  Each sample must be
the delayed pattern bit: below ``LOW_FRACTION`` x VDD a 0, above
``HIGH_FRACTION`` x VDD a 1, anything between a failure (half rail,
floating).  Before its first bit arrives a stage is compared with the
cleared value (0) when the cell has a clear, and not at all otherwise (a
latch chain's initial state is the operating point's).  The simulation ends
a period after the load copy's capturing edge of the last stage's
``MIN_BITS``-th bit (each value twice), so every stage carries both values
at least twice after the chain fills.

The search (:func:`search`): the generous period ``GENEROUS_NS`` must pass
(otherwise an ItselError naming the first failing stage and bit, never a
result) and the shortest one ``SHORTEST_NS`` must fail (otherwise an
ItselError: the rate is above what the bench can bracket); then ``steps``
bisections of the bracket [fail, pass] at its geometric middle (a fixed
count, no time limit; each step divides the bracket's ratio by its square
root: 8 steps from a ratio of 64 leave 1.6 %).  A period passes when every
sample of every stage matches; the rate is 1 / the passing end.  Periods are
rounded to 0.001 ps and the decks hold no date or random input, so a run
gives the same bracket as the last.  The bisection judges the waveforms in
Python (:func:`wave_judge`: ngspice ``wrdata`` of every stage's ``q`` and
clock pin; crossings and values interpolated linearly between time points);
:func:`check_chain` re-simulates one period on each side of the rate and
judges them from ngspice's own ``meas`` commands in the deck's control
block (``when`` for each edge, ``find ... at=`` for each sample), read back
from its log (:func:`meas_judge`): another path through the same kind of
waveform, so that the two can disagree.

One ngspice process per run (``itsel.sim.ngspice.run_deck``; each deck sets
``num_threads=1``); ``jobs`` runs the two bracket ends (and the check's two
periods) side by side; the bisection itself is sequential, so the result does
not depend on ``jobs``.

Entry point: :func:`run_chain` (a cell of cells/ from ``build_root/<cell>/pex``,
or a kit cell described in kitcells/ extracted from the kit's GDS with
:func:`itsel.kitcell.extract_kit_cell`, afresh each run, into
``build_root/kit/<cell>/chain/<cell>.pex.spice``).  Of the kit's flip-flop the extra output ``qn`` is left
unloaded, as said above.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from ..cells import CellSpec
from ..errors import ItselError
from ..kit import Kit
from ..sim.netlist import (RSHUNT, prepare_netlist, pwl, read_subckts, require_parasitics, subckt_block,
                           wrapper_name, wrapper_ports)
from ..sim.ngspice import model_lines
from ..sim.ngspice import corner as corner_info

# ---------------------------------------------------------------------------
# the bench's constants
# ---------------------------------------------------------------------------
GENEROUS_NS = 8.0  # the period that must pass before any bisection
SHORTEST_NS = 0.125  # the period that must fail (the bracket's first fail end)
DEFAULT_STEPS = 8  # bisection steps (fixed count)
MIN_STAGES, MAX_STAGES = 2, 63  # a root buffer drives at most 64 leaves (root_size)
MIN_BITS = 4  # bits the last stage carries after the chain fills (each value twice)
SAMPLE_BEFORE = 0.1  # a sample is taken this fraction of T before a capturing edge
LOW_FRACTION, HIGH_FRACTION = 0.2, 0.8  # of VDD: below a 0, above a 1, between a failure
GAP = 1.0 / 8.0  # latch phases: non-overlap at the sources, fraction of T
LEAD_NS = 1.0  # time before the first period (t0 = LEAD_NS + T)
CLEAR_RELEASE_NS = 0.5  # the clear's source rises here
EDGE_PS = 20.0  # edges of the ideal sources in front of the kit gates
POINTS_PER_PERIOD = 20  # largest time step: T / POINTS_PER_PERIOD (20 and 40 gave the same bracket
#   on the kit's flip-flop, 4 stages, typ; 40 costs about 45 % more CPU)
CHECK_MARGIN = 0.05  # check_chain: pass end x (1 + margin), fail end x (1 - margin)

BUFFER = "sg13g2_buf_{}"  # the kit's buffers (schematic netlist)
BUFFER_SIZES = (1, 2, 4, 8, 16)
LEAVES_PER_SIZE = 4  # a root buffer of size s drives up to 4 s leaf inputs (a fanout chosen, not measured)
LEAF_SIZE = 1
DATA_SIZE = 1

LEDGER_STAGE = "chain"  # Ledger stage name of the search's runs
CHECK_STAGE = "chain_check"


# ---------------------------------------------------------------------------
# the kit's gates
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class KitGate:
    """A one-input gate of the kit's schematic netlist, its ports recognised
    from its devices: ``power`` and ``ground`` are the bulk nets of its PMOS and
    NMOS, ``inp`` the port that reaches gate terminals only, ``out`` the other."""
    name: str
    ports: tuple[str, ...]
    text: str
    inp: str
    out: str
    power: str
    ground: str

    def line(self, inst: str, inp: str, out: str, vdd: str = "vdd", gnd: str = "0") -> str:
        by = {self.inp: inp, self.out: out, self.power: vdd, self.ground: gnd}
        return f"X{inst} {' '.join(by[p] for p in self.ports)} {self.name}"


def kit_gate(kit: Kit, name: str) -> KitGate:
    from ..kitcell import kit_spice

    path = kit_spice(kit)
    if not path.is_file():
        raise ItselError(f"the kit's spice netlist is missing: {path}")
    try:
        block = subckt_block(path.read_text(), name)
    except ItselError:
        raise ItselError(f"the kit's spice netlist {path.name} has no subcircuit {name}") from None
    sub = read_subckts(block)[name]
    bulk = {"p": set(), "n": set()}
    gates, other = set(), set()
    for ln in sub.elements("X"):
        tok = ln.split()
        pos = [t for t in tok[1:] if "=" not in t]
        model = pos[-1].lower()
        d, g, s, b = pos[:4]
        kind = "p" if "pmos" in model else "n" if "nmos" in model else ""
        if not kind:
            raise ItselError(f"{name}: device {tok[0]} is not a kit MOS ({pos[-1]})")
        bulk[kind].add(b)
        gates.add(g)
        other |= {d, s, b}
    ports = set(sub.ports)
    power, ground = bulk["p"] & ports, bulk["n"] & ports
    inp = (gates - other) & ports
    rest = ports - power - ground - inp
    if len(power) != 1 or len(ground) != 1 or len(inp) != 1 or len(rest) != 1:
        raise ItselError(f"{name}: not a one-input gate with one output and two supplies (ports "
                         f"{' '.join(sub.ports)})")
    return KitGate(name, tuple(sub.ports), block, inp.pop(), rest.pop(), power.pop(), ground.pop())


def root_size(leaves: int) -> int:
    """The smallest kit buffer size that drives ``leaves`` gate inputs
    (LEAVES_PER_SIZE per unit of size)."""
    for s in BUFFER_SIZES:
        if s * LEAVES_PER_SIZE >= leaves:
            return s
    raise ItselError(f"{leaves} inputs on one buffer: more than the largest kit buffer drives here "
                     f"({BUFFER_SIZES[-1] * LEAVES_PER_SIZE})")


# ---------------------------------------------------------------------------
# the plan: pattern, edges, samples
# ---------------------------------------------------------------------------
def pattern_bit(j: int) -> int:
    """The alternating pattern: bit 0 is 1."""
    return 1 if j % 2 == 0 else 0


@dataclass(frozen=True)
class Sample:
    """One sample of stage ``stage``'s q, ``SAMPLE_BEFORE`` x T before the
    ``n``-th capturing edge (1-based, counted from the start) at the clock
    pin of stage ``pin`` (= stage + 1; N + 1 is the load copy), whose ideal
    source edge is at ``src`` (s).  ``bit`` is the pattern bit q must carry
    there (-1: the cleared value, before the first bit arrives)."""
    stage: int
    index: int  # the sample's number within its stage
    pin: int
    n: int
    src: float
    bit: int
    expect: int

    @property
    def name(self) -> str:
        return f"s{self.stage}_{self.index}"

    @property
    def edge_name(self) -> str:
        return f"e{self.pin}_{self.n}"


@dataclass(frozen=True)
class ChainPlan:
    """The schedule of one chain at one period (times in s)."""
    kind: str  # latch | flop
    stages: int
    period: float
    has_clear: bool

    def __post_init__(self):
        if self.kind not in ("latch", "flop"):
            raise ItselError(f"the chain bench takes a latch or a flip-flop, not a {self.kind}")
        if isinstance(self.stages, bool) or not isinstance(self.stages, int) \
                or not MIN_STAGES <= self.stages <= MAX_STAGES:
            raise ItselError(f"{self.stages!r} stages: the chain takes {MIN_STAGES} to {MAX_STAGES}")
        if not self.period > 4 * EDGE_PS * 1e-12:
            raise ItselError(f"period {self.period * 1e12:.3f} ps: too short for {EDGE_PS:g} ps source edges")

    @property
    def t0(self) -> float:
        return LEAD_NS * 1e-9 + self.period

    @property
    def rising(self) -> bool:
        """The capturing edge's direction at a clock pin: a flip-flop's rising
        edge, a latch's closing (falling) edge."""
        return self.kind == "flop"

    def phase(self, k: int) -> int:
        """The clock phase of stage k (1..N+1; N+1 is the load copy): 1 for a flip-flop."""
        return 1 if self.kind == "flop" or k % 2 == 1 else 2

    def capture(self, k: int, j: int) -> tuple[float, int]:
        """(source time, number n of the capturing edge at stage k's clock
        pin) at which stage k captures pattern bit j."""
        T = self.period
        if self.kind == "flop":
            e = j + k - 1
            return self.t0 + e * T, e + 1
        p = j + (k - 1) // 2
        return self.t0 + p * T + (T / 2 if self.phase(k) == 1 else T) - GAP * T, p + 1

    @property
    def last_edge(self) -> float:
        """The source time of the last capturing edge sampled: the load copy
        takes the last stage's MIN_BITS-th bit."""
        return self.capture(self.stages + 1, MIN_BITS - 1)[0]

    @property
    def end(self) -> float:
        """End of the simulation: a period after the last capturing edge's
        source edge (the window in which that edge must reach its pin)."""
        return self.last_edge + self.period

    def samples(self) -> list[Sample]:
        """Every stage's samples: one before each capturing edge of the stage
        after it (its n-th edge, n >= 1) whose bit has reached the stage or,
        with a clear, before it has (the cleared value)."""
        out: list[Sample] = []
        for k in range(1, self.stages + 1):
            idx = 0
            j = -k - 1
            while True:
                src, n = self.capture(k + 1, j)
                if src > self.last_edge + 1e-15:
                    break
                if n >= 1 and (j >= 0 or self.has_clear):
                    out.append(Sample(k, idx, k + 1, n, src, j if j >= 0 else -1,
                                      pattern_bit(j) if j >= 0 else 0))
                    idx += 1
                j += 1
        return out

    # ---- the ideal sources --------------------------------------------------
    def _until_end(self, pts: list[tuple[float, float]]) -> list[tuple[float, float]]:
        """The points before the end, then the last level held to the end."""
        keep = [p for p in pts if p[0] < self.end]
        return keep + [(self.end, keep[-1][1])]

    def _square(self, highs: Sequence[tuple[float, float]], vdd: float) -> list[tuple[float, float]]:
        e = EDGE_PS * 1e-12
        pts = [(0.0, 0.0)]
        for a, b in highs:
            pts += [(a, 0.0), (a + e, vdd), (b, vdd), (b + e, 0.0)]
        return self._until_end(pts)

    def clock_sources(self, vdd: float) -> dict[int, list[tuple[float, float]]]:
        """Phase -> PWL points (one phase for a flip-flop)."""
        T = self.period
        n = int(math.ceil((self.end - self.t0) / T)) + 1
        if self.kind == "flop":
            return {1: self._square([(self.t0 + p * T, self.t0 + p * T + T / 2) for p in range(n)], vdd)}
        return {1: self._square([(self.t0 + p * T, self.t0 + p * T + T / 2 - GAP * T) for p in range(n)], vdd),
                2: self._square([(self.t0 + p * T + T / 2, self.t0 + p * T + T - GAP * T) for p in range(n)],
                                vdd)}

    def data_source(self, vdd: float) -> list[tuple[float, float]]:
        """Bit j enters at t0 + j T - T/2 (flip-flop) or - T/4 (latch); 0 before bit 0."""
        T = self.period
        shift = T / 2 if self.kind == "flop" else T / 4
        e = EDGE_PS * 1e-12
        pts = [(0.0, 0.0)]
        level = 0.0
        j = 0
        while self.t0 + j * T - shift < self.end:
            t = self.t0 + j * T - shift
            v = pattern_bit(j) * vdd
            pts += [(t, level), (t + e, v)]
            level = v
            j += 1
        return self._until_end(pts)

    def clear_source(self, vdd: float) -> list[tuple[float, float]]:
        """Low (clear asserted) from the start, released at CLEAR_RELEASE_NS."""
        t = CLEAR_RELEASE_NS * 1e-9
        return self._until_end([(0.0, 0.0), (t, 0.0), (t + EDGE_PS * 1e-12, vdd)])


# ---------------------------------------------------------------------------
# the bench
# ---------------------------------------------------------------------------
def _roles(cell: CellSpec) -> dict[str, str]:
    """role -> pin; the chain needs data, q, the supplies and the kind's clock
    (enable for a latch, clock for a flip-flop); a clear is optional; any other
    signal input is refused."""
    ctrl = "enable" if cell.kind == "latch" else "clock"
    r = cell.roles
    missing = [x for x in ("data", ctrl, "q", "power", "ground") if x not in r]
    if missing:
        raise ItselError(f"cell {cell.name} (kind {cell.kind}) has no pin with role {', '.join(missing)}")
    other = [p.name for p in cell.inputs if p.use in ("signal", "clock")
             and p.role not in ("data", ctrl, "clear")]
    if other:
        raise ItselError(f"cell {cell.name}: the chain drives data, {ctrl} and clear, not input(s) "
                         f"{', '.join(other)}")
    return r


class ChainBench:
    """Decks of one cell's chain at one corner (the netlist must carry parasitics)."""

    def __init__(self, kit: Kit, cell: CellSpec, netlist: Path, stages: int, corner: str):
        if cell.kind not in ("latch", "flop"):
            raise ItselError(f"cell {cell.name}: the chain bench takes a latch or a flip-flop, not a {cell.kind}")
        self.kit, self.cell, self.netlist, self.stages, self.corner = kit, cell, Path(netlist), stages, corner
        self.parasitics = require_parasitics(self.netlist)
        self.roles = _roles(cell)
        self.ctrl = "enable" if cell.kind == "latch" else "clock"
        self.has_clear = "clear" in self.roles
        _, self.vdd, _ = corner_info(corner)
        ChainPlan(cell.kind, stages, GENEROUS_NS * 1e-9, self.has_clear)  # checks kind and stages
        self.leaves = stages + 1 if cell.kind == "flop" else (stages + 2) // 2
        self.root = kit_gate(kit, BUFFER.format(root_size(self.leaves)))
        self.leaf = kit_gate(kit, BUFFER.format(LEAF_SIZE))
        self.dbuf = kit_gate(kit, BUFFER.format(DATA_SIZE))
        self.cbuf = kit_gate(kit, BUFFER.format(root_size(stages + 1))) if self.has_clear else None
        self.cell_text = prepare_netlist(self.netlist, cell)

    def plan(self, period: float) -> ChainPlan:
        return ChainPlan(self.cell.kind, self.stages, period, self.has_clear)

    @staticmethod
    def q_net(k: int) -> str:
        """The bench net of stage k's q (k = 0: the data driver's output)."""
        return f"q_{k}"

    @staticmethod
    def ck_net(k: int) -> str:
        """The bench net of stage k's clock (enable) pin, driven by its own leaf buffer."""
        return f"ck_{k}"

    def stage_line(self, k: int) -> str:
        """Stage k (1..N; N+1 is the load copy, whose q goes to a net of its
        own), every pin by its role."""
        last = k == self.stages + 1
        nets = {"data": self.q_net(k - 1), self.ctrl: self.ck_net(k), "clear": "clr",
                "q": "q_load" if last else self.q_net(k), "qn": f"qn_{k}",
                "power": "vdd", "ground": "0"}
        conns = []
        for p in wrapper_ports(self.cell):
            role = self.cell.role_of(p)
            if role not in nets:
                raise ItselError(f"cell {self.cell.name}: pin {p} has role {role!r}, which the chain does not wire")
            conns.append(nets[role])
        return f"X{'load' if last else f's{k}'} {' '.join(conns)} {wrapper_name(self.cell)}"

    def deck(self, period: float, measure: bool = False, wave: str = "wave.txt") -> str:
        """The deck at ``period`` (s): ``wrdata`` of every stage's q and of the
        clock pins that capture them (the search's judge), or with ``measure``
        ngspice ``meas`` commands for each capturing edge and each sample, and
        no waveform file (the check's judge)."""
        plan = self.plan(period)
        gates = {g.name: g for g in (self.root, self.leaf, self.dbuf, self.cbuf) if g is not None}
        vdd = self.vdd
        lines = [f"* ITSEL chain bench: {self.cell.name} x {self.stages} ({self.cell.kind}), {self.corner}, "
                 f"period {period * 1e12:.3f} ps",
                 model_lines(self.kit, self.corner).rstrip("\n"),
                 f".option rshunt={RSHUNT:g}",
                 *(gates[n].text.rstrip("\n") for n in sorted(gates)),
                 self.cell_text.rstrip("\n"),
                 "Vdd vdd 0 {vdd}"]
        for ph, pts in plan.clock_sources(vdd).items():
            lines.append(f"Vph{ph} src_ph{ph} 0 {pwl(pts)}")
            lines.append(self.root.line(f"root_ph{ph}", f"src_ph{ph}", f"ph{ph}"))
        for k in range(1, self.stages + 2):
            lines.append(self.leaf.line(f"leaf_{k}", f"ph{plan.phase(k)}", self.ck_net(k)))
        lines.append(f"Vdata src_data 0 {pwl(plan.data_source(vdd))}")
        lines.append(self.dbuf.line("data", "src_data", self.q_net(0)))
        if self.has_clear:
            lines.append(f"Vclr src_clr 0 {pwl(plan.clear_source(vdd))}")
            lines.append(self.cbuf.line("clr", "src_clr", "clr"))
        for k in range(1, self.stages + 2):
            lines.append(self.stage_line(k))
        step = period / POINTS_PER_PERIOD
        vecs = [f"v({self.q_net(k)})" for k in range(1, self.stages + 1)]
        vecs += [f"v({self.ck_net(k)})" for k in range(2, self.stages + 2)]
        lines.append(f".tran {step:.6g} {plan.end:.6g} 0 {step:.6g}")
        lines.append(f".save {' '.join(vecs)}")
        lines += [".control", "set num_threads=1"]
        if measure:
            lines.append("run")
            samples = plan.samples()
            direction = "rise" if plan.rising else "fall"
            done: set[str] = set()
            for s in samples:
                if s.edge_name not in done:
                    done.add(s.edge_name)
                    lines.append(f"meas tran {s.edge_name} when v({self.ck_net(s.pin)})={0.5 * vdd:.6g} "
                                 f"{direction}={s.n}")
            for s in samples:
                lines.append(f"let t_{s.name} = {s.edge_name} - {SAMPLE_BEFORE * period:.6g}")
                lines.append(f"meas tran {s.name} find v({self.q_net(s.stage)}) at=$&t_{s.name}")
        else:
            lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
                      f"wrdata {wave} {' '.join(vecs)}"]
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"
