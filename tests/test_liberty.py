"""Liberty object model: write, read back, OpenSTA reads it; regen_check gates.
No simulation here (cheap)."""
from __future__ import annotations

import copy
import subprocess

import pytest

from itsel.errors import ItselError
from itsel.libcheck import regen_check
from itsel.views import liberty as L


def small_library() -> L.Library:
    """A latch cell with 2x2 tables, its values written out here (figures do not matter)."""
    s, c = [0.0186, 0.0966], [0.001, 0.0234]

    def t(tpl, a, b, i1=s, i2=c):
        return L.Table(tpl, list(i1), list(i2), [[a, b], [a + 0.03, b + 0.03]])

    def p1(a):
        return L.Table("passive_2", list(s), None, [[a], [a * 1.1]])

    q = L.Pin("Q", "output", function="IQ", max_capacitance=0.0234, min_capacitance=0.001, timings=[
        L.Timing("D", "combinational", "positive_unate", {
            "cell_rise": t("delay_2x2", 0.20, 0.30), "rise_transition": t("delay_2x2", 0.05, 0.11),
            "cell_fall": t("delay_2x2", 0.25, 0.35), "fall_transition": t("delay_2x2", 0.04, 0.09)}),
        L.Timing("G", "rising_edge", "non_unate", {
            "cell_rise": t("delay_2x2", 0.18, 0.28), "rise_transition": t("delay_2x2", 0.05, 0.11),
            "cell_fall": t("delay_2x2", 0.22, 0.31), "fall_transition": t("delay_2x2", 0.04, 0.09)}),
    ], internal_power=[L.InternalPower("G", None, t("power_2x2", 0.01, 0.012), t("power_2x2", 0.02, 0.021))])
    d = L.Pin("D", "input", 0.0023, 0.0024, 0.0022, max_transition=0.0966, timings=[
        L.Timing("G", "setup_falling", None, {"rise_constraint": t("constraint_2x2", 0.11, 0.15, s, s),
                                              "fall_constraint": t("constraint_2x2", 0.13, 0.17, s, s)}),
        L.Timing("G", "hold_falling", None, {"rise_constraint": t("constraint_2x2", -0.09, -0.12, s, s),
                                             "fall_constraint": t("constraint_2x2", -0.10, -0.14, s, s)}),
    ], internal_power=[L.InternalPower(None, "!G", p1(0.004), p1(0.005))])
    mpw = L.Timing("G", "min_pulse_width", None, {"rise_constraint": L.Table("mpw_constraint_2", list(s), None,
                                                                             [[0.15], [0.19]])})
    g = L.Pin("G", "input", 0.0045, 0.0046, 0.0044, clock=True, max_transition=0.0966, timings=[mpw],
              internal_power=[L.InternalPower(None, "!D&!Q", p1(-0.002), p1(0.002))])
    cell = L.Cell("dice_lat_x1", 30.24, 335.0, [L.LeakageState("!D&G&!Q", 330.0), L.LeakageState("D&G&Q", 340.0)],
                  [d, g, q], L.Latch("IQ", "IQN", "G", "D"), footprint="dice_lat")
    tpl = [L.Template("delay_2x2", "lu_table_template", ["input_net_transition", "total_output_net_capacitance"], [s, c]),
           L.Template("power_2x2", "power_lut_template", ["input_transition_time", "total_output_net_capacitance"], [s, c]),
           L.Template("constraint_2x2", "lu_table_template", ["constrained_pin_transition", "related_pin_transition"], [s, s]),
           L.Template("passive_2", "power_lut_template", ["input_transition_time"], [s]),
           L.Template("mpw_constraint_2", "lu_table_template", ["constrained_pin_transition"], [s])]
    return L.Library("itsel_typ_1p20V_25C", 1.2, 25.0, 1.0, tpl, [cell], default_max_transition=0.0966)


def sta_read(path) -> str:
    tcl = path.with_suffix(".tcl")
    tcl.write_text(f"read_liberty {path}\nreport_lib_cell {L.read_liberty(path).cells[0].name}\nexit\n")
    p = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    return p.stdout + p.stderr


