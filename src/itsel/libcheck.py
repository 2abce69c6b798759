"""Checks of a Liberty file against simulation and against another Liberty.

* :func:`crosscheck` re-measures one point near the kit's anchor (slew about
  0.1 ns, 23.4 fF) and one at the large end (slew about 1.3-2.5 ns, 0.3 pF) of
  every Liberty entry type of a latch or of a flip-flop with an active-low
  clear with the separate benches in ``benches/``
  (SPICE templates written for the benches, ngspice ``.meas``, a fixed two-inverter
  driver chain) and compares them with the Liberty looked up at the bench's own
  measured slews (as STA would).  It also checks what the Liberty says about
  the arcs' kind (the data->q timing sense, the enable->q edge, the edge of the
  setup/hold checks, the enable's min_pulse_width arc; a flop's clock->q
  edge, its clear arc's type and sense, its ff group, the edges of setup/hold
  and recovery/removal, the clock's and clear's pulse-width arcs), and the
  ranges: every delay, transition and power table spans the kit's slew and
  load index (at least MIN_POINTS a side), every constraint table at least MIN_CONS_POINTS x
  MIN_CONS_POINTS over the kit's slews, each input's max_transition and the
  output's max_capacitance at those bounds.  Pins are found by their roles in
  the cell data, never by name.
* :func:`resim_check` re-simulates one table point of the enable->q and
  data->q arcs with the characterizer's own bench: every value within 5 % or
  2 ps, whichever is larger.
* :func:`regen_check` compares a committed Liberty with a regenerated one:
  every figure within 1 % or 0.5 ps (time figures), 1 % otherwise.
"""
from __future__ import annotations

import importlib.util
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import corners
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
TOL_INDEX = (1e-6, 1e-6)  # table bounds equal to the kit's
RESIM_TOL = (0.05, 0.002)  # 5 % or 2 ps
REGEN_TOL = (0.01, 0.0005)  # 1 % or 0.5 ps (time); 1 % for other figures
MIN_POINTS = 5  # delay, transition and power tables: points per side
MIN_CONS_POINTS = 3  # constraint tables: points per side
POINTS = ("", "@large")  # figure-key suffixes of the benches' two operating points


@dataclass
class CheckRow:
    entry: str
    lib: float | str
    bench: float | str
    tol: str
    ok: bool
    kind: str = ""  # fact | delay | constraint | mpw | cap | leakage | power | range (crosscheck rows)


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

    def of_kind(self, *kinds: str) -> "CheckResult":
        return CheckResult([r for r in self.rows if r.kind in kinds], self.name)

    @property
    def kinds(self) -> list[str]:
        return sorted({r.kind for r in self.rows})

    def table(self) -> str:
        def f(x):
            return f"{x:.6g}" if isinstance(x, float) else str(x)

        lines = [f"{'entry':66s} {'liberty':>14s} {'bench':>14s} {'tol':>16s} ok"]
        lines += [f"{r.entry:66s} {f(r.lib):>14s} {f(r.bench):>14s} {r.tol:>16s} {'yes' if r.ok else 'NO'}"
                  for r in self.rows]
        return "\n".join(lines)


def _within(a: float, b: float, tol: tuple[float, float]) -> bool:
    if a is None or b is None or not (math.isfinite(a) and math.isfinite(b)):
        return False
    return abs(a - b) <= max(tol[0] * max(abs(a), abs(b)), tol[1])


def _tol_text(tol) -> str:
    return f"{tol[0]:.0%} or {tol[1]:g}"


def _num_row(rows: list, entry: str, lib_v, bench_v, tol, kind: str = "") -> None:
    lib_v = float(lib_v) if lib_v is not None else math.nan
    bench_v = float(bench_v) if bench_v is not None else math.nan
    rows.append(CheckRow(entry, lib_v, bench_v, _tol_text(tol), _within(lib_v, bench_v, tol), kind))


def _load_bench_module():
    path = BENCHES / "bench.py"
    if not path.is_file():
        raise ItselError(f"separate benches not found: {path}")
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
    """Run the separate benches once (the result can be compared with several Liberty files)."""
    return _load_bench_module().measure_all(kit, Path(netlist), cell, corners.get(corner).name,
                                            Path(run_dir), jobs=jobs)


def _library(lib_or_path) -> L.Library:
    return lib_or_path if isinstance(lib_or_path, L.Library) else L.read_liberty(lib_or_path)


def _timing(pin: L.Pin | None, related: str, types: tuple[str, ...]) -> L.Timing | None:
    for t in (pin.timings if pin else []):
        if t.related_pin == related and t.timing_type in types:
            return t
    return None


def _pin(lc: L.Cell, name: str) -> L.Pin | None:
    return next((p for p in lc.pins if p.name == name), None)


# ---------------------------------------------------------------------------
# when-conditions and table lookups
# ---------------------------------------------------------------------------
def parse_when(when: str | None) -> dict[str, int]:
    """'!a&b&!c' or '(!b * c)' -> {'a': 0, 'b': 1, 'c': 0} (pin -> level); {} for none.
    Only conjunctions of literals (what a leakage state or a passive-power
    condition is); anything else is an error."""
    if not when:
        return {}
    s = when.replace("(", " ").replace(")", " ")
    if re.search(r"[|+^]", s):
        raise ItselError(f"when-condition {when!r} is not a conjunction of pins")
    out: dict[str, int] = {}
    for term in re.split(r"[&*\s]+", s.strip()):
        if not term:
            continue
        neg = term.startswith("!")
        name = term.lstrip("!")
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise ItselError(f"when-condition {when!r}: cannot read {term!r}")
        out[name] = 0 if neg else 1
    return out


