"""Characterizer checks on small plans, the derived stimuli, the index-range
rule and the anchor figures.

Holds deliberate test bugs: the damaged copies of the fresh Liberty made
below (each a change on a copy at test time) are planted faults, not product
behaviour.

The netlist of the simulated tests is the cell's schematic
(cells/dice_lat_x1/dice_lat_x1.cdl) as ngspice X instances plus 0.2 fF on every
net as stand-in parasitics, made at test time.  The figures do not matter
here; what is tested: the characterizer refuses a netlist without
parasitics, derives everything from kind + roles, writes a Liberty OpenSTA
reads (latch arcs, pulse width, ranges), and resim_check / crosscheck catch
damaged copies of that fresh Liberty (a halved delay, swapped
cell_rise/cell_fall, a swapped timing sense or edge, setup and hold swapped, a
constraint doubled, the pulse width halved, doubled, 12 % off (8 % passes),
swapped with setup or made a low-pulse check).
"""
from __future__ import annotations

import copy
import json
import re
import subprocess
from pathlib import Path

import pytest

from conftest import REPO, load_case
from itsel.cdl import load_cell_cdl
from itsel.cells import CellSpec, PinSpec, StorageLatch, get_cell, get_kit_cell
from itsel.char import CharPlan, anchor_figures, characterize, check_index_range, make_library
from itsel.char.roles import roles_of
from itsel.char.stimuli import arc_events, arc_prefix, constraint_specs, leakage_states, pulse_specs
from itsel.errors import ItselError
from itsel.libcheck import TOL_MPW, CheckResult, crosscheck, resim_check, resim_point
from itsel.sim.netlist import require_parasitics
from itsel.views import liberty as L

CORNER = "typ_1p20V_25C"
# small tables: the separate bench's anchor decks drive at ~0.1-0.12 ns into 0.0234 pF (its
# pulse-width deck at ~0.03 ns): the constraint/pulse index brackets both
SMALL = CharPlan(slews=(0.05, 0.08), loads=(0.01, 0.0234), c_slews=(0.03, 0.12))
AREA = 30.24


def schematic_with_caps(tmp_path: Path, cap_ff: float = 0.2) -> Path:
    """The cell's schematic as an ngspice subcircuit with cap_ff on every net
    (development stand-in for an extracted netlist)."""
    cell = get_cell("dice_lat_x1")
    sub = load_cell_cdl(cell.cdl, cell.name, cell.pin_names)
    lines = sub.to_spice().splitlines()
    nets = sorted(sub.nets() - {"VDD", "VSS"})
    caps = [f"Cpar{i} {n} VSS {cap_ff}f" for i, n in enumerate(nets)] if cap_ff else []
    out = tmp_path / "dice_lat_x1_sch_caps.spice"
    out.write_text("\n".join(lines[:-1] + caps + lines[-1:]) + "\n")
    return out


def test_characterize_refuses_netlist_without_parasitics(kit, tmp_path):
    cell = get_cell("dice_lat_x1")
    net = schematic_with_caps(tmp_path)
    with pytest.raises(ItselError, match="parasitic"):
        characterize(kit, cell.cdl, cell, CORNER, tmp_path / "a", plan=SMALL, area=AREA)
    # the test netlist with its capacitors taken out is refused too ...
    bare = tmp_path / "bare.spice"
    bare.write_text("".join(ln + "\n" for ln in net.read_text().splitlines() if not ln.startswith("C")))
    with pytest.raises(ItselError, match="parasitic"):
        characterize(kit, bare, get_cell("dice_lat_x1"), CORNER, tmp_path / "b", plan=SMALL, area=AREA)
    # ... and one capacitor is enough for the gate (just inside)
    one = tmp_path / "one.spice"
    one.write_text(bare.read_text().replace(".ends", "Cpar0 D VSS 0.2f\n.ends"))
    assert require_parasitics(one) == (1, 0)


# ---------------------------------------------------------------------------
# derived from kind + roles (no simulation)
# ---------------------------------------------------------------------------
def _renamed_latch() -> CellSpec:
    """dice_lat_x1's roles on pins named otherwise: nothing may depend on names."""
    return CellSpec("some_latch", "latch", (
        PinSpec("ZQ", "output", "signal", "q"), PinSpec("IN", "input", "signal", "data"),
        PinSpec("EN", "input", "clock", "enable"), PinSpec("P", "inout", "power", "power"),
        PinSpec("N", "inout", "ground", "ground")),
        storage=(StorageLatch("m", (("a", 1), ("b", 0)), (), (("enable", 0),)),))


