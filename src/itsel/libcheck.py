"""Checks of a Liberty file against simulation and against another Liberty.

* :func:`crosscheck` re-measures one point of every table type with the
  independent benches in ``benches/`` (hand-written SPICE templates, ngspice
  ``.meas``, a fixed two-inverter driver) and compares them with the Liberty
  looked up at the bench's own measured slews (as STA would).  It also checks
  what the Liberty says about the arcs' kind: the D->Q timing sense, the G->Q
  edge and the edge of the setup/hold checks, and that G's min_pulse_width
  arc is the high-pulse (rise_constraint) 1-D table on G, related_pin G.
* :func:`resim_check` re-simulates one table point of the G->Q and D->Q arcs
  with the characterizer's own bench: every value within 5 % or 2 ps,
  whichever is larger.
* :func:`regen_check` compares a committed Liberty with a regenerated one:
  every figure within 1 % or 0.5 ps (time figures), 1 % otherwise.
"""
from __future__ import annotations

import importlib.util
import math
from dataclasses import dataclass, field
from pathlib import Path

from .cells import REPO, CellSpec
from .errors import ItselError
from .kit import Kit
from .views import liberty as L

BENCHES = REPO / "benches"

# cross-check tolerances (relative, absolute in the figure's unit)
TOL_DELAY = (0.05, 0.003)  # ns
TOL_CONSTRAINT = (0.10, 0.010)  # ns
TOL_MPW = (0.10, 0.010)  # ns, minimum pulse width
TOL_CAP = (0.10, 0.0002)  # pF
TOL_LEAK = (0.10, 1.0)  # pW
TOL_POWER = (0.10, 0.0005)  # pJ
RESIM_TOL = (0.05, 0.002)  # 5 % or 2 ps
REGEN_TOL = (0.01, 0.0005)  # 1 % or 0.5 ps (time); 1 % for other figures


@dataclass
class CheckRow:
    entry: str
    lib: float | str
    bench: float | str
    tol: str
    ok: bool


@dataclass
class CheckResult:
    rows: list[CheckRow] = field(default_factory=list)
    name: str = ""

    @property
    def ok(self) -> bool:
        return bool(self.rows) and all(r.ok for r in self.rows)

    @property
    def failed(self) -> list[CheckRow]:
        return [r for r in self.rows if not r.ok]

    def table(self) -> str:
        def f(x):
            return f"{x:.6g}" if isinstance(x, float) else str(x)

        lines = [f"{'entry':58s} {'liberty':>14s} {'bench':>14s} {'tol':>16s} ok"]
        lines += [f"{r.entry:58s} {f(r.lib):>14s} {f(r.bench):>14s} {r.tol:>16s} {'yes' if r.ok else 'NO'}"
                  for r in self.rows]
        return "\n".join(lines)


def _within(a: float, b: float, tol: tuple[float, float]) -> bool:
    if a is None or b is None or not (math.isfinite(a) and math.isfinite(b)):
        return False
    return abs(a - b) <= max(tol[0] * max(abs(a), abs(b)), tol[1])


def _tol_text(tol) -> str:
    return f"{tol[0]:.0%} or {tol[1]:g}"


def _num_row(rows: list, entry: str, lib_v, bench_v, tol) -> None:
    lib_v = float(lib_v) if lib_v is not None else math.nan
    rows.append(CheckRow(entry, lib_v, float(bench_v), _tol_text(tol), _within(lib_v, bench_v, tol)))


def _load_bench_module():
    path = BENCHES / "bench.py"
    if not path.is_file():
        raise ItselError(f"independent benches not found: {path}")
    import sys

    name = "itsel_benches"
    if name in sys.modules and getattr(sys.modules[name], "__file__", None) == str(path):
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    assert spec.loader is not None
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


def bench_measure(kit: Kit, netlist: Path, cell: CellSpec, corner: str, run_dir: Path, jobs: int = 4):
    """Run the independent benches once (the result can be compared with several Liberty files)."""
    return _load_bench_module().measure_all(kit, Path(netlist), cell, corner, Path(run_dir), jobs=jobs)


def _lib_cell(lib_or_path, cell_name: str) -> L.Cell:
    lib = lib_or_path if isinstance(lib_or_path, L.Library) else L.read_liberty(lib_or_path)
    return lib.cell(cell_name)


def _timing(pin: L.Pin, related: str, types: tuple[str, ...]) -> L.Timing | None:
    for t in pin.timings:
        if t.related_pin == related and t.timing_type in types:
            return t
    return None