def _consistent(when: dict[str, int], state: dict[str, int]) -> bool:
    return all(state.get(k) == v for k, v in when.items())


def _variables(lib: L.Library, tab: L.Table) -> list[str]:
    for t in lib.templates:
        if t.name == tab.template:
            return list(t.variables)
    return []


def _lookup(lib: L.Library, tab: L.Table | None, by_var: dict[str, float]) -> float | None:
    """Table value at the point given per template variable (the Liberty's own
    order of index_1/index_2), e.g. {'constrained_pin_transition': 0.1,
    'related_pin_transition': 0.2}; without a template: the order given.  A
    template the library lacks raises; a variable of it not given (a table of
    another shape than the caller's) gives NaN, which fails the row."""
    if tab is None:
        return None
    names = _variables(lib, tab)
    vals = list(by_var.values())
    if tab.template and tab.template != "scalar" and not names:
        raise ItselError(f"Liberty table of template {tab.template!r}: the library has no such template, so "
                         f"its index variables are unknown")
    if names:
        want = names[:1 + (tab.index_2 is not None)]
        if any(n not in by_var for n in want):  # a table of another shape than asked for: no value (the
            return math.nan                       # row fails), never one read in the caller's order
        vals = [by_var[n] for n in want]
    if any(not math.isfinite(x) for x in vals[:1 + (tab.index_2 is not None)]):
        return None
    return tab.lookup(vals[0], vals[1] if tab.index_2 is not None and len(vals) > 1 else None)


def _delay_point(slew: float, load: float) -> dict[str, float]:
    return {"input_net_transition": slew, "input_transition_time": slew, "total_output_net_capacitance": load}


def _cons_point(d_slew: float, g_slew: float) -> dict[str, float]:
    return {"constrained_pin_transition": d_slew, "related_pin_transition": g_slew}


def _at(slew) -> str:
    return ", ".join(f"{x:.4g}" for x in slew)


# ---------------------------------------------------------------------------
# the comparison
# ---------------------------------------------------------------------------
def compare_bench(lib, bf, cell: CellSpec) -> CheckResult:
    """Liberty (a Library, or a Cell when no templates are needed) vs the
    separate bench figures (BenchFigures) of ``cell`` (a latch or a
    flip-flop with an active-low clear)."""
    lib = lib if isinstance(lib, L.Library) else L.Library("single", 0.0, 0.0, cells=[lib])
    if cell.kind == "flop":
        return _compare_flop(lib, bf, cell)
    if cell.kind != "latch":
        raise ItselError(f"the cross-check compares latches and flip-flops; {cell.name} is a {cell.kind}")
    return _compare_latch(lib, bf, cell)


def _leakage_rows(lc: L.Cell, bf, rows: list) -> None:
    """Every state the bench takes against the one leakage_power group of that
    state, and cell_leakage_power against the mean of the states."""
    lk = [(parse_when(s.when), s) for s in lc.leakage]
    bench_states = {k: v for k, v in bf.values.items() if k.startswith("leakage@")}
    for k, bv in bench_states.items():
        st = bf.states[k]
        hit = [s for w, s in lk if w and _consistent(w, st) and set(w) >= set(st)]
        label = "&".join(("" if v else "!") + n for n, v in st.items())
        _num_row(rows, f"leakage_power when {label}" + (f" ({hit[0].when})" if hit else " (no such state)"),
                 hit[0].value if len(hit) == 1 else None, bv, TOL_LEAK, "leakage")
    _num_row(rows, "cell_leakage_power (mean of states)", lc.cell_leakage_power,
             sum(bench_states.values()) / len(bench_states) if bench_states else None, TOL_LEAK, "leakage")


def _passive_rows(lib: L.Library, lc: L.Cell, bf, rows: list) -> None:
    """Input-pin (passive) power: each bench event against the most specific
    when-group of that pin consistent with the event's state."""
    for key in sorted(k for k in bf.values if re.match(r"^[^<]+\.(rise|fall)_power@\d+", k)):
        name, rest = key.split(".", 1)
        e = rest.split("_", 1)[0]
        p = _pin(lc, name)
        st = bf.states[key]
        cands = [(len(parse_when(x.when)), x) for x in (p.internal_power if p else [])
                 if x.related_pin in (None, "", name) and _consistent(parse_when(x.when), st)
                 and getattr(x, f"{e}_power") is not None]
        ip = max(cands, key=lambda c: c[0])[1] if cands else None
        at = bf.slews[key]
        lv = _lookup(lib, getattr(ip, f"{e}_power") if ip else None, {"input_transition_time": at[0]})
        _num_row(rows, f"{key} when {ip.when if ip else 'missing'} @ {at[0]:.4g}", lv, bf.values[key], TOL_POWER,
                 "power")


