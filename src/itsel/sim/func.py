"""Function check of a storage cell: the extracted netlist in ngspice against
the cell's Verilog model in Icarus Verilog, driven by ONE stimulus written as
data on pin ROLES (data, enable, clock, clear; see :mod:`itsel.cells`), never
on pin names.  The stimulus is chosen by the cell's kind
(:func:`stimulus_for`):

* ``latch`` (:data:`LATCH_STIMULUS`): transparent and hold phases with both
  data values: data changes while enable is high and while it is low, both
  stored values are held, and data edges fall near (not at) the closing edge
  on both sides;
* ``flop`` (:data:`FLOP_STIMULUS`, rising-edge clock, active-low asynchronous
  clear): both data values captured on rising edges, data changing while the
  clock is high and while it is low (and 1 ns on either side of a capturing
  edge), clear asserted once in each clock phase with a rising clock edge
  while it is asserted, and clear released 1.5 ns away from any rising edge
  (outside recovery and removal).

In ngspice the inputs are driven through a real gate (two kit-model
inverters, :data:`itsel.sim.netlist.DRIVER_SUBCKT`); every output with role
``q`` or ``qn`` is sampled at each check time (logic 1 above 80 % of VDD, 0
below 20 %, otherwise X).  The same events drive a generated Icarus testbench
of the cell's Verilog model; every sample must agree with the Verilog model,
and the Verilog model with the values the stimulus states (``qn`` the
complement of ``q``).  Bench nets are named after roles (:func:`bench_net`).
"""
from __future__ import annotations

import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from ..cells import CellSpec
from ..errors import ItselError
from ..kit import Kit
from .netlist import (DRIVER_NAME, bench_header, count_parasitics, is_schematic, prepare_netlist, pwl,
                      require_parasitics, wrapper_name, wrapper_ports)
from .ngspice import corner as corner_info
from .ngspice import run_deck

# roles a stimulus may drive, and the output roles that are sampled
DRIVEN_ROLES = ("data", "enable", "clock", "clear")
OUTPUT_ROLES = ("q", "qn")


@dataclass(frozen=True)
class Stimulus:
    """Events on pin roles, in ns.  ``initial`` and ``events`` name roles
    (data, enable, clock, clear); ``checks`` are (time ns, expected value of the
    ``q`` output) samples (a ``qn`` output is expected at the complement)."""
    name: str
    kind: str  # the cell kind it is written for (latch | flop)
    end_ns: float
    initial: tuple[tuple[str, int], ...]
    events: tuple[tuple[float, str, int], ...]
    checks: tuple[tuple[float, int], ...]
    edge_ps: float = 20.0  # edge of the ideal source in front of the driver gate

    @property
    def roles(self) -> tuple[str, ...]:
        return tuple(r for r, _ in self.initial)

    def waveform(self, role: str) -> list[tuple[float, int]]:
        """(t ns, value) changes of one role, starting with its initial value."""
        init = dict(self.initial)
        if role not in init:
            raise ItselError(f"stimulus {self.name} does not drive role {role!r}")
        return [(0.0, init[role])] + [(t, v) for t, r, v in sorted(self.events) if r == role]

    def level(self, role: str, t: float) -> int:
        """Value of ``role`` at time ``t`` (after any event at exactly t)."""
        return [v for tt, v in self.waveform(role) if tt <= t][-1]