def test_stimuli_follow_roles_not_names():
    ours, other = roles_of(get_cell("dice_lat_x1")), roles_of(_renamed_latch())

    def shape(r):
        ev = [(e.role, e.value, e.before.q, e.after.q) for e in arc_events(r)]
        cons = [(c.timing_type, c.table, c.criterion, c.q_pass) for c in constraint_specs(r)]
        return ev, cons, [len(p.writes) for p in pulse_specs(r)], len(leakage_states(r))

    assert shape(ours) == shape(other)
    assert [s.when(other) for s in leakage_states(other)] == [
        "!EN&!IN&!ZQ", "!EN&!IN&ZQ", "!EN&IN&!ZQ", "!EN&IN&ZQ", "EN&!IN&!ZQ", "EN&IN&ZQ"]


def test_stimuli_of_a_latch_and_a_flop(kit):
    lat = roles_of(get_cell("dice_lat_x1"))
    ev = arc_events(lat)
    arcs = {(e.role, o, r) for e in ev for o, r in e.switching(lat).items()}
    assert arcs == {("enable", "q", True), ("enable", "q", False), ("data", "q", True), ("data", "q", False)}
    assert len(arc_prefix(lat, ev)) < len(ev)
    assert [(c.timing_type, c.table, c.criterion) for c in constraint_specs(lat)] == [
        ("setup_falling", "rise_constraint", "pushout"), ("setup_falling", "fall_constraint", "pushout"),
        ("hold_falling", "rise_constraint", "glitch"), ("hold_falling", "fall_constraint", "glitch")]
    assert [(p.pin, p.table, len(p.writes)) for p in pulse_specs(lat)] == [("enable", "rise_constraint", 2)]
    assert len(leakage_states(lat)) == 6  # the kit's six (D, G, Q) states
    flop = roles_of(get_kit_cell("sg13g2_dfrbp_1", kit))
    ev = arc_events(flop)
    arcs = {(e.role, o, r) for e in ev for o, r in e.switching(flop).items()}
    assert arcs == {("clock", "q", True), ("clock", "q", False), ("clock", "qn", True), ("clock", "qn", False),
                    ("clear", "q", False), ("clear", "qn", True)}
    assert [c.timing_type for c in constraint_specs(flop)] == [
        "setup_rising", "setup_rising", "hold_rising", "hold_rising", "recovery_rising", "removal_rising"]
    assert [(p.pin, p.table, len(p.writes)) for p in pulse_specs(flop)] == [
        ("clock", "rise_constraint", 2), ("clock", "fall_constraint", 2), ("clear", "fall_constraint", 4)]
    assert len(leakage_states(flop)) == 12  # the kit's twelve states


def test_no_cell_or_pin_name_in_the_characterizer():
    names = ('"D"', '"G"', '"Q"', '"QN"', '"CLK"', '"GATE"', '"RESET_B"', '"Q_N"', '"X0"', "dice_lat",
             "tapcap", "sg13g2_d", "'D'", "'G'", "'Q'")
    hits = [(p.name, n) for p in (REPO / "src" / "itsel" / "char").glob("*.py") for n in names
            if n in p.read_text()]
    assert not hits, hits


def test_unhandled_kinds_and_roles_are_refused():
    with pytest.raises(ItselError, match="handles"):
        roles_of(get_cell("tapcap_x1"))
    bad = CellSpec("x", "latch", (PinSpec("D", "input", "signal", "data"), PinSpec("Q", "output", "signal", "q"),
                                  PinSpec("P", "inout", "power", "power"), PinSpec("N", "inout", "ground", "ground")))
    with pytest.raises(ItselError, match="no enable pin"):
        roles_of(bad)


# ---------------------------------------------------------------------------
# the index-range rule
# ---------------------------------------------------------------------------
def _libs():
    return load_case("char/libs.py")