def _compare_latch(lib: L.Library, bf, cell: CellSpec) -> CheckResult:
    lc = lib.cell(cell.name)
    d, g, q = cell.pin_by_role("data"), cell.pin_by_role("enable"), cell.pin_by_role("q")
    if bf.pins and (bf.pins.get("data"), bf.pins.get("enable"), bf.pins.get("q")) != (d, g, q):
        raise ItselError(f"bench figures are for pins {bf.pins}, not those of {cell.name}")
    rows: list[CheckRow] = []
    qp, dp, gp = _pin(lc, q), _pin(lc, d), _pin(lc, g)
    # --- structural facts
    g_arc = _timing(qp, g, ("rising_edge", "falling_edge", "combinational"))
    d_arc = _timing(qp, d, ("combinational", "rising_edge", "falling_edge"))
    lib_type = g_arc.timing_type if g_arc else "missing"
    rows.append(CheckRow(f"{q}<-{g} timing_type", lib_type, bf.facts["enable.timing_type"], "equal",
                         lib_type == bf.facts["enable.timing_type"], "fact"))
    lib_sense = (d_arc.timing_sense or "missing") if d_arc else "missing"
    rows.append(CheckRow(f"{q}<-{d} timing_sense", lib_sense, bf.facts["data.timing_sense"], "equal",
                         lib_sense == bf.facts["data.timing_sense"], "fact"))
    edge = bf.facts["constraint_edge"]
    for kind in ("setup", "hold"):
        have = sorted(t.timing_type for t in (dp.timings if dp else [])
                      if t.related_pin == g and t.timing_type.startswith(kind))
        want = f"{kind}_{edge}"
        rows.append(CheckRow(f"{d}<-{g} {kind} timing_type", ",".join(have) or "missing", want, "equal",
                             have == [want], "fact"))
    for sfx in POINTS[1:]:  # the same facts at the large end
        same = all(bf.facts.get(k + sfx) == bf.facts[k]
                   for k in ("enable.timing_type", "data.timing_sense", "constraint_edge"))
        rows.append(CheckRow(f"arc facts {sfx} as at the anchor", "-", "same" if same else "differ", "equal", same,
                             "fact"))
    # --- delays and transitions, both points
    for rel, arc in ((g, g_arc), (d, d_arc)):
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for sfx in POINTS:
                key = f"{q}<-{rel}.{name}{sfx}"
                at = bf.slews[key]
                lv = _lookup(lib, arc.tables.get(name) if arc else None, _delay_point(*at))
                _num_row(rows, f"{key} @ {_at(at)}", lv, bf.values[key], TOL_DELAY, "delay")
    # --- setup and hold against the falling edge of the enable, both points
    for kind in ("setup", "hold"):
        t = _timing(dp, g, (f"{kind}_falling",))
        for e in ("rise", "fall"):
            for sfx in POINTS:
                key = f"{d}<-{g}.{kind}_falling.{e}_constraint{sfx}"
                at = bf.slews[key]
                lv = _lookup(lib, t.tables.get(f"{e}_constraint") if t else None, _cons_point(*at))
                _num_row(rows, f"{key} @ {d} {at[0]:.4g}, {g} {at[1]:.4g}", lv, bf.values[key],
                         TOL_CONSTRAINT, "constraint")
    # --- minimum pulse width of the enable: the pulse that opens a
    #     transparent-high latch is the high one (rise_constraint), a 1-D table
    #     over the enable's own slew, on the enable with related_pin itself
    want = "rise_constraint" if bf.facts["enable.timing_type"] == "rising_edge" else "fall_constraint"
    have = []
    for p in lc.pins:
        for t in p.timings:
            if t.timing_type == "min_pulse_width":
                shape = "1-dim" if all(tb.index_2 is None for tb in t.tables.values()) else "2-dim"
                have.append(f"{p.name}<-{t.related_pin}:{','.join(sorted(t.tables))}:{shape}")
    want_txt = f"{g}<-{g}:{want}:1-dim"
    rows.append(CheckRow(f"{g} min_pulse_width arc (pin<-related:tables:shape)", ";".join(have) or "missing",
                         want_txt, "equal", have == [want_txt], "fact"))
    t = _timing(gp, g, ("min_pulse_width",))
    for sfx in POINTS:
        key = f"{g}<-{g}.min_pulse_width.rise_constraint{sfx}"
        sl = bf.slews[key]
        lv = _lookup(lib, t.tables.get(want) if t else None, {"constrained_pin_transition": sl[0]})
        _num_row(rows, f"{key} @ {g} {sl[0]:.4g}", lv, bf.values[key], TOL_MPW, "mpw")
    # --- pin capacitance (delay-equivalent), rise, fall and their mean
    for name, p in ((d, dp), (g, gp)):
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            _num_row(rows, f"{name} {attr}", getattr(p, attr) if p else None,
                     bf.values[f"{name}.{attr}"], TOL_CAP, "cap")
    _leakage_rows(lc, bf, rows)
    # --- internal power of the output arcs, both points
    for rel in (g, d):
        ip = next((x for x in (qp.internal_power if qp else []) if x.related_pin == rel), None)
        for e in ("rise", "fall"):
            for sfx in POINTS:
                key = f"{q}<-{rel}.{e}_power{sfx}"
                tab = getattr(ip, f"{e}_power") if ip else None
                at = bf.slews[key]
                _num_row(rows, f"{q} internal {key} @ {_at(at)}", _lookup(lib, tab, _delay_point(*at)),
                         bf.values[key], TOL_POWER, "power")
    _passive_rows(lib, lc, bf, rows)
    return CheckResult(rows, "crosscheck")