# Transparent while enable is high, holds while it is low.  Written once; both
# the SPICE bench and the Verilog testbench are generated from it.
LATCH_STIMULUS = Stimulus(
    name="latch_transparent_hold",
    kind="latch",
    end_ns=28.0,
    initial=(("data", 0), ("enable", 1)),
    events=(
        (2.00, "data", 1),     # transparent: data rises while enable high
        (4.00, "data", 0),     # transparent: data falls while enable high
        (7.30, "data", 1),     # 0.7 ns before enable falls: captured
        (8.00, "enable", 0),   # hold 1
        (8.70, "data", 0),     # 0.7 ns after enable falls: ignored
        (11.00, "data", 1),    # data changes while enable low
        (12.00, "data", 0),
        (14.00, "enable", 1),  # transparent again, data=0
        (16.00, "data", 1),
        (19.30, "data", 0),    # 0.7 ns before enable falls: captured
        (20.00, "enable", 0),  # hold 0
        (20.70, "data", 1),    # 0.7 ns after enable falls: ignored
        (23.00, "data", 0),
        (24.00, "data", 1),
        (26.00, "enable", 1),  # transparent, data=1
    ),
    checks=(
        # every sample >= 1.3 ns after the last event (data->q of the extracted
        # cell through the bench driver is about 0.7 ns at slow_1p08V_125C)
        (1.60, 0), (3.60, 1), (5.60, 0), (10.00, 1), (11.60, 1), (13.60, 1),
        (15.60, 0), (17.60, 1), (22.00, 0), (23.60, 0), (25.60, 0), (27.60, 1),
    ),
)

# Rising-edge flop with active-low asynchronous clear.  Clock period 5 ns
# (high 2.5 ns), rising edges at 3, 8, ..., 33 ns.  Capturing data edges are
# 1 ns before a rising edge, ignored ones 1 ns after (the kit flop's setup is
# 0.41 ns and its hold 0.12 ns at slow, its recovery 0.40 ns and removal
# below 0); clear releases are 1.5 ns from the nearest rising edge.
FLOP_STIMULUS = Stimulus(
    name="flop_edge_clear",
    kind="flop",
    end_ns=35.0,
    initial=(("data", 0), ("clock", 0), ("clear", 0)),   # clear asserted: q = 0 from the start
    events=(
        (1.50, "clear", 1),    # release, clock low, 1.5 ns before the edge at 3
        (2.00, "data", 1),     # 1 ns before the edge: captured
        (3.00, "clock", 1),    # edge A: q = 1
        (4.00, "data", 0),     # clock high, 1 ns after the edge: ignored
        (5.50, "clock", 0),
        (6.50, "data", 1),     # clock low: no effect
        (7.00, "data", 0),     # 1 ns before the edge: captured
        (8.00, "clock", 1),    # edge B: q = 0
        (9.00, "data", 1),     # clock high, 1 ns after the edge: ignored until edge C
        (10.50, "clock", 0),
        (13.00, "clock", 1),   # edge C: q = 1
        (14.50, "clear", 0),   # clear asserted while the clock is high: q = 0
        (15.50, "clock", 0),
        (18.00, "clock", 1),   # edge D with data 1 under clear: q stays 0
        (19.50, "clear", 1),   # release, clock high, 1.5 ns after edge D
        (20.50, "clock", 0),
        (23.00, "clock", 1),   # edge E: q = 1
        (25.50, "clock", 0),
        (26.00, "clear", 0),   # clear asserted while the clock is low: q = 0
        (28.00, "clock", 1),   # edge F under clear: q stays 0
        (29.50, "clear", 1),   # release, 1.5 ns after edge F
        (30.50, "clock", 0),
        (31.50, "data", 0),    # clock low: no effect
        (32.00, "data", 1),    # 1 ns before the edge: captured
        (33.00, "clock", 1),   # edge G: q = 1
    ),
    checks=(
        # every sample >= 1.2 ns after the last event that may move q (a rising
        # clock edge or a clear edge)
        (1.00, 0), (4.80, 1), (7.60, 1), (9.80, 0), (12.00, 0), (14.30, 1), (15.80, 0),
        (19.20, 0), (21.50, 0), (24.20, 1), (27.30, 0), (29.20, 0), (32.50, 0), (34.40, 1),
    ),
)

STIMULI: dict[str, Stimulus] = {s.kind: s for s in (LATCH_STIMULUS, FLOP_STIMULUS)}


def stimulus_for(cell: CellSpec) -> Stimulus:
    """The stimulus of the cell's kind."""
    if cell.kind not in STIMULI:
        raise ItselError(f"cell {cell.name}: no function stimulus for kind {cell.kind!r} "
                         f"(stimuli: {', '.join(STIMULI)})")
    return STIMULI[cell.kind]


