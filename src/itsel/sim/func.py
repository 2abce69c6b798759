"""Function check of a latch: the extracted netlist in ngspice against the
cell's Verilog model in Icarus Verilog, driven by ONE stimulus written as data.

The stimulus (:data:`LATCH_STIMULUS`) passes through transparent and hold
phases with both data values: D changes while G is high and while G is low,
both stored values are held, and D edges fall near (not at) the G edge on both
sides.  In ngspice the inputs are driven through a real gate (two kit-model
inverters, :data:`itsel.sim.netlist.DRIVER_SUBCKT`); Q is sampled at each check
time (logic 1 above 80 % of VDD, 0 below 20 %, otherwise X).  The same events
drive a generated Icarus testbench of ``cells/<cell>/<cell>.v``; every sample
must agree with the Verilog model, and the Verilog model with the values the
stimulus states.
"""
from __future__ import annotations

import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import CellSpec
from ..errors import ItselError
from ..kit import Kit
from .netlist import (DRIVER_NAME, bench_header, prepare_netlist, pwl, require_parasitics,
                      wrapper_name, wrapper_ports)
from .ngspice import corner as corner_info
from .ngspice import run_deck


@dataclass(frozen=True)
class Stimulus:
    """Events on the roles D (data input) and G (clock/enable), in ns.
    ``checks`` are (time ns, expected Q) samples."""
    name: str
    end_ns: float
    initial: tuple[tuple[str, int], ...]
    events: tuple[tuple[float, str, int], ...]
    checks: tuple[tuple[float, int], ...]
    edge_ps: float = 20.0  # edge of the ideal source in front of the driver gate

    def waveform(self, role: str) -> list[tuple[float, int]]:
        """(t ns, value) changes of one role, starting with its initial value."""
        init = dict(self.initial)[role]
        return [(0.0, init)] + [(t, v) for t, r, v in sorted(self.events) if r == role]


# Transparent while G is high, holds while G is low.  Written once; both the
# SPICE bench and the Verilog testbench are generated from it.
LATCH_STIMULUS = Stimulus(
    name="latch_transparent_hold",
    end_ns=28.0,
    initial=(("D", 0), ("G", 1)),
    events=(
        (2.00, "D", 1),   # transparent: D rises while G high
        (4.00, "D", 0),   # transparent: D falls while G high
        (7.30, "D", 1),   # 0.7 ns before G falls: captured
        (8.00, "G", 0),   # hold 1
        (8.70, "D", 0),   # 0.7 ns after G falls: ignored
        (11.00, "D", 1),  # D changes while G low
        (12.00, "D", 0),
        (14.00, "G", 1),  # transparent again, D=0
        (16.00, "D", 1),
        (19.30, "D", 0),  # 0.7 ns before G falls: captured
        (20.00, "G", 0),  # hold 0
        (20.70, "D", 1),  # 0.7 ns after G falls: ignored
        (23.00, "D", 0),
        (24.00, "D", 1),
        (26.00, "G", 1),  # transparent, D=1
    ),
    checks=(
        # every sample >= 1.3 ns after the last event (D->Q of the extracted
        # cell through the bench driver is about 0.7 ns at slow_1p08V_125C)
        (1.60, 0), (3.60, 1), (5.60, 0), (10.00, 1), (11.60, 1), (13.60, 1),
        (15.60, 0), (17.60, 1), (22.00, 0), (23.60, 0), (25.60, 0), (27.60, 1),
    ),
)


@dataclass
class FuncResult:
    ok: bool
    cell: str
    corner: str
    netlist: Path
    stimulus: str
    # (t ns, expected Q from the Verilog model, Q of the netlist), values '0' '1' 'x' ('z')
    checks: list[tuple[float, str, str]] = field(default_factory=list)
    mismatches: list[str] = field(default_factory=list)
    verilog: list[tuple[float, str]] = field(default_factory=list)  # (t ns, Q in the Verilog run)
    parasitics: tuple[int, int] = (0, 0)  # (C, R) elements in the netlist
    schematic: bool = False  # True: development run on a schematic (never a sign-off)
    run_dir: Path | None = None

    def summary(self) -> dict:
        return {"ok": self.ok, "cell": self.cell, "corner": self.corner, "netlist": str(self.netlist),
                "stimulus": self.stimulus, "schematic": self.schematic,
                "parasitics": {"C": self.parasitics[0], "R": self.parasitics[1]},
                "checks": [list(c) for c in self.checks], "mismatches": list(self.mismatches)}


