"""Characterizer and Liberty checks on a small test netlist (cheap tables).

The netlist is the cell's schematic (cells/dice_lat_x1/dice_lat_x1.cdl) as
ngspice X instances plus 0.2 fF on every net as stand-in parasitics, made at
test time.  The figures do not matter here; what is tested is that the characterizer
refuses a netlist without parasitics, writes a Liberty OpenSTA reads, and that
resim_check / crosscheck catch damaged copies of that fresh Liberty (built at
test time): a halved delay, swapped cell_rise/cell_fall, a swapped timing
sense or edge, setup and hold swapped, a constraint doubled, the G min pulse
width halved, doubled, 12 % off (8 % passes), swapped with setup or made a
low-pulse (fall_constraint) check.  The Liberty's min_pulse_width arc is
applied by OpenSTA and becomes the Verilog model's $width.
"""
from __future__ import annotations

import copy
import json
import subprocess
from pathlib import Path

import pytest

from itsel.cdl import load_cell_cdl
from itsel.cells import get_cell
from itsel.char import characterize, make_library, summary_figures
from itsel.errors import ItselError
from itsel.libcheck import bench_measure, crosscheck, resim_check, resim_point
from itsel.sim.netlist import require_parasitics
from itsel.views import liberty as L

CORNER = "typ_1p20V_25C"
# small tables: the independent bench drives at ~0.075-0.085 ns into 0.0234 pF
SMALL = dict(slews=(0.05, 0.08), loads=(0.01, 0.0234), c_slews=(0.08,), bisect_steps=8, area=30.24)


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
        characterize(kit, cell.cdl, cell, CORNER, tmp_path / "a", **SMALL)
    # the test netlist with its capacitors taken out is refused too ...
    bare = tmp_path / "bare.spice"
    bare.write_text("".join(ln + "\n" for ln in net.read_text().splitlines() if not ln.startswith("C")))
    with pytest.raises(ItselError, match="parasitic"):
        characterize(kit, bare, get_cell("dice_lat_x1"), CORNER, tmp_path / "b", **SMALL)
    # ... and one capacitor is enough for the gate (just inside)
    one = tmp_path / "one.spice"
    one.write_text(bare.read_text().replace(".ends", "Cpar0 D VSS 0.2f\n.ends"))
    assert require_parasitics(one) == (1, 0)


def _write(lib: L.Library, path: Path) -> Path:
    return L.write_liberty(lib, path)


def _damage(lib: L.Library, fn) -> L.Library:
    out = copy.deepcopy(lib)
    fn(out.cells[0])
    return out


def _arc(cell: L.Cell, related: str) -> L.Timing:
    return next(t for t in cell.pin("Q").timings if t.related_pin == related)


def _scale_table(t: L.Table, f: float) -> None:
    t.values = [[v * f for v in r] for r in t.values]


def _swap(t: L.Timing, a: str, b: str) -> None:
    t.tables[a], t.tables[b] = t.tables[b], t.tables[a]


def _sta_ok(path: Path) -> str:
    tcl = path.with_suffix(".tcl")
    tcl.write_text(f"read_liberty {path}\nreport_lib_cell dice_lat_x1\nexit\n")
    p = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    return p.stdout + p.stderr