def test_index_range_rule():
    m = _libs()
    assert check_index_range(m.latch_library()) == []
    # five points a side spanning the kit's range pass (just inside) ...
    five = m.latch_library(slews=[0.0186, 0.174, 0.6408, 1.263, 2.5074], loads=[0.001, 0.039, 0.108, 0.18, 0.3],
                           cons=[0.0186, 0.51636, 2.5074])
    assert check_index_range(five) == []
    # ... the old tables (to 0.33 ns and 0.108 pF) fail, and so does each just-past case
    old = m.latch_library(slews=[0.0186, 0.0966, 0.3294], loads=[0.001, 0.0234, 0.108], cons=[0.0186, 0.0966, 0.3294])
    assert any("index_1" in p for p in check_index_range(old)) and any("index_2" in p for p in
                                                                         check_index_range(old))
    short_s = m.latch_library(slews=m.KIT_SLEWS[:6])
    assert any("index_1" in p and "cell_rise" in p for p in check_index_range(short_s))
    short_l = m.latch_library(loads=m.KIT_LOADS[:6])
    assert any("index_2" in p for p in check_index_range(short_l))
    four = m.latch_library(slews=[0.0186, 0.174, 1.263, 2.5074])
    assert any("index_1" in p for p in check_index_range(four))
    two_cons = m.latch_library(cons=[0.0186, 2.5074])
    probs = check_index_range(two_cons)
    assert any("setup_falling" in p for p in probs) and any("min_pulse_width" in p for p in probs)
    assert any("max_transition" in p for p in check_index_range(m.latch_library(max_transition=2.0)))
    assert any("max_capacitance" in p for p in check_index_range(m.latch_library(max_capacitance=0.25)))
    assert any("min_capacitance" in p for p in check_index_range(m.latch_library(min_capacitance=0.0234)))


# ---------------------------------------------------------------------------
# anchor figures: one computation for the kit's cells and ours
# ---------------------------------------------------------------------------
def test_anchor_figures_of_kit_cells(kit):
    lib = L.read_liberty(kit.stdcell_lib(CORNER))
    lat = anchor_figures(lib.cell("sg13g2_dlhq_1"), get_kit_cell("sg13g2_dlhq_1", kit), 1.2)
    assert lat["clk_q_rise_ns"] == pytest.approx(0.251, abs=0.001)
    assert lat["clk_q_fall_ns"] == pytest.approx(0.252, abs=0.001)
    assert lat["setup_rise_ns"] == pytest.approx(0.118, abs=0.001)
    assert lat["mpw_high_ns"] == pytest.approx(0.201, abs=0.002) and "mpw_low_ns" not in lat
    assert set(lat["cap_fF"]) == {"D", "GATE"} and lat["leakage_pW"] == pytest.approx(368.54, abs=0.01)
    assert "recovery_ns" not in lat and "d_q_rise_ns" in lat
    e = lib.cell("sg13g2_dlhq_1").pin("Q").internal_power[1]
    want = (0.5 * (e.rise_power.lookup(0.0966, 0.0234) + e.fall_power.lookup(0.0966, 0.0234))
            + 0.5 * 0.0234 * 1.2 ** 2) * 1e3
    assert lat["energy_toggle_fJ"] == pytest.approx(want, abs=0.01)
    ff = anchor_figures(lib.cell("sg13g2_dfrbp_1"), get_kit_cell("sg13g2_dfrbp_1", kit), 1.2)
    assert ff["clk_q_rise_ns"] == pytest.approx(0.287, abs=0.001)
    assert ff["clk_q_fall_ns"] == pytest.approx(0.262, abs=0.001)
    # bilinear interpolation, written out, between the kit's 0.0186 and 0.51636 ns constraint indices
    f = (0.0966 - 0.0186) / (0.51636 - 0.0186)
    r0 = 0.112479 + f * (0.0401797 - 0.112479)
    r1 = 0.271798 + f * (0.185892 - 0.271798)
    assert ff["setup_rise_ns"] == pytest.approx(r0 + f * (r1 - r0), abs=1e-4)
    for k in ("recovery_ns", "removal_ns", "clear_q_ns", "mpw_high_ns", "mpw_low_ns", "hold_fall_ns"):
        assert k in ff, k
    assert "d_q_rise_ns" not in ff and set(ff["cap_fF"]) == {"CLK", "D", "RESET_B"}


def test_anchor_figures_refuse_a_cell_that_does_not_match_its_roles(kit):
    lib = L.read_liberty(kit.stdcell_lib(CORNER))
    with pytest.raises(ItselError, match="roles"):
        anchor_figures(lib.cell("sg13g2_dlhq_1"), get_cell("dice_lat_x1"), 1.2)