def roles(cell: CellSpec) -> dict[str, str]:
    """Role -> pin name: D (data input), G (clock), Q (output), VDD, VSS."""
    out: dict[str, str] = {}
    for p in cell.pins:
        if p.use == "clock":
            out["G"] = p.name
        elif p.use == "power":
            out["VDD"] = p.name
        elif p.use == "ground":
            out["VSS"] = p.name
        elif p.direction == "input":
            out["D"] = p.name
        elif p.direction == "output":
            out["Q"] = p.name
    missing = [r for r in ("D", "G", "Q", "VDD", "VSS") if r not in out]
    if missing:
        raise ItselError(f"cell {cell.name} is not a latch with D/G/Q/VDD/VSS pins (no {', '.join(missing)})")
    return out


BENCH_NET = {"D": "d_pin", "G": "g_pin", "Q": "q_pin", "VDD": "vdd", "VSS": "0"}


def dut_line(cell: CellSpec, expose=(), nets: dict[str, str] | None = None) -> str:
    """Instance of the wrapper with every pin connected by name to a bench net."""
    r = roles(cell)
    by_pin = {pin: BENCH_NET[role] for role, pin in r.items()}
    by_pin.update(nets or {})
    conns = [by_pin.get(p, p) for p in wrapper_ports(cell, expose)]
    return f"Xdut {' '.join(conns)} {wrapper_name(cell)}"


def driven_input(role: str, wave: list[tuple[float, int]], vdd: float, edge_ps: float, end_ns: float) -> str:
    """Ideal PWL source -> two-inverter driver -> the cell pin's bench net."""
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
    src = role.lower() + "_src"
    return (f"V{role.lower()}src {src} 0 {pwl(pts)}\n"
            f"Xdrv_{role.lower()} {src} {BENCH_NET[role]} vdd 0 {DRIVER_NAME}\n")