def test_characterize_then_damaged_copies_fail(kit, tmp_path):
    cell = get_cell("dice_lat_x1")
    net = schematic_with_caps(tmp_path)
    lc = characterize(kit, net, cell, CORNER, tmp_path / "char", jobs=2, **SMALL)
    lib = make_library([lc], CORNER)
    fresh = _write(lib, tmp_path / "fresh.lib")
    assert lib.name == "itsel_typ_1p20V_25C" and lib.nom_voltage == 1.2

    # OpenSTA reads it, with the latch arcs
    out = _sta_ok(fresh)
    assert "Error" not in out and "Warning" not in out, out
    assert "Latch D to Q" in out and "Latch En to Q" in out, out

    # physical sense of the figures
    q = lc.pin("Q")
    g_arc, d_arc = _arc(lc, "G"), _arc(lc, "D")
    assert g_arc.timing_type == "rising_edge" and g_arc.timing_sense == "non_unate"
    assert d_arc.timing_type == "combinational" and d_arc.timing_sense == "positive_unate"
    for t in (g_arc, d_arc):
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            v = t.tables[k].values
            assert all(0.005 < x < 2.0 for r in v for x in r)
            assert v[0][1] > v[0][0]  # more load, slower
    setup = lc.pin("D").timing("G", "setup_falling").tables["rise_constraint"].values[0][0]
    hold = lc.pin("D").timing("G", "hold_falling").tables["rise_constraint"].values[0][0]
    assert setup + hold > 0  # a sampling window of positive width
    assert 0.0005 < lc.pin("D").capacitance < 0.02 and 0.0005 < lc.pin("G").capacitance < 0.02
    assert lc.cell_leakage_power > 0 and len(lc.leakage) == 6
    assert q.internal_power[0].rise_power.values[0][0] > 0

    # --- min pulse width of G (high pulse): the kit's form, a plausible figure
    mpw = lc.pin("G").timing("G", "min_pulse_width")
    tab = mpw.tables["rise_constraint"]
    assert list(mpw.tables) == ["rise_constraint"] and mpw.timing_sense is None
    assert tab.index_2 is None and tab.index_1 == list(SMALL["c_slews"])
    w = tab.values[0][0]
    assert 0.03 < w < 0.5, w
    assert summary_figures(lc, 1.2)["mpw_g_high_ns"] == pytest.approx(w, abs=1e-4)
    log = json.loads((tmp_path / "char" / "char_log.json").read_text())
    m = log["min_pulse_width"][0]
    assert m["bracket_ns"][0] < m["value_ns"] < m["bracket_ns"][1] and m["trials"] >= 5
    assert m["bracket_ns"][1] - m["bracket_ns"][0] < 0.02
    assert "X0..X3 and Q" in log["criteria"]["min_pulse_width"]
    assert "G -> G\n  width" in out, out  # OpenSTA read it as a width check of G
    from test_liberty import _sta_pulse_required

    assert _sta_pulse_required(tmp_path, lib, "sta_mpw") == pytest.approx(w, abs=0.006)
    from itsel.views.verilog import write_verilog

    vtext = write_verilog(cell, lib, tmp_path / "dice.v").path.read_text()
    assert f"$width(posedge G, {w:.4f}:{w:.4f}:{w:.4f});" in vtext, vtext

    # --- resim_check: the fresh Liberty passes; a halved delay fails;
    #     the 5 % gate: 3 % off passes, 7 % off fails
    slew, load = SMALL["slews"][1], SMALL["loads"][1]
    sim = resim_point(kit, net, cell, CORNER, tmp_path / "resim", slew, load)
    assert resim_check(kit, fresh, net, cell, CORNER, tmp_path, 1, 1, sim=sim).ok
    for f, ok in ((0.5, False), (1.07, False), (0.93, False), (1.03, True), (0.97, True)):
        dam = _damage(lib, lambda c: _scale_table(_arc(c, "G").tables["cell_rise"], f))
        r = resim_check(kit, _write(dam, tmp_path / f"resim_{f}.lib"), net, cell, CORNER, tmp_path, 1, 1, sim=sim)
        assert r.ok is ok, (f, r.table())

    # --- crosscheck with the independent benches (simulated once, compared many times)
    bench = bench_measure(kit, net, cell, CORNER, tmp_path / "bench", jobs=2)
    base = crosscheck(kit, fresh, net, cell, CORNER, tmp_path, bench=bench)
    assert base.ok, base.table()

    def fails(name, fn, must_mention):
        dam = _damage(lib, fn)
        r = crosscheck(kit, _write(dam, tmp_path / f"{name}.lib"), net, cell, CORNER, tmp_path, bench=bench)
        assert not r.ok, f"{name} not caught:\n{r.table()}"
        assert any(must_mention in x.entry for x in r.failed), f"{name}:\n{r.table()}"

    def passes(name, fn):
        dam = _damage(lib, fn)
        r = crosscheck(kit, _write(dam, tmp_path / f"{name}.lib"), net, cell, CORNER, tmp_path, bench=bench)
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

    # --- min pulse width of G against the bench's narrowest writing pulse
    def mpw_tab(c):
        return c.pin("G").timing("G", "min_pulse_width").tables["rise_constraint"]

    fails("mpw_halved", lambda c: _scale_table(mpw_tab(c), 0.5), "min_pulse_width")
    fails("mpw_doubled", lambda c: _scale_table(mpw_tab(c), 2.0), "min_pulse_width")
    b_mpw = bench.values["G<-G.min_pulse_width.rise_constraint"]

    def set_mpw(v):
        return lambda c: setattr(mpw_tab(c), "values", [[v] for _ in mpw_tab(c).index_1])

    # the 10 % gate (10 % of 0.13 ns is above the 10 ps floor): 12 % off fails, 8 % off passes
    assert 0.1 * b_mpw > 0.010
    fails("mpw_12pct_high", set_mpw(1.12 * b_mpw), "min_pulse_width")
    fails("mpw_12pct_low", set_mpw(0.88 * b_mpw), "min_pulse_width")
    passes("mpw_8pct_high", set_mpw(1.08 * b_mpw))
    passes("mpw_8pct_low", set_mpw(0.92 * b_mpw))

    def swap_mpw_setup(c):  # the arcs' tables exchanged
        m, s = c.pin("G").timing("G", "min_pulse_width"), c.pin("D").timing("G", "setup_falling")
        m.tables, s.tables = s.tables, m.tables

    fails("mpw_setup_swapped", swap_mpw_setup, "min_pulse_width")
    setup_v = lib.cells[0].pin("D").timing("G", "setup_falling").tables["rise_constraint"].values[0][0]
    fails("mpw_is_setup_value", set_mpw(setup_v), "min_pulse_width.rise_constraint")

    def low_pulse(c):  # the check written as a low-pulse width
        t = c.pin("G").timing("G", "min_pulse_width")
        t.tables = {"fall_constraint": t.tables["rise_constraint"]}

    fails("mpw_low_pulse", low_pulse, "min_pulse_width arc")