def _expr(text: str | None) -> str:
    """A Liberty Boolean expression without blanks and outer parentheses."""
    t = re.sub(r"\s+", "", text or "")
    while t.startswith("(") and t.endswith(")"):
        t = t[1:-1]
    return t


def _range_row(rows: list, entry: str, rng, lo_b: float, hi_b: float) -> None:
    """A Liberty capacitance range must hold every edge the bench measured
    (within TOL_CAP of its ends); a missing range fails."""
    if rng is None or not all(math.isfinite(x) for x in (lo_b, hi_b)):
        rows.append(CheckRow(entry, "missing" if rng is None else f"({rng[0]:.6g}, {rng[1]:.6g})",
                             f"({lo_b:.6g}, {hi_b:.6g})", "holds", False, "cap"))
        return
    lo, hi = rng
    ok = (lo_b >= lo or _within(lo_b, lo, TOL_CAP)) and (hi_b <= hi or _within(hi_b, hi, TOL_CAP)) and lo <= hi
    rows.append(CheckRow(entry, f"({lo:.6g}, {hi:.6g})", f"({lo_b:.6g}, {hi_b:.6g})",
                         f"holds ({_tol_text(TOL_CAP)})", ok, "cap"))


def _compare_flop(lib: L.Library, bf, cell: CellSpec) -> CheckResult:
    """A flip-flop with an active-low clear: the clock->q edge arc, the
    clear->q arc, setup/hold of the data and recovery/removal of the clear
    against the clock's capturing edge, the pulse widths of the clock (high,
    low) and of the clear (low), pin capacitances (with their ranges),
    leakage and internal power.  Entries of a complementary output are not
    re-measured; its internal power counts in the sum STA takes for an event
    (the bench's energy of an event that moves both outputs)."""
    lc = lib.cell(cell.name)
    d, ck, r, q = (cell.pin_by_role(x) for x in ("data", "clock", "clear", "q"))
    qn = cell.pin_by_role("qn") if cell.has_role("qn") else None
    if bf.pins and tuple(bf.pins.get(x) for x in ("data", "clock", "clear", "q")) != (d, ck, r, q):
        raise ItselError(f"bench figures are for pins {bf.pins}, not those of {cell.name}")
    rows: list[CheckRow] = []
    qp, qnp, dp, cp, rp = _pin(lc, q), _pin(lc, qn) if qn else None, _pin(lc, d), _pin(lc, ck), _pin(lc, r)
    f = bf.facts
    # --- structural facts
    c_arc = _timing(qp, ck, ("rising_edge", "falling_edge", "combinational"))
    r_arc = _timing(qp, r, ("clear", "preset", "combinational"))
    lib_type = c_arc.timing_type if c_arc else "missing"
    rows.append(CheckRow(f"{q}<-{ck} timing_type", lib_type, f["clock.timing_type"], "equal",
                         lib_type == f["clock.timing_type"], "fact"))
    d_arcs = [t.timing_type for t in (qp.timings if qp else []) if t.related_pin == d]
    have = ",".join(d_arcs) or "none"
    rows.append(CheckRow(f"{q}<-{d} arcs", have, f["data.arc"], "equal", have == f["data.arc"], "fact"))
    lib_type = r_arc.timing_type if r_arc else "missing"
    rows.append(CheckRow(f"{q}<-{r} timing_type", lib_type, f["clear.timing_type"], "equal",
                         lib_type == f["clear.timing_type"], "fact"))
    lib_sense = (r_arc.timing_sense or "missing") if r_arc else "missing"
    rows.append(CheckRow(f"{q}<-{r} timing_sense", lib_sense, f["clear.timing_sense"], "equal",
                         lib_sense == f["clear.timing_sense"], "fact"))
    rows.append(CheckRow("function (q after every slot of the arc bench)", "flip-flop with clear", f["function"],
                         "as expected", f["function"] == "as expected", "fact"))
    rows.append(CheckRow(f"{r} low holds {q} at 0 against a capturing {ck} edge", "yes", f["clear.overrides_clock"],
                         "equal", f["clear.overrides_clock"] == "yes", "fact"))
    edge = f["constraint_edge"]
    want_ff = {"clocked_on": {"rising": ck, "falling": f"!{ck}"}.get(edge, "?"), "next_state": d,
               "clear": f"!{r}" if f["clear.timing_type"] == "clear" else "?"}
    for attr, want in want_ff.items():
        have = _expr(getattr(lc.ff, attr)) if lc.ff else "missing"
        rows.append(CheckRow(f"ff {attr}", have or "missing", want, "equal", have == want, "fact"))
    for pin, p, kinds in ((d, dp, ("setup", "hold")), (r, rp, ("recovery", "removal"))):
        for kind in kinds:
            have = sorted(t.timing_type for t in (p.timings if p else [])
                          if t.related_pin == ck and t.timing_type.startswith(kind))
            want = f"{kind}_{edge}"
            rows.append(CheckRow(f"{pin}<-{ck} {kind} timing_type", ",".join(have) or "missing", want, "equal",
                                 have == [want], "fact"))
    fact_keys = ("clock.timing_type", "data.arc", "clear.timing_type", "clear.timing_sense", "constraint_edge",
                 "function", "clear.overrides_clock")
    for sfx in POINTS[1:]:  # the same facts at the large end
        same = all(f.get(k + sfx) == f[k] for k in fact_keys)
        rows.append(CheckRow(f"arc facts {sfx} as at the anchor", "-", "same" if same else "differ", "equal", same,
                             "fact"))
    # --- delays and transitions, both points: the clock's edge arc (q rises and falls), the clear (q falls)
    for rel, arc, names in ((ck, c_arc, ("cell_rise", "cell_fall", "rise_transition", "fall_transition")),
                            (r, r_arc, ("cell_fall", "fall_transition"))):
        for name in names:
            for sfx in POINTS:
                key = f"{q}<-{rel}.{name}{sfx}"
                at = bf.slews[key]
                lv = _lookup(lib, arc.tables.get(name) if arc else None, _delay_point(*at))
                _num_row(rows, f"{key} @ {_at(at)}", lv, bf.values[key], TOL_DELAY, "delay")
    # --- setup/hold of the data, recovery/removal of the clear, against the capturing edge, both points
    for pin, p, kind, tables in ((d, dp, "setup", ("rise", "fall")), (d, dp, "hold", ("rise", "fall")),
                                 (r, rp, "recovery", ("rise",)), (r, rp, "removal", ("rise",))):
        t = _timing(p, ck, (f"{kind}_{edge}",))
        for e in tables:
            for sfx in POINTS:
                key = f"{pin}<-{ck}.{kind}_rising.{e}_constraint{sfx}"
                at = bf.slews[key]
                lv = _lookup(lib, t.tables.get(f"{e}_constraint") if t else None, _cons_point(*at))
                _num_row(rows, f"{key} @ {pin} {at[0]:.4g}, {ck} {at[1]:.4g}", lv, bf.values[key],
                         TOL_CONSTRAINT, "constraint")
    # --- minimum pulse widths: the clock high (rise_constraint) and low (fall_constraint), the clear low;
    #     1-D tables over the pin's own slew, on the pin with related_pin itself
    have = []
    for p in lc.pins:
        for t in p.timings:
            if t.timing_type == "min_pulse_width":
                shape = "1-dim" if all(tb.index_2 is None for tb in t.tables.values()) else "2-dim"
                have.append(f"{p.name}<-{t.related_pin}:{','.join(sorted(t.tables))}:{shape}")
    want = sorted([f"{ck}<-{ck}:fall_constraint,rise_constraint:1-dim", f"{r}<-{r}:fall_constraint:1-dim"])
    rows.append(CheckRow(f"{ck}, {r} min_pulse_width arcs (pin<-related:tables:shape)",
                         ";".join(sorted(have)) or "missing", ";".join(want), "equal", sorted(have) == want, "fact"))
    for pin, p, table in ((ck, cp, "rise_constraint"), (ck, cp, "fall_constraint"), (r, rp, "fall_constraint")):
        t = _timing(p, pin, ("min_pulse_width",))
        for sfx in POINTS:
            key = f"{pin}<-{pin}.min_pulse_width.{table}{sfx}"
            sl = bf.slews[key]
            lv = _lookup(lib, t.tables.get(table) if t else None, {"constrained_pin_transition": sl[0]})
            _num_row(rows, f"{key} @ {pin} {sl[0]:.4g}", lv, bf.values[key], TOL_MPW, "mpw")
    # --- pin capacitance (delay-equivalent): rise, fall, their mean, and the ranges hold every edge
    for name, p in ((ck, cp), (d, dp), (r, rp)):
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            _num_row(rows, f"{name} {attr}", getattr(p, attr) if p else None,
                     bf.values[f"{name}.{attr}"], TOL_CAP, "cap")
        for e in ("rise", "fall"):
            _range_row(rows, f"{name} {e}_capacitance_range holds the bench's {e} edges",
                       getattr(p, f"{e}_capacitance_range") if p else None,
                       bf.values[f"{name}.{e}_capacitance_min"], bf.values[f"{name}.{e}_capacitance_max"])
    _leakage_rows(lc, bf, rows)
    # --- internal power of the output events, both points: the sum over the outputs that switch
    qn_load = bf.extra.get("qn_load_pf") if qn else None
    for rel, edges in ((ck, ("rise", "fall")), (r, ("fall",))):
        ip = next((x for x in (qp.internal_power if qp else []) if x.related_pin == rel), None)
        ipn = next((x for x in (qnp.internal_power if qnp else []) if x.related_pin == rel), None)
        for e in edges:
            for sfx in POINTS:
                key = f"{q}<-{rel}.{e}_power{sfx}"
                at = bf.slews[key]
                lv = _lookup(lib, getattr(ip, f"{e}_power") if ip else None, _delay_point(*at))
                label = f"{q} internal {key} @ {_at(at)}"
                if qn is not None:  # the complementary output switches the other way
                    ne = "fall" if e == "rise" else "rise"
                    lvn = (_lookup(lib, getattr(ipn, f"{ne}_power") if ipn else None,
                                   _delay_point(at[0], qn_load)) if qn_load is not None else None)
                    lv = lv + lvn if lv is not None and lvn is not None else None
                    label += f" + {qn} {ne}_power @ {qn_load}"
                _num_row(rows, label, lv, bf.values[key], TOL_POWER, "power")
    _passive_rows(lib, lc, bf, rows)
    return CheckResult(rows, "crosscheck")