# ---------------------------------------------------------------------------
# a characterization of the schematic stand-in (small plan)
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def small_char(kit, tmp_path_factory):
    tmp = tmp_path_factory.mktemp("char")
    cell = get_cell("dice_lat_x1")
    net = schematic_with_caps(tmp)
    lc = characterize(kit, net, cell, CORNER, tmp / "char", jobs=3, plan=SMALL, area=AREA)
    return lc, net, tmp


def _sta_ok(path: Path) -> str:
    tcl = path.with_suffix(".tcl")
    tcl.write_text(f"read_liberty {path}\nreport_lib_cell dice_lat_x1\nexit\n")
    p = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    return p.stdout + p.stderr


def _arc(cell: L.Cell, related: str) -> L.Timing:
    return next(t for t in cell.pin("Q").timings if t.related_pin == related)


def test_characterize_latch(small_char, tmp_path):
    lc, _, tmp = small_char
    lib = make_library([lc], CORNER)
    fresh = L.write_liberty(lib, tmp_path / "fresh.lib")
    assert lib.name == "itsel_typ_1p20V_25C" and lib.nom_voltage == 1.2
    out = _sta_ok(fresh)
    assert "Error" not in out and "Warning" not in out, out
    assert "Latch D to Q" in out and "Latch En to Q" in out and "G -> G\n  width" in out, out
    g_arc, d_arc = _arc(lc, "G"), _arc(lc, "D")
    assert (g_arc.timing_type, g_arc.timing_sense) == ("rising_edge", "non_unate")
    assert (d_arc.timing_type, d_arc.timing_sense) == ("combinational", "positive_unate")
    for t in (g_arc, d_arc):
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            v = t.tables[k].values
            assert all(0.005 < x < 2.0 for r in v for x in r)
            assert v[0][1] > v[0][0]  # more load, slower
    setup = lc.pin("D").timing("G", "setup_falling").tables["rise_constraint"].values[0][0]
    hold = lc.pin("D").timing("G", "hold_falling").tables["rise_constraint"].values[0][0]
    assert setup + hold > 0  # a sampling window of positive width
    for p in ("D", "G"):
        pin = lc.pin(p)
        assert 0.0005 < pin.capacitance < 0.02
        lo, hi = pin.rise_capacitance_range
        assert lo <= pin.rise_capacitance <= hi
    assert lc.cell_leakage_power > 0 and len(lc.leakage) == 6
    # limits at the table bounds: the largest load, the largest slew of any index
    assert lc.pin("Q").max_capacitance == max(SMALL.loads)
    assert lc.pin("D").max_transition == max(SMALL.slews + SMALL.cons_slews)
    mpw = lc.pin("G").timing("G", "min_pulse_width")
    assert list(mpw.tables) == ["rise_constraint"] and mpw.tables["rise_constraint"].index_2 is None
    w = mpw.tables["rise_constraint"].values[0][0]
    assert 0.03 < w < 0.5, w
    log = json.loads((tmp / "char" / "char_log.json").read_text())
    m = log["min_pulse_width"][0]
    assert m["bracket_ns"][0] < m["value_ns"] < m["bracket_ns"][1] and m["trials"] >= 5
    # the kit's definitions are the ones written, the old ones are kept in the log
    for c in log["pin_capacitance"]:
        assert c["charge_pf"] > 0 and c["c_pf"] > 0 and abs(c["residual_ps"]) < 0.5
    for s in log["leakage"]:
        assert s["power_pw"] >= s["vdd_only_pw"] > 0
    assert {s["when"] for s in log["leakage"]} == {s.when for s in lc.leakage}
    from test_liberty import _sta_pulse_required
    from itsel.views.verilog import write_verilog

    # STA's clock on G is ideal (slew 0): it extrapolates the 1-D table to 0 ns
    # and prints two decimals
    at0 = mpw.tables["rise_constraint"].lookup(0.0)
    assert _sta_pulse_required(tmp_path, lib, "sta_mpw") == pytest.approx(at0, abs=0.006)
    vtext = write_verilog(get_cell("dice_lat_x1"), lib, tmp_path / "dice.v").path.read_text()
    wv = mpw.tables["rise_constraint"].lookup(0.0966)  # the Verilog's checks are at the anchor slew
    assert f"$width(posedge G, {wv:.4f}:{wv:.4f}:{wv:.4f});" in vtext, vtext