def compare_bench(lc: L.Cell, bf) -> CheckResult:
    """Liberty cell vs the independent bench figures (BenchFigures)."""
    rows: list[CheckRow] = []
    q, d, g = lc.pin("Q"), lc.pin("D"), lc.pin("G")
    # structural facts
    g_arc = _timing(q, "G", ("rising_edge", "falling_edge", "combinational"))
    d_arc = _timing(q, "D", ("combinational", "rising_edge", "falling_edge"))
    lib_type = g_arc.timing_type if g_arc else "missing"
    rows.append(CheckRow("Q<-G timing_type", lib_type, bf.facts["Q<-G.timing_type"], "equal",
                         lib_type == bf.facts["Q<-G.timing_type"]))
    lib_sense = (d_arc.timing_sense or "missing") if d_arc else "missing"
    rows.append(CheckRow("Q<-D timing_sense", lib_sense, bf.facts["Q<-D.timing_sense"], "equal",
                         lib_sense == bf.facts["Q<-D.timing_sense"]))
    edge = bf.facts["D<-G.constraint_edge"]
    for kind in ("setup", "hold"):
        have = sorted(t.timing_type for t in d.timings if t.related_pin == "G" and t.timing_type.startswith(kind))
        want = f"{kind}_{edge}"
        rows.append(CheckRow(f"D<-G {kind} timing_type", ",".join(have) or "missing", want, "equal",
                             have == [want]))
    # delays and transitions
    for pin, arc in (("G", g_arc), ("D", d_arc)):
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            key = f"Q<-{pin}.{name}"
            lv = arc.tables[name].lookup(*bf.slews[key]) if arc and name in arc.tables else None
            _num_row(rows, f"{key} @ slew {bf.slews[key][0]:.4f} ns, {bf.slews[key][1]} pF", lv,
                     bf.values[key], TOL_DELAY)
    # constraints (against the falling edge of G, as the Liberty must say)
    for kind in ("setup", "hold"):
        t = _timing(d, "G", (f"{kind}_falling",))
        for edge_name in ("rise", "fall"):
            key = f"D<-G.{kind}_falling.{edge_name}_constraint"
            tab = t.tables.get(f"{edge_name}_constraint") if t else None
            sl = bf.slews[key]
            lv = tab.lookup(*sl) if tab else None
            _num_row(rows, f"{key} @ D {sl[0]:.4f} ns, G {sl[1]:.4f} ns", lv, bf.values[key], TOL_CONSTRAINT)
    # minimum pulse width of G: the pulse that opens a transparent-high latch is
    # the high one (rise_constraint), a 1-D table over G's own slew, on pin G
    # with related_pin G; its value against the bench's narrowest writing pulse
    want = "rise_constraint" if bf.facts["Q<-G.timing_type"] == "rising_edge" else "fall_constraint"
    have = []
    for p in lc.pins:
        for t in p.timings:
            if t.timing_type == "min_pulse_width":
                shape = "1-D" if all(tb.index_2 is None for tb in t.tables.values()) else "2-D"
                have.append(f"{p.name}<-{t.related_pin}:{','.join(sorted(t.tables))}:{shape}")
    want_txt = f"G<-G:{want}:1-D"
    rows.append(CheckRow("G min_pulse_width arc (pin<-related:tables:shape)", ";".join(have) or "missing",
                         want_txt, "equal", have == [want_txt]))
    key = "G<-G.min_pulse_width.rise_constraint"
    t = _timing(g, "G", ("min_pulse_width",))
    tab = t.tables.get(want) if t else None
    sl = bf.slews[key]
    lv = tab.lookup(*sl) if tab and math.isfinite(sl[0]) else None
    _num_row(rows, f"{key} @ G {sl[0]:.4f} ns", lv, bf.values[key], TOL_MPW)
    # pin capacitance
    _num_row(rows, "D capacitance", d.capacitance, bf.values["D.capacitance"], TOL_CAP)
    _num_row(rows, "G capacitance", g.capacitance, bf.values["G.capacitance"], TOL_CAP)
    # leakage: every state, and the cell total as their mean
    lk = {s.when: s.value for s in lc.leakage}
    bench_states = {k[len("leakage["):-1]: v for k, v in bf.values.items() if k.startswith("leakage[")}
    for when, bv in bench_states.items():
        _num_row(rows, f"leakage_power when {when}", lk.get(when), bv, TOL_LEAK)
    _num_row(rows, "cell_leakage_power (mean of states)", lc.cell_leakage_power,
             sum(bench_states.values()) / len(bench_states), TOL_LEAK)
    # internal power: Q rising on G rising
    ip = next((p for p in q.internal_power if p.related_pin == "G"), None)
    key = "Q.power<-G.rise_power"
    lv = ip.rise_power.lookup(*bf.slews[key]) if ip and ip.rise_power else None
    _num_row(rows, f"Q internal rise_power<-G @ slew {bf.slews[key][0]:.4f} ns", lv, bf.values[key], TOL_POWER)
    return CheckResult(rows, "crosscheck")