# ---------------------------------------------------------------------------
# ranges
# ---------------------------------------------------------------------------
def kit_bounds(kit: Kit, corner: str) -> dict[str, tuple[float, float]]:
    """The kit Liberty's index bounds at ``corner``: {'slew': (lo, hi) ns,
    'load': (lo, hi) pF} from its table templates."""
    lib = L.read_liberty(kit.stdcell_lib(corners.get(corner).name))
    slews, loads = [], []
    for t in lib.templates:
        for var, idx in zip(t.variables, t.indices):
            (slews if var.endswith("transition") or var == "input_transition_time" else
             loads if var == "total_output_net_capacitance" else []).extend(idx)
    if not slews or not loads:
        raise ItselError(f"{kit.stdcell_lib(corner)}: no slew or load index in its templates")
    return {"slew": (min(slews), max(slews)), "load": (min(loads), max(loads))}


def _span_row(rows: list, entry: str, index: list[float] | None, bounds: tuple[float, float],
              min_points: int) -> None:
    idx = list(index or [])
    have = f"{len(idx)} pts {min(idx):g}..{max(idx):g}" if idx else "missing"
    want = f">={min_points} pts {bounds[0]:g}..{bounds[1]:g}"
    ok = (len(idx) >= min_points and _within(min(idx), bounds[0], TOL_INDEX)
          and _within(max(idx), bounds[1], TOL_INDEX))
    rows.append(CheckRow(entry, have, want, "equal", ok, "range"))