def _write(lib: L.Library, path: Path) -> Path:
    return L.write_liberty(lib, path)


def _damage(lib: L.Library, fn) -> L.Library:
    out = copy.deepcopy(lib)
    fn(out.cells[0])
    return out


def _scale_table(t: L.Table, f: float) -> None:
    t.values = [[v * f for v in r] for r in t.values]


def _swap(t: L.Timing, a: str, b: str) -> None:
    t.tables[a], t.tables[b] = t.tables[b], t.tables[a]


def test_resim_catches_damaged_copies(kit, small_char, tmp_path):
    lc, net, _ = small_char
    cell = get_cell("dice_lat_x1")
    lib = make_library([lc], CORNER)
    fresh = _write(lib, tmp_path / "fresh.lib")
    slew, load = SMALL.slews[1], SMALL.loads[1]
    sim = resim_point(kit, net, cell, CORNER, tmp_path / "resim", slew, load)
    assert resim_check(kit, fresh, net, cell, CORNER, tmp_path, 1, 1, sim=sim).ok
    for f, ok in ((0.5, False), (1.07, False), (0.93, False), (1.03, True), (0.97, True)):
        dam = _damage(lib, lambda c: _scale_table(_arc(c, "G").tables["cell_rise"], f))
        r = resim_check(kit, _write(dam, tmp_path / f"resim_{f}.lib"), net, cell, CORNER, tmp_path, 1, 1, sim=sim)
        assert r.ok is ok, (f, r.table())


def _anchor_rows(r: CheckResult) -> CheckResult:
    """A small-table Liberty cannot span the kit's index (rows of kind
    'range') nor reach the benches' large end ('@large' entries): the rest."""
    return CheckResult([x for x in r.rows if x.kind != "range" and "@large" not in x.entry], r.name)


