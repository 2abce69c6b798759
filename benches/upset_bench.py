"""Separate re-measurement of the upset figures of a latch cell.

A second code path, separate from itsel.sim.strike / qcrit / window: one
SPICE template of its own (upset_hit.sp beside this file) filled with
string.Template, ONE copy of the cell per ngspice run, a 1 ps largest time
step (the figures use 5 ps), the enable pin driven by an inverter pair
written in the template, the closing edge found by this bench's own probe
run, and its own flip criterion: some storage node or q ends (1.5 ns after
the hit; the figures wait 1.0 ns) at another level than it had 10 ps before
the hit.  Shared with the product: the ngspice runner and the corner's
model lines (itsel.sim.ngspice), the by-name wrapper and the netlist reader
(itsel.sim.netlist.prepare_netlist, load_core) and the cell data
(itsel.cells): storage nodes and pins come from the cell's data (roles), so
it runs on any latch cell (kind ``latch``).

    python benches/upset_bench.py CELL NETLIST CORNER RUN_DIR   # prints one point of each kind
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent
T_CLOSE_NS = 1.0      # the enable's source falls here
RAMP_NS = 0.03
HOLD_HIT_NS = 2.0     # hold hits start here (1 ns after the source edge)
SETTLE_NS = 1.5
TAU_R_PS, TAU_F_PS = 5.0, 50.0


@dataclass
class Hit:
    flipped: bool
    pre: dict[str, int | None]
    end: dict[str, int | None]
    injected_fc: dict[str, float]
    g50_ns: float | None
    t_hit_ns: float


class Bench:
    def __init__(self, kit, netlist: Path, cell, corner: str, run_dir: Path):
        from itsel.sim.netlist import prepare_netlist, wrapper_name, wrapper_ports
        from itsel.sim.ngspice import corner as corner_info, kit_lib_lines

        if cell.kind != "latch":
            raise ValueError(f"the separate upset bench drives latch cells only ({cell.name} is a {cell.kind})")
        self.kit, self.cell, self.corner = kit, cell, corner
        _, self.vdd, _ = corner_info(corner)
        self.models = kit_lib_lines(kit, corner)
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.nodes = [n for s in cell.storage for n, _ in s.nodes]
        self.writes = [n for s in cell.storage for n, _ in s.write_nets]  # struck like nodes, not watched
        self.polarity = {n: v for s in cell.storage for n, v in s.nodes + s.write_nets}
        self.inc = self.run_dir / "bench_netlist_upset.spice"
        from itsel.sim.netlist import load_core

        exposed = self.nodes + self.writes
        self.inc.write_text(prepare_netlist(load_core(Path(netlist), cell.name), cell, expose=exposed))
        self.wrapper = wrapper_name(cell)
        by_role = {"data": "d", "enable": "g", "q": "q", "qn": "qn", "power": "vdd", "ground": "0"}
        nets = {p.name: by_role[p.role] for p in cell.pins} | {n: f"n_{n}".lower() for n in exposed}
        self.dut = " ".join(nets[p] for p in wrapper_ports(cell, exposed))
        self.watch = {n: nets[n] for n in self.nodes} | {p.name: nets[p.name] for p in cell.pins
                                                          if p.role in ("q", "qn")}
        self.hit_net = self.watch | {n: nets[n] for n in self.writes}
        self.loads = "\n".join(f"Cl_{nets[p.name]} {nets[p.name]} 0 5f" for p in cell.pins if p.role in ("q", "qn"))
        self._n = 0
        self._g50: dict[int, float] = {}

    def _run(self, stored: int, hits: dict[str, float], t_hit: float, name: str) -> Hit:
        from itsel.sim.ngspice import run_deck

        v = self.vdd
        lines, doc, meas = [], [], []
        i0 = {n: q * 1e-15 / ((TAU_F_PS - TAU_R_PS) * 1e-12) for n, q in hits.items()}
        for n, q in hits.items():
            holds_one = (stored if self.polarity[n] else 1 - stored) == 1
            a, b = (self.hit_net[n], "0") if holds_one else ("0", self.hit_net[n])
            lines.append(f"I_{n} {a} {b} EXP(0 {i0[n]:.9g} {t_hit}n {TAU_R_PS}p {t_hit}n {TAU_F_PS}p)")
            meas.append(f".meas tran inj_{n.lower()} integ @i_{n.lower()}[current] from={t_hit}n "
                        f"to={t_hit + SETTLE_NS}n")
            doc.append(f"{q:g} fC on {n} ({'out of' if holds_one else 'into'} it)")
        if hits:
            lines.append(f"Vbrk brk 0 PWL(0 0 {t_hit}n 0 {t_hit + 1e-4}n 1)")
            lines.append(".save all " + " ".join(f"@i_{n.lower()}[current]" for n in hits))
        for key, net in self.watch.items():
            meas.append(f".meas tran pre_{key.lower()} find v({net}) at={t_hit - 0.01}n")
            meas.append(f".meas tran end_{key.lower()} find v({net}) at={t_hit + SETTLE_NS}n")
        text = Template((HERE / "upset_hit.sp").read_text()).substitute(
            MODELS=self.models, NETLIST=str(self.inc.resolve()), VDD=f"{v:g}", D_LEVEL=f"{v * stored:g}",
            T_CLOSE=f"{T_CLOSE_NS:g}", T_CLOSE_E=f"{T_CLOSE_NS + RAMP_NS:g}", TAU_R_PS=f"{TAU_R_PS:g}",
            TAU_F_PS=f"{TAU_F_PS:g}", T_HIT=f"{t_hit:.6g}", HIT_DOC="; ".join(doc) or "none (probe)",
            SETTLE=f"{SETTLE_NS:g}", DUT_NETS=self.dut, WRAPPER=self.wrapper, LOADS=self.loads,
            HITS="\n".join(lines), TEND=f"{t_hit + SETTLE_NS + 0.02:.6g}", VH=f"{0.5 * v:g}",
            MEAS="\n".join(meas))
        self._n += 1
        m = run_deck(self.kit, text, self.run_dir / f"{self._n:03d}_{name}", "hit").measures

        def level(x):
            return 1 if x >= 0.8 * v else 0 if x <= 0.2 * v else None

        pre = {k: level(m[f"pre_{k.lower()}"]) for k in self.watch}
        end = {k: level(m[f"end_{k.lower()}"]) for k in self.watch}
        inj = {n: abs(m[f"inj_{n.lower()}"]) * 1e15 for n in hits}
        return Hit(end != pre, pre, end, inj, m.get("g50", None) and m["g50"] * 1e9, t_hit)

    # -- the three kinds of figure -------------------------------------------------
    def g50(self, stored: int) -> float:
        """The enable's falling 50 % time (ns) in this bench (a probe run, no hit)."""
        if stored not in self._g50:
            h = self._run(stored, {}, HOLD_HIT_NS, f"probe{stored}")
            if h.g50_ns is None:
                raise ValueError(f"bench probe (stored {stored}): ngspice measured no falling 50 % time of the "
                                 f"enable (g50) under {self.run_dir}")
            want = {n: stored if p else 1 - stored for n, p in self.polarity.items() if n in self.nodes}
            if any(h.pre[n] != want[n] for n in self.nodes):
                raise ValueError(f"bench probe: storage levels {h.pre} do not match the data's polarity")
            self._g50[stored] = h.g50_ns
        return self._g50[stored]

    def hold(self, stored: int, hits: dict[str, float], name: str = "hold") -> Hit:
        return self._run(stored, hits, HOLD_HIT_NS, name)

    def edge(self, stored: int, node: str, offset_ps: float, charge_fc: float, name: str = "edge") -> Hit:
        """``charge_fc`` on ``node`` (a storage node or a write net of the cell
        data) ``offset_ps`` after the enable's falling 50 % time."""
        return self._run(stored, {node: charge_fc}, self.g50(stored) + offset_ps * 1e-3, name)

    def bisect(self, stored: int, nodes: list[str], lo: float, hi: float, steps: int) -> tuple[float, float]:
        """(largest charge seen not to flip, smallest seen to flip) on [lo, hi]
        with the same charge on every node in ``nodes`` in hold."""
        for i in range(steps):
            mid = 0.5 * (lo + hi)
            if self.hold(stored, {n: mid for n in nodes}, f"bisect{i:02d}").flipped:
                hi = mid
            else:
                lo = mid
        return lo, hi


if __name__ == "__main__":  # pragma: no cover
    from itsel.cells import get_cell, get_kit_cell
    from itsel.kit import Kit

    name, netlist, corner, run_dir = sys.argv[1:5]
    kit = Kit.find()
    cell = get_kit_cell(name, kit) if name.startswith("sg13g2_") else get_cell(name)
    b = Bench(kit, Path(netlist), cell, corner, Path(run_dir))
    for s in (0, 1):
        print(f"stored {s}: enable falls (50 %) at {b.g50(s):.4f} ns")