def range_check(lib, cell: CellSpec, bounds: dict[str, tuple[float, float]]) -> CheckResult:
    """Every table of the cell spans the kit's index (``bounds`` from
    :func:`kit_bounds`); input max_transition and output max_capacitance at
    the bounds."""
    lib = _library(lib)
    lc = lib.cell(cell.name)
    rows: list[CheckRow] = []
    s, c = bounds["slew"], bounds["load"]
    n_tables = 0
    for p in lc.pins:
        for t in p.timings:
            for kind, tab in t.tables.items():
                n_tables += 1
                base = f"{p.name}<-{t.related_pin}.{t.timing_type}.{kind}"
                if kind.endswith("_constraint"):
                    _span_row(rows, f"{base} index_1", tab.index_1, s, MIN_CONS_POINTS)
                    if t.timing_type != "min_pulse_width":
                        _span_row(rows, f"{base} index_2", tab.index_2, s, MIN_CONS_POINTS)
                else:
                    _span_row(rows, f"{base} index_1", tab.index_1, s, MIN_POINTS)
                    _span_row(rows, f"{base} index_2", tab.index_2, c, MIN_POINTS)
        for ip in p.internal_power:
            for e in ("rise_power", "fall_power"):
                tab = getattr(ip, e)
                if tab is None:
                    continue
                n_tables += 1
                base = f"{p.name}.{e}<-{ip.related_pin or p.name}[{ip.when or ''}]"
                if tab.template == "scalar":
                    # one number for every slew and load: only the 0 of an event that cannot happen
                    # (the kit writes its clear's q rise power and the clock's power in a state
                    # where its edge moves q so)
                    vals = tab.flat()
                    rows.append(CheckRow(f"{base} scalar", ",".join(f"{v:g}" for v in vals), "0", "equal",
                                         all(v == 0 for v in vals), "range"))
                    continue
                _span_row(rows, f"{base} index_1", tab.index_1, s, MIN_POINTS)
                if tab.index_2 is not None or ip.related_pin:
                    _span_row(rows, f"{base} index_2", tab.index_2, c, MIN_POINTS)
    rows.append(CheckRow("tables checked", "-", n_tables, "> 0", n_tables > 0, "range"))
    for pin in cell.inputs:
        p = _pin(lc, pin.name)
        _num_row(rows, f"{pin.name} max_transition", p.max_transition if p else None, s[1], TOL_INDEX, "range")
    for pin in cell.outputs:
        p = _pin(lc, pin.name)
        _num_row(rows, f"{pin.name} max_capacitance", p.max_capacitance if p else None, c[1], TOL_INDEX, "range")
    return CheckResult(rows, "ranges")


def crosscheck(kit: Kit, lib_path, netlist: Path, cell: CellSpec, corner: str, run_dir: Path,
               jobs: int = 4, bench=None) -> CheckResult:
    """Separate benches vs the Liberty file, and its ranges against the
    kit's.  ``bench`` (from :func:`bench_measure`) skips the simulations."""
    corner = corners.get(corner).name
    lib = _library(lib_path)
    lib.cell(cell.name)
    if bench is None:
        bench = bench_measure(kit, netlist, cell, corner, run_dir, jobs=jobs)
    elif bench.corner != corner:
        raise ItselError(f"bench figures are for {bench.corner}, not {corner}")
    res = compare_bench(lib, bench, cell)
    res.rows += range_check(lib, cell, kit_bounds(kit, corner)).rows
    return res