def test_write_read_roundtrip(tmp_path):
    lib = small_library()
    p = L.write_liberty(lib, tmp_path / "x.lib")
    back = L.read_liberty(p)
    assert back.name == "itsel_typ_1p20V_25C"
    assert back.nom_voltage == 1.2 and back.nom_temperature == 25.0
    assert (back.time_unit, back.current_unit, back.leakage_power_unit) == ("1ns", "1uA", "1pW")
    assert L.figures(back.cells[0]) == pytest.approx(L.figures(lib.cells[0]), rel=1e-6)
    c = back.cells[0]
    assert c.latch == L.Latch("IQ", "IQN", "G", "D")
    assert c.pin("G").clock and not c.pin("D").clock
    assert c.pin("Q").function == "IQ"
    t = c.pin("Q").timing("G", "rising_edge")
    assert t.timing_sense == "non_unate"
    assert c.pin("D").internal_power[0].rise_power.index_2 is None


def test_opensta_reads_written_liberty(tmp_path):
    p = L.write_liberty(small_library(), tmp_path / "x.lib")
    out = sta_read(p)
    assert "Error" not in out and "Warning" not in out, out
    assert "Latch D to Q" in out and "Latch En to Q" in out and "setup" in out and "hold" in out, out


def test_opensta_flags_broken_liberty(tmp_path):
    """The OpenSTA check itself has teeth: a table with a wrong row count is reported."""
    text = L.liberty_text(small_library())
    bad = text.replace('"0.2, 0.3", \\', '"0.2, 0.3, 0.4", \\', 1)
    assert bad != text
    p = tmp_path / "bad.lib"
    p.write_text(bad)
    p.with_suffix(".tcl").write_text(f"read_liberty {p}\nexit\n")
    r = subprocess.run(["sta", "-no_splash", "-exit", str(p.with_suffix(".tcl"))], capture_output=True, text=True)
    assert "Error" in r.stdout + r.stderr or "Warning" in r.stdout + r.stderr


def test_table_lookup_interpolates_and_extrapolates():
    t = L.Table("x", [0.0, 1.0], [0.0, 2.0], [[0.0, 2.0], [1.0, 3.0]])
    assert t.lookup(0.5, 1.0) == pytest.approx(1.5)
    assert t.lookup(2.0, 0.0) == pytest.approx(2.0)  # linear extrapolation, as STA
    one = L.Table("p", [0.0, 1.0], None, [[1.0], [3.0]])
    assert one.lookup(0.25) == pytest.approx(1.5)


def _scaled(lib: L.Library, pin: str, related: str, ttype: str, kind: str, factor: float) -> L.Library:
    out = copy.deepcopy(lib)
    t = out.cells[0].pin(pin).timing(related, ttype)
    t.tables[kind].values[1][1] *= factor
    return out


@pytest.mark.parametrize("factor,ok", [(1.011, False), (0.989, False), (1.009, True), (0.991, True)])
def test_regen_check_time_figure_1pct(factor, ok):
    lib = small_library()  # the figure is 0.33 ns: 1 % = 3.3 ps > 0.5 ps
    r = regen_check(lib, _scaled(lib, "Q", "G", "rising_edge", "cell_rise", factor))
    assert r.ok is ok, r.table()
    if not ok:
        assert len(r.failed) == 1 and "cell_rise" in r.failed[0].entry


@pytest.mark.parametrize("delta_ps,ok", [(0.6, False), (0.4, True)])
def test_regen_check_time_figure_half_ps(delta_ps, ok):
    lib = small_library()  # 0.04 ns transition: 1 % = 0.4 ps < 0.5 ps, the 0.5 ps floor rules
    other = copy.deepcopy(lib)
    other.cells[0].pin("Q").timing("G", "rising_edge").tables["fall_transition"].values[0][0] += delta_ps * 1e-3
    assert regen_check(lib, other).ok is ok


@pytest.mark.parametrize("factor,ok", [(1.011, False), (1.009, True)])
def test_regen_check_other_figures_1pct(factor, ok):
    lib = small_library()
    other = copy.deepcopy(lib)
    other.cells[0].leakage[0].value *= factor
    other.cells[0].pin("D").capacitance *= factor
    r = regen_check(lib, other)
    assert r.ok is ok
    if not ok:
        assert {x.entry.split(".", 1)[1] for x in r.failed} == {"leakage[!D&G&!Q]", "D.capacitance"}


def test_regen_check_missing_figure_fails():
    lib = small_library()
    other = copy.deepcopy(lib)
    del other.cells[0].pin("Q").timing("G", "rising_edge").tables["cell_fall"]
    assert not regen_check(lib, other).ok
    assert regen_check(lib, copy.deepcopy(lib)).ok