def spice_deck(kit: Kit, netlist_text: str, cell: CellSpec, corner_name: str, stim: Stimulus,
               load_ff: float = 5.0, step_ps: float = 5.0) -> str:
    _, vdd, _ = corner_info(corner_name)
    lines = [bench_header(kit, corner_name, f"ITSEL function bench {cell.name} {corner_name} {stim.name}"),
             netlist_text,
             "Vdd vdd 0 {vdd}",
             driven_input("D", stim.waveform("D"), vdd, stim.edge_ps, stim.end_ns),
             driven_input("G", stim.waveform("G"), vdd, stim.edge_ps, stim.end_ns),
             dut_line(cell),
             f"Cload {BENCH_NET['Q']} 0 {load_ff:g}f",
             f".tran {step_ps:g}p {stim.end_ns:g}n"]
    for i, (t, _) in enumerate(stim.checks):
        lines.append(f".meas tran q{i} find v({BENCH_NET['Q']}) at={t:g}n")
    lines += [".control", "set num_threads=1", "run", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def verilog_testbench(cell: CellSpec, stim: Stimulus) -> str:
    r = roles(cell)
    d, g, q = r["D"], r["G"], r["Q"]
    init = dict(stim.initial)
    ev = []
    last = 0.0
    for t, role, v in sorted(stim.events):
        ev.append(f"    #{t - last:.4f} {r[role]} = 1'b{v};")
        last = t
    ck = []
    last = 0.0
    for t, _ in stim.checks:
        ck.append(f"    #{t - last:.4f} $display(\"CHECK %0.4f %b\", $realtime, {q});")
        last = t
    return "\n".join([
        "`timescale 1ns/1ps",
        f"// ITSEL function testbench for {cell.name}, stimulus {stim.name} (generated)",
        "module itsel_tb;",
        f"  reg {d}, {g};",
        f"  wire {q};",
        f"  {cell.name} dut (.{d}({d}), .{g}({g}), .{q}({q}));",
        "  initial begin",
        f"    {d} = 1'b{init['D']}; {g} = 1'b{init['G']};",
        *ev,
        "  end",
        "  initial begin",
        *ck,
        f"    #{max(stim.end_ns - last, 0.001):.4f} $finish;",
        "  end",
        "endmodule",
    ]) + "\n"


def run_verilog(cell: CellSpec, stim: Stimulus, run_dir: Path, model: Path | None = None) -> list[tuple[float, str]]:
    """Run the Verilog model under the stimulus; (t ns, Q as 0/1/x/z) per check."""
    model = Path(model or cell.verilog)
    if not model.is_file():
        raise ItselError(f"Verilog model not found: {model}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ItselError(f"{tool} not found on PATH (Icarus Verilog is needed for the function check)")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = run_dir / "itsel_tb.v"
    tb.write_text(verilog_testbench(cell, stim))
    exe = run_dir / "itsel_tb.vvp"
    p = subprocess.run(["iverilog", "-g2005", "-o", str(exe), str(tb), str(model)],
                       capture_output=True, text=True)
    (run_dir / "iverilog.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ItselError(f"iverilog failed on {model}:\n{p.stdout}{p.stderr}")
    p = subprocess.run(["vvp", "-n", str(exe)], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "vvp.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ItselError(f"vvp failed:\n{p.stdout}{p.stderr}")
    out = []
    for line in p.stdout.splitlines():
        tok = line.split()
        if len(tok) == 3 and tok[0] == "CHECK":
            out.append((float(tok[1]), tok[2].lower()))
    if len(out) != len(stim.checks):
        raise ItselError(f"Verilog testbench printed {len(out)} of {len(stim.checks)} checks; see {run_dir}")
    return out


def logic(v: float, vdd: float) -> str:
    if v >= 0.8 * vdd:
        return "1"
    if v <= 0.2 * vdd:
        return "0"
    return "x"


def check_function(kit: Kit, netlist: Path, cell: CellSpec, corner: str, run_dir: Path,
                   stimulus: Stimulus = LATCH_STIMULUS, allow_schematic: bool = False,
                   verilog: Path | None = None) -> FuncResult:
    """ngspice on ``netlist`` vs the Verilog model under one stimulus.
    The netlist must carry parasitics unless ``allow_schematic`` (development
    runs on the hand CDL; the result is marked ``schematic=True``).
    ``verilog`` overrides the model file (default cells/<cell>/<cell>.v)."""
    netlist = Path(netlist)
    from .netlist import is_schematic

    if allow_schematic and is_schematic(netlist):
        par = (0, 0)
        schematic = True
    else:
        par = require_parasitics(netlist)
        schematic = False
    _, vdd, _ = corner_info(corner)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    vlog = run_verilog(cell, stimulus, run_dir / "verilog", model=verilog)
    text = prepare_netlist(netlist, cell)
    deck = spice_deck(kit, text, cell, corner, stimulus)
    sim = run_deck(kit, deck, run_dir / "spice", name="func")
    checks: list[tuple[float, str, str]] = []
    mism: list[str] = []
    for i, ((t, want), (tv, got_v)) in enumerate(zip(stimulus.checks, vlog)):
        key = f"q{i}"
        if key not in sim.measures:
            got = "x"
            mism.append(f"t={t:g} ns: ngspice measured no Q")
        else:
            got = logic(sim.measures[key], vdd)
        checks.append((t, got_v, got))
        if got_v != str(want):
            mism.append(f"t={t:g} ns: Verilog model gives Q={got_v}, the stimulus expects {want}")
        if got != got_v:
            v = sim.measures.get(key, float("nan"))
            mism.append(f"t={t:g} ns: extracted netlist Q={got} ({v:.3f} V) but Verilog Q={got_v}")
    return FuncResult(ok=not mism, cell=cell.name, corner=corner, netlist=netlist, stimulus=stimulus.name,
                      checks=checks, mismatches=mism, verilog=vlog, parasitics=par,
                      schematic=schematic, run_dir=run_dir)