# ---------------------------------------------------------------------------
def resim_check(kit: Kit, lib_path, netlist: Path, cell: CellSpec, corner: str, run_dir: Path,
                slew_index: int | None = None, load_index: int | None = None, sim=None) -> CheckResult:
    """Re-simulate the enable->q and data->q arcs at one table point with the
    characterizer's own bench; each of the 8 values within 5 % or 2 ps.
    ``sim`` (from :func:`resim_point`) reuses a simulation already made."""
    lc = _library(lib_path).cell(cell.name)
    d, g, q = cell.pin_by_role("data"), cell.pin_by_role("enable"), cell.pin_by_role("q")
    qp = _pin(lc, q)
    ref = _timing(qp, g, ("rising_edge", "falling_edge"))
    if ref is None:
        raise ItselError(f"Liberty has no {g}->{q} edge arc")
    tab = ref.tables["cell_rise"]
    i = len(tab.index_1) // 2 if slew_index is None else slew_index
    j = len(tab.index_2 or [0]) // 2 if load_index is None else load_index
    slew, load = tab.index_1[i], (tab.index_2 or [0.0])[j]
    if sim is None:
        sim = resim_point(kit, netlist, cell, corner, run_dir, slew, load)
    rows = []
    for pin, label_r, label_f in ((g, "gq_rise", "gq_fall"), (d, "dq_rise", "dq_fall")):
        t = next((x for x in qp.timings if x.related_pin == pin), None)
        for name, label, attr in (("cell_rise", label_r, "delay"), ("rise_transition", label_r, "out_slew"),
                                  ("cell_fall", label_f, "delay"), ("fall_transition", label_f, "out_slew")):
            lv = t.tables[name].values[i][j] if t and name in t.tables else None
            _num_row(rows, f"{q}<-{pin}.{name} [{slew} ns, {load} pF]", lv, getattr(sim[label], attr), RESIM_TOL)
    return CheckResult(rows, "resim")


def resim_arcs_check(kit: Kit, lib_path, netlist: Path, cell: CellSpec, corner: str, run_dir: Path,
                     slew_index: int | None = None, load_index: int | None = None, sim=None) -> CheckResult:
    """Re-simulate every arc of the cell to its outputs (a flip-flop: the
    clock's rising_edge arc, Q rising and falling, and the clear arc) at one
    table point with the characterizer's own bench (itsel.char.point_figures,
    any kind); each delay and transition the Liberty holds there within 5 %
    or 2 ps.  An arc the bench makes switch and the Liberty lacks fails, and
    so does one of the Liberty's arcs the bench never switches.  ``sim``
    (from :func:`resim_arcs_point`) reuses a simulation already made."""
    lc = _library(lib_path).cell(cell.name)
    outs = [p.name for p in cell.outputs]
    arcs = [(o, t) for o in outs for t in _pin(lc, o).timings
            if t.timing_type in ("rising_edge", "falling_edge", "combinational", "clear", "preset")]
    if not arcs:
        raise ItselError(f"{lc.name}: no arc to an output in the Liberty")
    tab = arcs[0][1].tables["cell_rise" if "cell_rise" in arcs[0][1].tables else "cell_fall"]
    i = len(tab.index_1) // 2 if slew_index is None else slew_index
    j = len(tab.index_2 or [0]) // 2 if load_index is None else load_index
    slew, load = tab.index_1[i], (tab.index_2 or [0.0])[j]
    if sim is None:
        sim = resim_arcs_point(kit, netlist, cell, corner, run_dir, slew, load)
    rows: list = []
    seen = set()
    for o, t in arcs:
        for edge in ("rise", "fall"):
            if f"cell_{edge}" not in t.tables:
                continue
            key = f"{t.related_pin}->{o}.{edge}"
            seen.add(key)
            m = sim.get(key)
            for name, attr in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "out_slew")):
                if name not in t.tables:
                    continue
                tb = t.tables[name]
                if tb.index_1[i] != slew or (tb.index_2 or [0.0])[j] != load:
                    raise ItselError(f"{lc.name}: {o}<-{t.related_pin}.{name} is not on the index of the other arcs")
                _num_row(rows, f"{o}<-{t.related_pin}.{name} [{slew} ns, {load} pF]", tb.values[i][j],
                         m[attr] if m else None, RESIM_TOL)
    for key in sorted(set(sim) - seen):
        if key.split("->")[1].split(".")[0] in outs:
            rows.append(CheckRow(f"{key} [{slew} ns, {load} pF]", "missing", sim[key]["delay"], "present", False))
    return CheckResult(rows, "resim")


def resim_arcs_point(kit: Kit, netlist: Path, cell: CellSpec, corner: str, run_dir: Path, slew: float,
                     load: float) -> dict:
    """{'<in>-><out>.<rise|fall>': {'delay', 'out_slew', 'in_slew'}} of the
    characterizer's arc bench at one (slew, load), every input driven by its
    calibrated driver at that slew."""
    from . import char

    char.require_parasitics(netlist)
    b = char.make_bench(kit, Path(netlist), cell, corner, Path(run_dir))
    drv = char.calibrate_all(b, [slew], Path(run_dir), jobs=2)
    return char.point_figures(b, {r: drv[(r, slew)] for r in b.roles.inputs}, load, Path(run_dir) / "arc")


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