@dataclass
class FuncResult:
    ok: bool
    cell: str
    corner: str
    netlist: Path
    stimulus: str
    # (t ns, output pin, value from the Verilog model, value of the netlist): '0' '1' 'x' ('z')
    checks: list[tuple[float, str, str, str]] = field(default_factory=list)
    mismatches: list[str] = field(default_factory=list)
    verilog: list[tuple[float, dict[str, str]]] = field(default_factory=list)  # (t ns, pin -> value)
    parasitics: tuple[int, int] = (0, 0)  # (C, R) elements in the netlist
    schematic: bool = False  # True: development run on a schematic (never a sign-off)
    run_dir: Path | None = None

    def summary(self) -> dict:
        return {"ok": self.ok, "cell": self.cell, "corner": self.corner, "netlist": str(self.netlist),
                "stimulus": self.stimulus, "schematic": self.schematic,
                "parasitics": {"C": self.parasitics[0], "R": self.parasitics[1]},
                "checks": [list(c) for c in self.checks], "mismatches": list(self.mismatches)}


# ---------------------------------------------------------------------------
# bench nets from roles
# ---------------------------------------------------------------------------
SUPPLY_NET = {"power": "vdd", "ground": "0"}


def bench_net(role: str) -> str:
    """The bench net of a role: ``<role>_pin`` for signals, vdd and 0 for the supplies."""
    return SUPPLY_NET.get(role, f"{role}_pin")


def roles(cell: CellSpec, stim: Stimulus | None = None) -> dict[str, str]:
    """Role -> pin name of the cell (roles held by one pin).  With ``stim``:
    every role the stimulus drives, an output with role q, and the supplies
    must be there, and every signal input of the cell must be driven."""
    r = cell.roles
    need = ["power", "ground", "q"] + (list(stim.roles) if stim is not None else [])
    missing = [x for x in need if x not in r]
    if missing:
        raise ItselError(f"cell {cell.name} (kind {cell.kind}) has no pin with role "
                         f"{', '.join(missing)}")
    if stim is not None:
        undriven = [p.name for p in cell.inputs if p.use in ("signal", "clock") and p.role not in stim.roles]
        if undriven:
            raise ItselError(f"stimulus {stim.name} drives roles {', '.join(stim.roles)} but "
                             f"cell {cell.name} has input(s) {', '.join(undriven)} with other roles")
    return r


def outputs(cell: CellSpec) -> list[tuple[str, str]]:
    """(role, pin) of the sampled outputs, q first."""
    r = cell.roles
    return [(x, r[x]) for x in OUTPUT_ROLES if x in r]


def dut_line(cell: CellSpec, expose=(), nets: dict[str, str] | None = None) -> str:
    """Instance of the wrapper with every pin connected to the bench net of its
    role (``nets``: pin or exposed net -> bench net overrides)."""
    by_pin = {p.name: bench_net(p.role) for p in cell.pins if p.role}
    by_pin.update(nets or {})
    unroled = [p.name for p in cell.pins if p.name not in by_pin]
    if unroled:
        raise ItselError(f"cell {cell.name}: pin(s) {', '.join(unroled)} have no role, so no bench net "
                         f"(describe the cell in its data file: itsel.cells.get_cell / get_kit_cell)")
    conns = [by_pin.get(p, p) for p in wrapper_ports(cell, expose)]
    return f"Xdut {' '.join(conns)} {wrapper_name(cell)}"


def driven_input(role: str, wave: list[tuple[float, int]], vdd: float, edge_ps: float, end_ns: float) -> str:
    """Ideal PWL source -> two-inverter driver -> the bench net of ``role``
    (one of DRIVEN_ROLES; a pin name is refused)."""
    if role not in DRIVEN_ROLES:
        raise ItselError(f"driven_input: {role!r} is not a driven role ({', '.join(DRIVEN_ROLES)})")
    pts: list[tuple[float, float]] = []
    e = edge_ps * 1e-12
    for i, (t, v) in enumerate(wave):
        ts = t * 1e-9
        if i == 0:
            pts.append((0.0, v * vdd))
            continue
        pts.append((ts, pts[-1][1]))
        pts.append((ts + e, v * vdd))
    pts.append((end_ns * 1e-9, pts[-1][1]))
    src = f"{role}_src"
    return (f"V{role}src {src} 0 {pwl(pts)}\n"
            f"Xdrv_{role} {src} {bench_net(role)} vdd 0 {DRIVER_NAME}\n")