def crosscheck(kit: Kit, lib_path: Path, netlist: Path, cell: CellSpec, corner: str, run_dir: Path,
               jobs: int = 4, bench=None) -> CheckResult:
    """Independent benches vs the Liberty file.  ``bench`` (from
    :func:`bench_measure`) skips the simulations when given."""
    lc = _lib_cell(lib_path, cell.name)
    if bench is None:
        bench = bench_measure(kit, netlist, cell, corner, run_dir, jobs=jobs)
    elif bench.corner != corner:
        raise ItselError(f"bench figures are for {bench.corner}, not {corner}")
    return compare_bench(lc, bench)


# ---------------------------------------------------------------------------
def resim_check(kit: Kit, lib_path, netlist: Path, cell: CellSpec, corner: str, run_dir: Path,
                slew_index: int | None = None, load_index: int | None = None, sim=None) -> CheckResult:
    """Re-simulate the G->Q and D->Q arcs at one table point with the
    characterizer's own bench; each of the 8 values within 5 % or 2 ps.
    ``sim`` (from :func:`resim_point`) reuses a simulation already made."""
    lc = _lib_cell(lib_path, cell.name)
    q = lc.pin("Q")
    ref = _timing(q, "G", ("rising_edge", "falling_edge"))
    if ref is None:
        raise ItselError("Liberty has no G->Q edge arc")
    tab = ref.tables["cell_rise"]
    i = len(tab.index_1) // 2 if slew_index is None else slew_index
    j = len(tab.index_2 or [0]) // 2 if load_index is None else load_index
    slew, load = tab.index_1[i], (tab.index_2 or [0.0])[j]
    if sim is None:
        sim = resim_point(kit, netlist, cell, corner, run_dir, slew, load)
    rows = []
    for pin, label_r, label_f in (("G", "gq_rise", "gq_fall"), ("D", "dq_rise", "dq_fall")):
        t = next((x for x in q.timings if x.related_pin == pin), None)
        for name, label, attr in (("cell_rise", label_r, "delay"), ("rise_transition", label_r, "out_slew"),
                                  ("cell_fall", label_f, "delay"), ("fall_transition", label_f, "out_slew")):
            lv = t.tables[name].values[i][j] if t and name in t.tables else None
            _num_row(rows, f"Q<-{pin}.{name} [{slew} ns, {load} pF]", lv, getattr(sim[label], attr), RESIM_TOL)
    return CheckResult(rows, "resim")


def resim_point(kit: Kit, netlist: Path, cell: CellSpec, corner: str, run_dir: Path, slew: float,
                load: float) -> dict:
    from . import char

    char.require_parasitics(netlist)
    b = char.make_bench(kit, Path(netlist), cell, corner, Path(run_dir))
    drv = char.calibrate_all(b, [slew], Path(run_dir), jobs=2)
    p = b.pins
    return char.run_arc_point(b, drv[(p.data, slew)], drv[(p.enable, slew)], load, Path(run_dir) / "arc")


# ---------------------------------------------------------------------------
def regen_check(committed, regenerated, tol: tuple[float, float] = REGEN_TOL) -> CheckResult:
    """Every figure of every cell of ``committed`` (path or Library) within
    1 % or 0.5 ps (time figures; 1 % for the others) of ``regenerated``;
    a figure present in only one of them fails."""
    a = committed if isinstance(committed, L.Library) else L.read_liberty(committed)
    b = regenerated if isinstance(regenerated, L.Library) else L.read_liberty(regenerated)
    rows: list[CheckRow] = []
    names_b = {c.name for c in b.cells}
    for ca in a.cells:
        if ca.name not in names_b:
            rows.append(CheckRow(f"{ca.name}", "present", "missing", "equal", False))
            continue
        fa, fb = L.figures(ca), L.figures(b.cell(ca.name))
        for k in sorted(set(fa) | set(fb)):
            va, vb = fa.get(k), fb.get(k)
            if va is None or vb is None:
                rows.append(CheckRow(f"{ca.name}.{k}", "missing" if va is None else va,
                                     "missing" if vb is None else vb, "present", False))
                continue
            t = tol if L.is_time_figure(k) else (tol[0], 0.0)
            rows.append(CheckRow(f"{ca.name}.{k}", va, vb, _tol_text(t),
                                 _within_regen(va, vb, t)))
    for cb in b.cells:
        if cb.name not in {c.name for c in a.cells}:
            rows.append(CheckRow(f"{cb.name}", "missing", "present", "equal", False))
    return CheckResult(rows, "regen")


def _within_regen(a: float, b: float, tol) -> bool:
    # relative to the committed figure; exact zeros must stay zero
    return abs(a - b) <= max(tol[0] * abs(a), tol[1]) + 1e-15