# ---------------------------------------------------------------------------
# the build's characterization gate: the Liberty it wrote, judged
# ---------------------------------------------------------------------------
POSITIVE_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def liberty_problems(lib: L.Library) -> list[str]:
    """What is wrong with a characterized Liberty on its own (empty: nothing):
    the tables' reach (:func:`itsel.char.check_index_range`); every table
    value finite; delays, transitions and pulse widths above zero; every
    input pin's capacitances above zero and inside its rise/fall ranges (low
    end above zero, not above the high end); every leakage finite and not
    below zero."""
    from .char import check_index_range

    bad = list(check_index_range(lib))
    for c in lib.cells:
        if not (math.isfinite(c.cell_leakage_power) and c.cell_leakage_power >= 0):
            bad.append(f"{c.name}: cell_leakage_power {c.cell_leakage_power!r}")
        bad += [f"{c.name}: leakage when {s.when}: {s.value!r}" for s in c.leakage
                if not (math.isfinite(s.value) and s.value >= 0)]
        for p in c.pins:
            tabs = [(f"{t.related_pin} {t.timing_type} {k}", k, t.timing_type, tb)
                    for t in p.timings for k, tb in t.tables.items()]
            tabs += [(f"internal_power {ip.related_pin} {ip.when or ''} {k}".replace("  ", " "), k, "power", tb)
                     for ip in p.internal_power for k, tb in (("rise_power", ip.rise_power),
                                                              ("fall_power", ip.fall_power)) if tb]
            for where, kind, ttype, tb in tabs:
                vals = [v for row in tb.values for v in row]
                if any(not math.isfinite(v) for v in vals):
                    bad.append(f"{c.name}/{p.name} {where}: a value that is not a number")
                elif (kind in POSITIVE_TABLES or ttype == "min_pulse_width") and min(vals) <= 0:
                    bad.append(f"{c.name}/{p.name} {where}: {min(vals)!r} <= 0")
            if p.direction != "input":
                continue
            caps = {"capacitance": p.capacitance, "rise_capacitance": p.rise_capacitance,
                    "fall_capacitance": p.fall_capacitance}
            for k, v in caps.items():
                if v is None or not math.isfinite(v) or v <= 0:
                    bad.append(f"{c.name}/{p.name} {k}: {v!r}")
            for k, rng, v in (("rise", p.rise_capacitance_range, p.rise_capacitance),
                              ("fall", p.fall_capacitance_range, p.fall_capacitance)):
                if rng is None:
                    bad.append(f"{c.name}/{p.name} {k}_capacitance_range missing")
                elif not (0 < rng[0] <= rng[1]) or (v is not None and not rng[0] <= v <= rng[1]):
                    bad.append(f"{c.name}/{p.name} {k}_capacitance_range {rng!r} with {k}_capacitance {v!r}")
    return bad


def check_point(lib: L.Library, cell: CellSpec) -> tuple[int, int]:
    """(slew index, load index) where the characterization gate re-simulates:
    the second slew and the second-largest load of the first output arc's
    table, off its diagonal, so that a table written transposed is seen."""
    lc = lib.cell(cell.name)
    outs = [p.name for p in cell.outputs]
    tab = next((tb for o in outs for t in _pin(lc, o).timings for k, tb in t.tables.items()
                if k in ("cell_rise", "cell_fall") and tb.index_2), None)
    if tab is None:
        raise ItselError(f"{lc.name}: no 2-D delay table to an output in the Liberty")
    if len(tab.index_1) < 3 or len(tab.index_2) < 3:
        raise ItselError(f"{lc.name}: delay tables of {len(tab.index_1)} x {len(tab.index_2)}: under 3 x 3")
    return 1, len(tab.index_2) - 2


def characterization_gate(kit: Kit, lib: L.Library, netlist: Path, cell: CellSpec, corner: str, run_dir: Path,
                          sim=None) -> tuple[bool, str, list[str]]:
    """The build's characterization gate on the Liberty it wrote: (ok, brief,
    problems).  :func:`liberty_problems`, then every arc to an output
    re-simulated at :func:`check_point` with the characterizer's own arc
    bench and drivers calibrated again (:func:`resim_arcs_check`, 5 % or
    2 ps).  ``sim``: a simulation of that point already made."""
    probs = liberty_problems(lib)
    i, j = check_point(lib, cell)
    rc = resim_arcs_check(kit, lib, netlist, cell, corner, run_dir, slew_index=i, load_index=j, sim=sim)
    probs += [f"{r.entry}: Liberty {r.lib} vs re-simulated {r.bench} ({r.tol})" for r in rc.failed]
    if not rc.rows:
        probs.append("no arc re-simulated")
    n = sum(len(row) for c in lib.cells for p in c.pins for t in p.timings for tb in t.tables.values()
            for row in tb.values)
    if probs:
        return False, f"{len(probs)} problem(s): " + "; ".join(probs[:3]), probs
    return True, (f"tables reach the kit's index range, {n} timing values finite with their signs, "
                  f"{len(rc.rows)} arc entries re-simulated within 5 % or 2 ps"), []
