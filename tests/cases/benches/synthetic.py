"""An 'ideal bench' for the comparator tests: BenchFigures whose every value
is the Liberty's own (looked up at fixed slews), so that a Liberty compared
with its own figures passes and any change to it is measured against known
numbers.  No simulation.  Pins come from the cell's roles."""
from __future__ import annotations

import copy

from itsel import libcheck
from itsel.views import liberty as L

ANCHOR = (0.09, 0.0234)  # slew ns, load pF
LARGE = (1.5, 0.3)
MPW_SLEWS = {"": 0.025, "@large": 1.5}
# leakage states of the bench (data, enable, q) and two input-pin events
STATES = ((0, 1, 0), (0, 0, 0), (1, 0, 0), (1, 1, 1), (1, 0, 1), (0, 0, 1))


def figures(lib: L.Library, cell, corner: str):
    """BenchFigures of ``cell`` made from ``lib`` itself."""
    BenchFigures = libcheck._load_bench_module().BenchFigures
    lc = lib.cell(cell.name)
    d, g, q = cell.pin_by_role("data"), cell.pin_by_role("enable"), cell.pin_by_role("q")
    bf = BenchFigures(corner, pins={"data": d, "enable": g, "q": q}, vdd=lib.nom_voltage)
    qp, dp, gp = lc.pin(q), lc.pin(d), lc.pin(g)
    g_arc = next(t for t in qp.timings if t.related_pin == g)
    d_arc = next(t for t in qp.timings if t.related_pin == d)
    edge = next(t.timing_type for t in dp.timings if t.timing_type.startswith("setup")).split("_")[1]
    facts = {"enable.timing_type": g_arc.timing_type, "data.timing_sense": d_arc.timing_sense,
             "constraint_edge": edge}
    bf.facts.update(facts)
    bf.facts.update({k + "@large": v for k, v in facts.items()})
    for sfx, (s, c) in (("", ANCHOR), ("@large", LARGE)):
        for rel, arc in ((g, g_arc), (d, d_arc)):
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                key = f"{q}<-{rel}.{name}{sfx}"
                bf.values[key], bf.slews[key] = arc.tables[name].lookup(s, c), (s, c)
            ip = next(x for x in qp.internal_power if x.related_pin == rel)
            for e in ("rise", "fall"):
                key = f"{q}<-{rel}.{e}_power{sfx}"
                bf.values[key], bf.slews[key] = getattr(ip, f"{e}_power").lookup(s, c), (s, c)
        for kind in ("setup", "hold"):
            t = next(x for x in dp.timings if x.timing_type == f"{kind}_{edge}")
            for e in ("rise", "fall"):
                key = f"{d}<-{g}.{kind}_{edge}.{e}_constraint{sfx}"
                bf.values[key], bf.slews[key] = t.tables[f"{e}_constraint"].lookup(s, s), (s, s)
        mt = next(x for x in gp.timings if x.timing_type == "min_pulse_width")
        key = f"{g}<-{g}.min_pulse_width.rise_constraint{sfx}"
        bf.values[key] = mt.tables["rise_constraint"].lookup(MPW_SLEWS[sfx])
        bf.slews[key] = (MPW_SLEWS[sfx],)
        # passive power: the data pin rising with the enable low, the output low
        st = {g: 0, q: 0}
        ip = max((x for x in dp.internal_power if libcheck._consistent(libcheck.parse_when(x.when), st)),
                 key=lambda x: len(libcheck.parse_when(x.when)))
        key = f"{d}.rise_power@2{sfx}"
        bf.values[key], bf.slews[key], bf.states[key] = ip.rise_power.lookup(s), (s,), st
    for name, p in ((d, dp), (g, gp)):
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            bf.values[f"{name}.{attr}"] = getattr(p, attr)
    for k, (dv, gv, qv) in enumerate(STATES, 1):
        st = {d: dv, g: gv, q: qv}
        hit = [s for s in lc.leakage if libcheck.parse_when(s.when) == st]
        bf.values[f"leakage@{k}"], bf.states[f"leakage@{k}"] = hit[0].value, st
    return bf


def damaged(lib: L.Library, fn) -> L.Library:
    """A deep copy of ``lib`` with ``fn(cell)`` applied to its (first) cell."""
    out = copy.deepcopy(lib)
    fn(out.cells[0])
    return out


def scale_table(tab: L.Table, f: float) -> None:
    tab.values = [[v * f for v in row] for row in tab.values]


def subset(tab: L.Table, keep1: list[int], keep2: list[int] | None) -> L.Table:
    """A table on a subset of its index points."""
    i2 = [tab.index_2[j] for j in keep2] if tab.index_2 is not None and keep2 is not None else tab.index_2
    vals = [[tab.values[i][j] for j in (keep2 if keep2 is not None else range(len(tab.values[i])))]
            for i in keep1]
    return L.Table(tab.template, [tab.index_1[i] for i in keep1], i2, vals)