def test_read_refuses_garbage(tmp_path):
    p = tmp_path / "g.lib"
    p.write_text("cell (x) { area : 1; }\n")
    with pytest.raises(ItselError):
        L.read_liberty(p)


def test_reads_kit_liberty_anchor(kit):
    """The reader handles the kit's own Liberty: sg13g2_dlhq_1 GATE->Q at the anchor."""
    lib = L.read_liberty(kit.stdcell_lib("typ_1p20V_25C"))
    t = lib.cell("sg13g2_dlhq_1").pin("Q").timing("GATE", "rising_edge")
    assert t.tables["cell_rise"].lookup(0.0966, 0.0234) == pytest.approx(0.251, abs=0.002)
    assert lib.slew_lower == 20 and lib.slew_upper == 80


# ---------------------------------------------------------------------------
# min_pulse_width (G high): the kit's form, read back, OpenSTA, Verilog $width
# ---------------------------------------------------------------------------
def _mpw_group(lib_text: str, cell: str, pin: str) -> "L.Group":
    g = L.parse_liberty_groups(lib_text)
    c = next(x for x in g.sub("cell") if x.args[0] == cell)
    p = next(x for x in c.sub("pin") if x.args[0] == pin)
    return next(t for t in p.sub("timing") if t.attrs.get("timing_type") == "min_pulse_width")


def test_mpw_written_in_the_kit_form(kit, tmp_path):
    """Our arc has the shape of the kit's sg13g2_dlhq_1 GATE arc: on the enable
    pin, related_pin = that pin, one rise_constraint table, index_1 only, over a
    template whose variable is constrained_pin_transition."""
    text = L.liberty_text(small_library())
    ours = _mpw_group(text, "dice_lat_x1", "G")
    theirs = _mpw_group(kit.stdcell_lib("typ_1p20V_25C").read_text(), "sg13g2_dlhq_1", "GATE")
    for grp, pin in ((ours, "G"), (theirs, "GATE")):
        assert grp.attrs["related_pin"] == pin
        assert [t.kind for t in grp.groups] == ["rise_constraint"]
        tab = grp.groups[0]
        assert tab.cplx("index_1") is not None and tab.cplx("index_2") is None
        assert "timing_sense" not in grp.attrs
    libg = L.parse_liberty_groups(text)
    tpl = next(t for t in libg.sub("lu_table_template") if t.args[0] == ours.groups[0].args[0])
    assert tpl.attrs["variable_1"] == "constrained_pin_transition" and "variable_2" not in tpl.attrs
    # read back into the model: a 1-D table on pin G
    back = L.parse_liberty(text).cells[0].pin("G").timing("G", "min_pulse_width")
    assert back.timing_sense is None and list(back.tables) == ["rise_constraint"]
    t = back.tables["rise_constraint"]
    assert t.index_2 is None and t.lookup(0.0966) == pytest.approx(0.19)


def test_reads_kit_mpw_anchor(kit):
    """The reader gets the kit's dlhq_1 min pulse width: 0.201 ns (typ) at 0.0966 ns."""
    lib = L.read_liberty(kit.stdcell_lib("typ_1p20V_25C"))
    t = lib.cell("sg13g2_dlhq_1").pin("GATE").timing("GATE", "min_pulse_width")
    assert t.tables["rise_constraint"].lookup(0.0966) == pytest.approx(0.201, abs=0.002)


def _sta_pulse_required(tmp_path, lib: L.Library, tag: str) -> float:
    """OpenSTA's required high pulse width at the latch's G for a clock on G."""
    import re

    p = L.write_liberty(lib, tmp_path / f"{tag}.lib")
    v = tmp_path / f"{tag}.v"
    v.write_text("module top (d, g, q);\n  input d, g;\n  output q;\n"
                 "  dice_lat_x1 u0 (.D(d), .G(g), .Q(q));\nendmodule\n")
    tcl = tmp_path / f"{tag}.tcl"
    tcl.write_text(f"read_liberty {p}\nread_verilog {v}\nlink_design top\n"
                   "create_clock -name clk -period 1.0 -waveform {0 0.1} [get_ports g]\n"
                   "report_check_types -min_pulse_width -verbose\nexit\n")
    r = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert "Error" not in out and "Warning" not in out, out
    m = re.search(r"([-\d.]+)\s+required pulse width \(high\)", out)
    assert m, out
    return float(m.group(1))