def _meas_name(role: str, i: int) -> str:
    return f"m_{role}_{i}"


def spice_deck(kit: Kit, netlist_text: str, cell: CellSpec, corner_name: str, stim: Stimulus,
               load_ff: float = 5.0, step_ps: float = 5.0) -> str:
    roles(cell, stim)
    _, vdd, _ = corner_info(corner_name)
    lines = [bench_header(kit, corner_name, f"ITSEL function bench {cell.name} {corner_name} {stim.name}"),
             netlist_text,
             "Vdd vdd 0 {vdd}"]
    for role in stim.roles:
        lines.append(driven_input(role, stim.waveform(role), vdd, stim.edge_ps, stim.end_ns))
    lines.append(dut_line(cell))
    for role, _ in outputs(cell):
        lines.append(f"Cload_{role} {bench_net(role)} 0 {load_ff:g}f")
    lines.append(f".tran {step_ps:g}p {stim.end_ns:g}n")
    for i, (t, _) in enumerate(stim.checks):
        for role, _ in outputs(cell):
            lines.append(f".meas tran {_meas_name(role, i)} find v({bench_net(role)}) at={t:g}n")
    lines += [".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Verilog
# ---------------------------------------------------------------------------
def verilog_testbench(cell: CellSpec, stim: Stimulus, module: str | None = None) -> str:
    """Icarus testbench of the model ``module`` (default: the cell's name): the
    stimulus roles are regs named after their pins, the outputs wires; each
    check prints the time and every sampled output."""
    r = roles(cell, stim)
    ins = [r[x] for x in stim.roles]
    outs = [pin for _, pin in outputs(cell)]
    init = dict(stim.initial)
    ev = []
    last = 0.0
    for t, role, v in sorted(stim.events):
        ev.append(f"    #{t - last:.4f} {r[role]} = 1'b{v};")
        last = t
    fmt = " ".join(["%b"] * len(outs))
    ck = []
    last = 0.0
    for t, _ in stim.checks:
        ck.append(f"    #{t - last:.4f} $display(\"CHECK %0.4f {fmt}\", $realtime, {', '.join(outs)});")
        last = t
    conns = ", ".join(f".{p}({p})" for p in ins + outs)
    return "\n".join([
        "`timescale 1ns/1ps",
        f"// ITSEL function testbench for {cell.name}, stimulus {stim.name} (generated)",
        "module itsel_tb;",
        f"  reg {', '.join(ins)};",
        f"  wire {', '.join(outs)};",
        f"  {module or cell.name} dut ({conns});",
        "  initial begin",
        "    " + " ".join(f"{r[x]} = 1'b{init[x]};" for x in stim.roles),
        *ev,
        "  end",
        "  initial begin",
        *ck,
        f"    #{max(stim.end_ns - last, 0.001):.4f} $finish;",
        "  end",
        "endmodule",
    ]) + "\n"


def _model_files(model) -> list[Path]:
    files = [Path(m) for m in model] if isinstance(model, (list, tuple)) else [Path(model)]
    for f in files:
        if not f.is_file():
            raise ItselError(f"Verilog model not found: {f}")
    return files


def run_verilog(cell: CellSpec, stim: Stimulus, run_dir: Path,
                model: Path | Sequence[Path] | None = None) -> list[tuple[float, dict[str, str]]]:
    """Run the Verilog model under the stimulus; per check (t ns, output pin ->
    0/1/x/z).  ``model``: the model file, or several files compiled together
    (e.g. the kit's cell library and its primitives); default the cell's own."""
    files = _model_files(model if model is not None else cell.verilog)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ItselError(f"{tool} not found on PATH (Icarus Verilog is needed for the function check)")
    outs = [pin for _, pin in outputs(cell)]
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = run_dir / "itsel_tb.v"
    tb.write_text(verilog_testbench(cell, stim))
    exe = run_dir / "itsel_tb.vvp"
    p = subprocess.run(["iverilog", "-g2005", "-o", str(exe), str(tb), *map(str, files)],
                       capture_output=True, text=True)
    (run_dir / "iverilog.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ItselError(f"iverilog failed on {' '.join(map(str, files))}:\n{p.stdout}{p.stderr}")
    p = subprocess.run(["vvp", "-n", str(exe)], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "vvp.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ItselError(f"vvp failed:\n{p.stdout}{p.stderr}")
    out = []
    for line in p.stdout.splitlines():
        tok = line.split()
        if len(tok) == 2 + len(outs) and tok[0] == "CHECK":
            out.append((float(tok[1]), {pin: v.lower() for pin, v in zip(outs, tok[2:])}))
    if len(out) != len(stim.checks):
        raise ItselError(f"Verilog testbench printed {len(out)} of {len(stim.checks)} checks; see {run_dir}")
    return out


def logic(v: float, vdd: float) -> str:
    if v >= 0.8 * vdd:
        return "1"
    if v <= 0.2 * vdd:
        return "0"
    return "x"


def expected(role: str, q: int) -> str:
    """The value an output of ``role`` must have when the stored value is ``q``."""
    return str(q if role == "q" else 1 - q)


def check_function(kit: Kit, netlist: Path, cell: CellSpec, corner: str, run_dir: Path,
                   stimulus: Stimulus | None = None, allow_schematic: bool = False,
                   verilog: Path | Sequence[Path] | None = None) -> FuncResult:
    """ngspice on ``netlist`` vs the Verilog model under the stimulus of the
    cell's kind (or ``stimulus``), at ``corner`` (any corner of itsel.corners).
    The netlist must carry parasitics unless ``allow_schematic`` (development
    runs on a schematic -- a CDL, or a SPICE netlist without any C or R such as
    the kit's; the result is marked ``schematic=True``).
    ``verilog`` overrides the model file(s) (default cells/<cell>/<cell>.v)."""
    netlist = Path(netlist)
    stim = stimulus or stimulus_for(cell)
    if stim.kind != cell.kind:
        raise ItselError(f"stimulus {stim.name} is written for a {stim.kind}, cell {cell.name} is a {cell.kind}")
    roles(cell, stim)
    if allow_schematic and (is_schematic(netlist) or sum(count_parasitics(netlist)) == 0):
        par = (0, 0)
        schematic = True
    else:
        par = require_parasitics(netlist)
        schematic = False
    _, vdd, _ = corner_info(corner)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    vlog = run_verilog(cell, stim, run_dir / "verilog", model=verilog)
    text = prepare_netlist(netlist, cell)
    deck = spice_deck(kit, text, cell, corner, stim)
    sim = run_deck(kit, deck, run_dir / "spice", name="func")
    checks: list[tuple[float, str, str, str]] = []
    mism: list[str] = []
    for i, ((t, want), (_, vals)) in enumerate(zip(stim.checks, vlog)):
        for role, pin in outputs(cell):
            key = _meas_name(role, i)
            got_v = vals[pin]
            if key not in sim.measures:
                got = "x"
                mism.append(f"t={t:g} ns: ngspice measured no {pin}")
            else:
                got = logic(sim.measures[key], vdd)
            checks.append((t, pin, got_v, got))
            if got_v != expected(role, want):
                mism.append(f"t={t:g} ns: Verilog model gives {pin}={got_v}, the stimulus expects "
                            f"{expected(role, want)}")
            if got != got_v:
                v = sim.measures.get(key, float("nan"))
                mism.append(f"t={t:g} ns: netlist {pin}={got} ({v:.3f} V) but Verilog {pin}={got_v}")
    return FuncResult(ok=not mism, cell=cell.name, corner=corner, netlist=netlist, stimulus=stim.name,
                      checks=checks, mismatches=mism, verilog=vlog, parasitics=par,
                      schematic=schematic, run_dir=run_dir)