def only_cell(lib: L.Library, name: str) -> L.Library:
    out = copy.copy(lib)
    out.cells = [copy.deepcopy(lib.cell(name))]
    return out


# ---------------------------------------------------------------------------
# a flip-flop with an active-low clear (the flop benches' figure keys)
# ---------------------------------------------------------------------------
QN_LOAD = 0.001  # pF on a complementary output (the flop benches' QN_LOAD_PF)


def figures_flop(lib: L.Library, cell, corner: str):
    """BenchFigures of a flip-flop ``cell`` made from ``lib`` itself."""
    BenchFigures = libcheck._load_bench_module().BenchFigures
    lc = lib.cell(cell.name)
    d, ck, r, q = (cell.pin_by_role(x) for x in ("data", "clock", "clear", "q"))
    qn = cell.pin_by_role("qn") if cell.has_role("qn") else None
    bf = BenchFigures(corner, pins={"data": d, "clock": ck, "clear": r, "q": q}, vdd=lib.nom_voltage)
    qp, dp, cp, rp = lc.pin(q), lc.pin(d), lc.pin(ck), lc.pin(r)
    qnp = lc.pin(qn) if qn else None
    c_arc = next(t for t in qp.timings if t.related_pin == ck)
    r_arc = next(t for t in qp.timings if t.related_pin == r)
    facts = {"clock.timing_type": c_arc.timing_type, "data.arc": "none", "clear.timing_type": r_arc.timing_type,
             "clear.timing_sense": r_arc.timing_sense, "constraint_edge": c_arc.timing_type.split("_")[0],
             "function": "as expected", "clear.overrides_clock": "yes"}
    bf.facts.update(facts)
    bf.facts.update({k + "@large": v for k, v in facts.items()})
    if qn:
        bf.extra["qn_load_pf"] = QN_LOAD
    for sfx, (s, c) in (("", ANCHOR), ("@large", LARGE)):
        for rel, arc, names in ((ck, c_arc, ("cell_rise", "cell_fall", "rise_transition", "fall_transition")),
                                (r, r_arc, ("cell_fall", "fall_transition"))):
            for name in names:
                key = f"{q}<-{rel}.{name}{sfx}"
                bf.values[key], bf.slews[key] = arc.tables[name].lookup(s, c), (s, c)
            ip = next(x for x in qp.internal_power if x.related_pin == rel)
            ipn = next((x for x in qnp.internal_power if x.related_pin == rel), None) if qnp else None
            for e in ("rise", "fall") if rel == ck else ("fall",):
                key = f"{q}<-{rel}.{e}_power{sfx}"
                v = getattr(ip, f"{e}_power").lookup(s, c)
                if ipn is not None:
                    v += getattr(ipn, f"{'fall' if e == 'rise' else 'rise'}_power").lookup(s, QN_LOAD)
                bf.values[key], bf.slews[key] = v, (s, c)
        for pin, p, kind, tables in ((d, dp, "setup", ("rise", "fall")), (d, dp, "hold", ("rise", "fall")),
                                     (r, rp, "recovery", ("rise",)), (r, rp, "removal", ("rise",))):
            t = next(x for x in p.timings if x.related_pin == ck and x.timing_type == f"{kind}_rising")
            for e in tables:
                key = f"{pin}<-{ck}.{kind}_rising.{e}_constraint{sfx}"
                bf.values[key], bf.slews[key] = t.tables[f"{e}_constraint"].lookup(s, s), (s, s)
        for pin, p, table in ((ck, cp, "rise_constraint"), (ck, cp, "fall_constraint"), (r, rp, "fall_constraint")):
            t = next(x for x in p.timings if x.timing_type == "min_pulse_width")
            key = f"{pin}<-{pin}.min_pulse_width.{table}{sfx}"
            bf.values[key], bf.slews[key] = t.tables[table].lookup(MPW_SLEWS[sfx]), (MPW_SLEWS[sfx],)
        # passive power: the data pin rising with the clock low, the clear high, the output low
        st = {ck: 0, r: 1, q: 0} | ({qn: 1} if qn else {})
        ip = max((x for x in dp.internal_power if libcheck._consistent(libcheck.parse_when(x.when), st)),
                 key=lambda x: len(libcheck.parse_when(x.when)))
        key = f"{d}.rise_power@2{sfx}"
        bf.values[key], bf.slews[key], bf.states[key] = ip.rise_power.lookup(s), (s,), st
    for name, p in ((ck, cp), (d, dp), (r, rp)):
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            bf.values[f"{name}.{attr}"] = getattr(p, attr)
        for e in ("rise", "fall"):
            bf.values[f"{name}.{e}_capacitance_min"] = bf.values[f"{name}.{e}_capacitance_max"] = \
                getattr(p, f"{e}_capacitance")
    for k, s in enumerate(lc.leakage, 1):
        bf.values[f"leakage@{k}"], bf.states[f"leakage@{k}"] = s.value, libcheck.parse_when(s.when)
    return bf