def test_opensta_applies_mpw(tmp_path):
    """OpenSTA reads the arc as a width check of G and applies it: a 0.1 ns high
    clock pulse violates; doubling the Liberty table doubles the requirement."""
    lib = small_library()
    out = sta_read(L.write_liberty(lib, tmp_path / "x.lib"))
    assert "G -> G\n  width" in out, out
    req = _sta_pulse_required(tmp_path, lib, "one")
    assert 0.13 <= req <= 0.20  # within the table (and its extrapolation to an ideal clock's slew)
    two = copy.deepcopy(lib)
    t = two.cells[0].pin("G").timing("G", "min_pulse_width").tables["rise_constraint"]
    t.values = [[2 * v for v in r] for r in t.values]
    assert _sta_pulse_required(tmp_path, two, "two") == pytest.approx(2 * req, abs=0.011)


def test_verilog_width_from_mpw(tmp_path):
    """The Verilog writer emits $width(posedge G, ...) from the arc (0.19 ns at
    the 0.0966 ns anchor) and no 'not written' note."""
    from itsel.cells import get_cell
    from itsel.views.verilog import write_verilog

    res = write_verilog(get_cell("dice_lat_x1"), small_library(), tmp_path / "x.v")
    text = res.path.read_text()
    assert "$width(posedge G, 0.1900:0.1900:0.1900);" in text, text
    assert "not written" not in text


# ---------------------------------------------------------------------------
# a flip-flop with clear: ff group, clear/preset arcs, recovery/removal,
# clock pulse widths high and low, capacitance ranges
# ---------------------------------------------------------------------------
def _flop():
    from conftest import load_case

    return load_case("char/libs.py").flop_library()


def test_flop_roundtrip(tmp_path):
    lib = _flop()
    back = L.read_liberty(L.write_liberty(lib, tmp_path / "f.lib"))
    c = back.cells[0]
    assert c.ff == L.FF("IQ", "IQN", "CK", "D", "!RN", None) and c.latch is None
    assert L.figures(c) == pytest.approx(L.figures(lib.cells[0]), rel=1e-5)
    assert c.pin("D").rise_capacitance_range == (0.0013, 0.0016)
    assert c.pin("D").fall_capacitance_range == (0.0015, 0.0017)
    clr = c.pin("Q").timing("RN", "clear")
    assert clr.timing_sense == "positive_unate" and set(clr.tables) == {"cell_fall", "fall_transition"}
    pre = c.pin("QN").timing("RN", "preset")
    assert pre.timing_sense == "negative_unate" and set(pre.tables) == {"cell_rise", "rise_transition"}
    assert set(c.pin("RN").timing("CK", "recovery_rising").tables) == {"rise_constraint"}
    assert set(c.pin("RN").timing("CK", "removal_rising").tables) == {"rise_constraint"}
    assert set(c.pin("CK").timing("CK", "min_pulse_width").tables) == {"rise_constraint", "fall_constraint"}
    assert set(c.pin("RN").timing("RN", "min_pulse_width").tables) == {"fall_constraint"}
    q_rn = next(ip for ip in c.pin("Q").internal_power if ip.related_pin == "RN")
    assert q_rn.rise_power is None and q_rn.fall_power is not None


def test_opensta_reads_flop_liberty(tmp_path):
    """OpenSTA reads the ff group with its clear and every new arc kind, with
    no error or warning."""
    out = sta_read(L.write_liberty(_flop(), tmp_path / "f.lib"))
    assert "Error" not in out and "Warning" not in out, out
    for want in ("Reg Clk to Q", "Reg Set/Clr", "recovery", "removal", "setup", "hold",
                 "CK -> CK\n  width\n  ^ -> v\n  v -> ^", "RN -> RN\n  width\n  v -> ^"):
        assert want in out, (want, out)


def test_opensta_flags_flop_without_clear_pin(tmp_path):
    """The check has teeth for the new groups too: a clear naming a pin the cell
    does not have is reported."""
    lib = _flop()
    lib.cells[0].ff.clear = "!RX"
    out = sta_read(L.write_liberty(lib, tmp_path / "f.lib"))
    assert "Error" in out or "Warning" in out, out