def test_crosscheck_catches_damaged_copies(kit, small_char, tmp_path, request):
    """The separate benches (benches/, itsel.libcheck) against the fresh
    Liberty: it passes, damaged copies fail (at the anchor point: the small
    plan's tables stop short of the large end and of the kit's index).  The
    benches' figures on the schematic stand-in are the committed reference
    bench_dice_lat_x1-typ_1p20V_25C-schematic_caps (tests/cases/benches/figures.py)."""
    lc, net, _ = small_char
    cell = get_cell("dice_lat_x1")
    lib = make_library([lc], CORNER)
    fresh = _write(lib, tmp_path / "fresh.lib")
    bench = load_case("benches/figures.py").figures(request, kit, net, cell, CORNER, lambda: tmp_path / "bench",
                                                   jobs=2, tag="schematic_caps")
    base = _anchor_rows(crosscheck(kit, fresh, net, cell, CORNER, tmp_path, bench=bench))
    assert base.ok, base.table()

    def fails(name, fn, must_mention):
        dam = _damage(lib, fn)
        r = _anchor_rows(crosscheck(kit, _write(dam, tmp_path / f"{name}.lib"), net, cell, CORNER, tmp_path,
                                    bench=bench))
        assert not r.ok, f"{name} not caught:\n{r.table()}"
        assert any(must_mention in x.entry for x in r.failed), f"{name}:\n{r.table()}"

    def passes(name, fn):
        dam = _damage(lib, fn)
        r = _anchor_rows(crosscheck(kit, _write(dam, tmp_path / f"{name}.lib"), net, cell, CORNER, tmp_path,
                                    bench=bench))
        assert r.ok, f"{name} should pass:\n{r.table()}"

    fails("halved", lambda c: _scale_table(_arc(c, "G").tables["cell_rise"], 0.5), "Q<-G.cell_rise")
    fails("delay_8pct", lambda c: _scale_table(_arc(c, "D").tables["cell_fall"], 1.08), "Q<-D.cell_fall")
    passes("delay_2pct", lambda c: _scale_table(_arc(c, "D").tables["cell_fall"], 1.02))
    fails("swap_rise_fall_D", lambda c: _swap(_arc(c, "D"), "cell_rise", "cell_fall"), "Q<-D.cell_")
    fails("swap_rise_fall_G", lambda c: (_swap(_arc(c, "G"), "cell_rise", "cell_fall"),
                                         _swap(_arc(c, "G"), "rise_transition", "fall_transition")), "Q<-G.")
    fails("sense", lambda c: setattr(_arc(c, "D"), "timing_sense", "negative_unate"), "timing_sense")
    fails("edge", lambda c: setattr(_arc(c, "G"), "timing_type", "falling_edge"), "timing_type")
    fails("setup_edge", lambda c: setattr(c.pin("D").timing("G", "setup_falling"), "timing_type",
                                          "setup_rising"), "setup")

    def swap_setup_hold(c):
        s, h = c.pin("D").timing("G", "setup_falling"), c.pin("D").timing("G", "hold_falling")
        s.tables, h.tables = h.tables, s.tables

    fails("setup_hold_swapped", swap_setup_hold, "constraint")
    fails("setup_doubled", lambda c: _scale_table(c.pin("D").timing("G", "setup_falling").tables["fall_constraint"],
                                                   2.0), "setup_falling.fall_constraint")
    fails("cap_doubled", lambda c: setattr(c.pin("G"), "capacitance", 2 * c.pin("G").capacitance), "G capacitance")
    fails("leak_doubled", lambda c: setattr(c, "cell_leakage_power", 2 * c.cell_leakage_power), "cell_leakage")
    fails("power_halved", lambda c: _scale_table(c.pin("Q").internal_power[0].rise_power, 0.5), "rise_power")

    def mpw_tab(c):
        return c.pin("G").timing("G", "min_pulse_width").tables["rise_constraint"]

    fails("mpw_halved", lambda c: _scale_table(mpw_tab(c), 0.5), "min_pulse_width")
    fails("mpw_doubled", lambda c: _scale_table(mpw_tab(c), 2.0), "min_pulse_width")
    b_mpw = bench.values["G<-G.min_pulse_width.rise_constraint"]

    def set_mpw(v):
        return lambda c: setattr(mpw_tab(c), "values", [[v] for _ in mpw_tab(c).index_1])

    lim = max(TOL_MPW[0] * b_mpw, TOL_MPW[1])  # the cross-check's tolerance at the bench's value
    fails("mpw_past_limit_high", set_mpw(b_mpw + 1.2 * lim), "min_pulse_width")
    fails("mpw_past_limit_low", set_mpw(b_mpw - 1.2 * lim), "min_pulse_width")
    passes("mpw_inside_limit_high", set_mpw(b_mpw + 0.8 * lim))
    passes("mpw_inside_limit_low", set_mpw(b_mpw - 0.8 * lim))

    def swap_mpw_setup(c):
        m, s = c.pin("G").timing("G", "min_pulse_width"), c.pin("D").timing("G", "setup_falling")
        m.tables, s.tables = s.tables, m.tables

    fails("mpw_setup_swapped", swap_mpw_setup, "min_pulse_width")
    setup_v = lib.cells[0].pin("D").timing("G", "setup_falling").tables["rise_constraint"].values[0][0]
    fails("mpw_is_setup_value", set_mpw(setup_v), "min_pulse_width.rise_constraint")

    def low_pulse(c):
        t = c.pin("G").timing("G", "min_pulse_width")
        t.tables = {"fall_constraint": t.tables["rise_constraint"]}

    fails("mpw_low_pulse", low_pulse, "min_pulse_width arc")


def test_arc_settle_check():
    """The arc bench's settle check (itsel.char.arcs.settle_drift): an
    exponential tail of the supply current just inside SETTLE_PJ passes, one
    just past it fails; a flat current drifts by nothing."""
    import numpy as np

    from itsel.char.arcs import SETTLE_PJ, settle_drift

    t = np.linspace(0, 10e-9, 20001)
    vdd = 1.2

    def drift(amp):  # current: leakage + a tail of tau 0.5 ns starting at 0
        return settle_drift(t, 1e-9 + amp * np.exp(-t / 0.5e-9), 0.0, 10e-9, vdd)

    unit = drift(1.0) - drift(0.0)  # linear in the tail's amplitude
    assert drift(0.0) < 1e-12
    assert drift(0.99 * SETTLE_PJ / unit) <= SETTLE_PJ
    assert drift(1.01 * SETTLE_PJ / unit) > SETTLE_PJ
