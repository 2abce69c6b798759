"""Verilog view: behaviour + specify taken from the Liberty; Icarus compiles and runs it."""
from __future__ import annotations

import copy
import re
import subprocess
from pathlib import Path

import pytest

from conftest import load_case

from itsel.cells import get_cell
from itsel.errors import ItselError
from itsel.views.verilog import KIT_ANCHOR, OperatingPoint, triple_corners, write_verilog

kll = load_case("views/kit_latch_lib.py")

TYP, SLOW, FAST = triple_corners()["typ"], triple_corners()["max"], triple_corners()["min"]
CELL = get_cell("dice_lat_x1")


@pytest.fixture(scope="module")
def libs(kit):
    return {c: kll.kit_latch_library(kit, c) for c in (TYP, SLOW)}


def _specify(text: str) -> dict[str, str]:
    """specify statement (without its numbers) -> its number part."""
    body = text.split("specify", 1)[1].split("endspecify", 1)[0]
    out = {}
    for line in body.splitlines():
        line = line.strip()
        if not line or line.startswith("//"):
            continue
        m = re.match(r"^(\(.*?\)) = \((.*)\);$", line)
        if m:
            out[m.group(1)] = m.group(2)
            continue
        m = re.match(r"^(\$\w+\(.*?)((?:, [-\d.]+:[-\d.]+:[-\d.]+)+)\);$", line)
        assert m, line
        out[m.group(1)] = m.group(2)[2:]
    return out


def test_specify_numbers_are_the_liberty_tables(tmp_path, libs):
    res = write_verilog(CELL, libs, tmp_path / "c.v")
    s = _specify(res.path.read_text())
    # at the kit anchor (0.0966 ns, 0.0234 pF) the value is a table entry [1][1]
    def entry(corner, pin, rel, ttype, kind, i=1, j=1):
        return libs[corner].cell("dice_lat_x1").pin(pin).timing(rel, ttype).tables[kind].values[i][j]
    r_typ = entry(TYP, "Q", "G", "rising_edge", "cell_rise")
    r_slow = entry(SLOW, "Q", "G", "rising_edge", "cell_rise")
    f_typ = entry(TYP, "Q", "G", "rising_edge", "cell_fall")
    f_slow = entry(SLOW, "Q", "G", "rising_edge", "cell_fall")
    assert s["(posedge G => (Q +: D))"] == (f"{r_typ:.4f}:{r_typ:.4f}:{r_slow:.4f}, "
                                            f"{f_typ:.4f}:{f_typ:.4f}:{f_slow:.4f}")
    assert s["(posedge G => (Q +: D))"].startswith("0.2509:0.2509:")  # kit anchor 0.251 ns
    d_typ = entry(TYP, "Q", "D", "combinational", "cell_rise")
    assert s["(D => Q)"].startswith(f"{d_typ:.4f}:{d_typ:.4f}:")
    assert set(s) == {"(D => Q)", "(posedge G => (Q +: D))", "$setuphold(negedge G, posedge D",
                      "$setuphold(negedge G, negedge D", "$width(posedge G"}
    # setup: constraint tables are 4x4 at 0.0186/0.51636..: interpolated, checked by model
    sh = next(c for c in res.module.checks if c.args == ("negedge G", "posedge D"))
    setup, hold = sh.liberty
    tab = libs[TYP].cell("dice_lat_x1").pin("D").timing("G", "setup_falling").tables["rise_constraint"]
    assert setup.typ == pytest.approx(tab.lookup(0.0966, 0.0966))
    assert tab.values[0][0] < setup.typ < tab.values[1][1]
    # the kit latch's hold is negative: written as 0 (stricter), Liberty value in a comment
    assert hold.typ < 0 and sh.limits[1].typ == 0.0 and sh.limits[0] == setup
    assert "negative -> 0" in res.path.read_text()
    assert res.corners == {"min": "itsel_test_typ_1p20V_25C", "typ": "itsel_test_typ_1p20V_25C",
                           "max": "itsel_test_slow_1p08V_125C"}


def test_changed_liberty_delay_changes_specify(tmp_path, libs):
    base = _specify(write_verilog(CELL, libs, tmp_path / "a.v").path.read_text())
    changed = copy.deepcopy(libs)
    arc = changed[TYP].cell("dice_lat_x1").pin("Q").timing("G", "rising_edge")
    arc.tables["cell_rise"] = arc.tables["cell_rise"].map(lambda v: v + 0.1234)
    new = _specify(write_verilog(CELL, changed, tmp_path / "b.v").path.read_text())
    assert {k for k in base if base[k] != new[k]} == {"(posedge G => (Q +: D))"}
    old_rise = [float(x) for x in base["(posedge G => (Q +: D))"].split(", ")[0].split(":")]
    new_rise = [float(x) for x in new["(posedge G => (Q +: D))"].split(", ")[0].split(":")]
    assert new_rise[1] == pytest.approx(old_rise[1] + 0.1234, abs=1e-4)
    assert new_rise[0] == pytest.approx(old_rise[0] + 0.1234, abs=1e-4)  # min = typ corner
    assert new_rise[2] == old_rise[2]  # slow corner untouched
    # a setup table change shows up in its $setup only
    arc = changed[SLOW].cell("dice_lat_x1").pin("D").timing("G", "setup_falling")
    arc.tables["fall_constraint"] = arc.tables["fall_constraint"].map(lambda v: v + 0.05)
    new2 = _specify(write_verilog(CELL, changed, tmp_path / "c.v").path.read_text())
    assert {k for k in new if new[k] != new2[k]} == {"$setuphold(negedge G, negedge D"}


def test_operating_point_is_used(tmp_path, libs):
    a = write_verilog(CELL, libs, tmp_path / "a.v")
    b = write_verilog(CELL, libs, tmp_path / "b.v", OperatingPoint(slew=0.0966, load=0.108))
    assert b.module.paths[1].rise.typ > a.module.paths[1].rise.typ + 0.05
    assert a.point == KIT_ANCHOR


def test_liberty_files_are_read(tmp_path, kit):
    paths = kll.kit_latch_libs(kit, tmp_path)
    res = write_verilog(CELL, paths, tmp_path / "c.v")
    assert res.module.paths[1].rise.typ == pytest.approx(0.250949)


def test_bad_inputs(tmp_path, libs):
    with pytest.raises(ItselError, match="needs the typ_1p20V_25C and slow_1p08V_125C"):
        write_verilog(CELL, {TYP: libs[TYP]}, tmp_path / "x.v")
    bad = copy.deepcopy(libs)
    for lib in bad.values():
        lib.cell("dice_lat_x1").latch.enable = "CLK"
    with pytest.raises(ItselError, match="does not match the cell's pins"):
        write_verilog(CELL, bad, tmp_path / "y.v")
    nan = copy.deepcopy(libs)
    arc = nan[TYP].cell("dice_lat_x1").pin("Q").timing("D", "combinational")
    arc.tables["cell_fall"] = arc.tables["cell_fall"].map(lambda v: float("nan"))
    with pytest.raises(ItselError, match="no finite value"):
        write_verilog(CELL, nan, tmp_path / "n.v")
    gone = copy.deepcopy(libs)
    q = gone[SLOW].cell("dice_lat_x1").pin("Q")
    q.timings = [t for t in q.timings if t.timing_type != "rising_edge"]
    with pytest.raises(ItselError, match="no rising_edge arc from G"):
        write_verilog(CELL, gone, tmp_path / "z.v")


TB = """`timescale 1ns/1ps
module tb;
  reg D, G;
  wire Q;
  dice_lat_x1 dut(.D(D), .G(G), .Q(Q));
  initial begin
    D = 0; G = 0;
    #5 D = 1;      // G low: Q keeps X (no value latched yet)
    #5 G = 1;      // t=10: transparent, Q follows D through the G arc
    #5 D = 0;      // t=15: Q follows D through the D arc
    #5 G = 0;      // t=20: hold 0
    #5 D = 1;      // t=25: no change
    #5 $finish;
  end
  always @(Q) $display("Q %b at %0.3f", Q, $realtime);
endmodule
"""


def _run_iverilog(tmp_path: Path, vfile: Path, corner: str) -> list[tuple[str, float]]:
    (tmp_path / "tb.v").write_text(TB)
    exe = tmp_path / f"sim_{corner}"
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-T", corner, "-o", str(exe),
                        str(vfile), str(tmp_path / "tb.v")], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "error" not in p.stderr.lower(), p.stderr
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return [(v, float(t)) for v, t in re.findall(r"^Q (\S) at ([\d.]+)", r.stdout, re.M)]


def test_iverilog_compiles_and_runs_with_liberty_delays(tmp_path, libs):
    res = write_verilog(CELL, libs, tmp_path / "dice_lat_x1.v")
    g_arc, d_arc = res.module.paths[1], res.module.paths[0]
    ev = _run_iverilog(tmp_path, res.path, "typ")
    assert [v for v, _ in ev] == ["1", "0"]  # transparent while G high, holds after
    assert ev[0][1] == pytest.approx(10 + g_arc.rise.typ, abs=0.0011)
    assert ev[1][1] == pytest.approx(15 + d_arc.fall.typ, abs=0.0011)
    ev = _run_iverilog(tmp_path, res.path, "max")
    assert ev[0][1] == pytest.approx(10 + g_arc.rise.max, abs=0.0011)  # slow corner
    # the power-pin variant compiles too, with VDD/VSS ports
    p = subprocess.run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", str(tmp_path / "pp"),
                        str(res.path)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr


def test_tapcap_module(tmp_path, libs):
    res = write_verilog(get_cell("tapcap_x1"), libs, tmp_path / "tapcap_x1.v")
    text = res.path.read_text()
    assert "specify" not in text
    assert "module tapcap_x1 (\n`ifdef USE_POWER_PINS\n  VDD, VSS\n`endif\n);" in text
    p = subprocess.run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", str(tmp_path / "t"),
                        str(res.path)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr


def test_no_pulse_width_in_liberty_no_width_check(tmp_path, libs):
    """Our characterised Liberty may have no min_pulse_width arc: then no
    $width is written (nothing invented), and the file says so."""
    nompw = copy.deepcopy(libs)
    for lib in nompw.values():
        g = lib.cell("dice_lat_x1").pin("G")
        g.timings = [t for t in g.timings if t.timing_type != "min_pulse_width"]
    res = write_verilog(CELL, nompw, tmp_path / "n.v")
    text = res.path.read_text()
    assert "$width" not in _specify(text) and "$width(posedge G" not in "".join(_specify(text))
    assert "// not written, no Liberty value: $width(posedge G)" in text
    assert len(res.module.missing) == 1 and len(res.module.checks) == 2
    ev = _run_iverilog(tmp_path, res.path, "typ")
    assert [v for v, _ in ev] == ["1", "0"]


TB_RANDOM = """`timescale 1ns/1ps
module tb;
  reg D, G;
  wire Q;
  integer k, seed;
  dice_lat_x1 dut(.D(D), .G(G), .Q(Q));
  initial begin
    seed = 7;
    D = 0; G = 1;
    for (k = 0; k < 200; k = k + 1) begin
      #2 D = $random(seed);
      #2 G = $random(seed);
      #1.5 $display("S %0d %b", k, Q);
    end
    $finish;
  end
endmodule
"""


def test_same_function_as_reference_model(tmp_path, libs):
    """200 random D/G steps: our model and cells/dice_lat_x1/dice_lat_x1.v give
    the same Q (sampled 1.5 ns after each step, after every delay)."""
    res = write_verilog(CELL, libs, tmp_path / "ours.v")
    (tmp_path / "tb.v").write_text(TB_RANDOM)
    outs = []
    for name, model, flags in (("ours", res.path, ["-gspecify", "-T", "max"]),
                               ("ref", CELL.verilog, [])):
        exe = tmp_path / name
        p = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(exe), str(model),
                            str(tmp_path / "tb.v")], capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
        r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
        outs.append(re.findall(r"^S \d+ (\S)$", r.stdout, re.M))
    assert len(outs[0]) == 200 and outs[0] == outs[1]
    assert {"0", "1"} <= set(outs[0])


# ---------------------------------------------------------------------------
# flop: the arcs a flop characterizer writes (here the kit's sg13g2_dfrbp_1
# Liberty at the three corners of itsel.corners), generic by timing type
# ---------------------------------------------------------------------------
KIT_FLOP = "sg13g2_dfrbp_1"


@pytest.fixture(scope="module")
def flop_libs(kit):
    from itsel import corners
    from itsel.views import liberty as lb

    out = {}
    for c in corners.names():
        kl = lb.read_liberty(kit.stdcell_lib(c))
        out[c] = lb.Library(name=f"kit_{c}", nom_voltage=kl.nom_voltage, nom_temperature=kl.nom_temperature,
                            templates=copy.deepcopy(kl.templates), cells=[copy.deepcopy(kl.cell(KIT_FLOP))])
    return out


@pytest.fixture(scope="module")
def flop(kit):
    from itsel.cells import get_kit_cell

    return get_kit_cell(KIT_FLOP, kit)


def test_triple_corners_come_from_the_table():
    from itsel import corners

    tc = triple_corners()
    assert tc["typ"] == corners.TYP and set(tc.values()) == set(corners.names())
    vdd = {k: corners.get(v).vdd for k, v in tc.items()}
    assert vdd["min"] > vdd["typ"] > vdd["max"]  # fast, typ, slow


def test_flop_specify_from_liberty(tmp_path, flop_libs, flop):
    res = write_verilog(flop, flop_libs, tmp_path / "f.v")
    s = _specify(res.path.read_text())
    assert set(s) == {"(posedge CLK => (Q +: D))", "(posedge CLK => (Q_N -: D))",
                      "(negedge RESET_B => (Q +: 1'b0))", "(negedge RESET_B => (Q_N -: 1'b1))",
                      "$setuphold(posedge CLK, posedge D", "$setuphold(posedge CLK, negedge D",
                      "$recrem(posedge RESET_B, posedge CLK",
                      "$width(posedge CLK", "$width(negedge CLK", "$width(negedge RESET_B"}
    assert res.corners == {"min": f"kit_{FAST}", "typ": f"kit_{TYP}", "max": f"kit_{SLOW}"}
    assert not res.module.missing
    # the kit anchor figures (tool facts): CLK->Q 0.287 / 0.262 ns typ, 0.429 / 0.398 slow
    rise, fall = s["(posedge CLK => (Q +: D))"].split(", ")
    assert [float(x) for x in rise.split(":")][1:] == pytest.approx([0.287, 0.429], abs=0.0006)
    assert [float(x) for x in fall.split(":")][1:] == pytest.approx([0.262, 0.398], abs=0.0006)
    # min is the fast corner: smaller than typ
    assert float(rise.split(":")[0]) < 0.25
    # clear: only cell_fall on Q in the Liberty, written for both positions
    clr = s["(negedge RESET_B => (Q +: 1'b0))"].split(", ")
    tab = flop_libs[TYP].cell(KIT_FLOP).pin("Q").timing("RESET_B", "clear").tables["cell_fall"]
    assert clr[0] == clr[1] and float(clr[0].split(":")[1]) == pytest.approx(tab.lookup(0.0966, 0.0234), abs=1e-4)
    # setup positive, hold negative -> 0 with the Liberty value in the comment
    sh = next(c for c in res.module.checks if c.args == ("posedge CLK", "posedge D"))
    assert sh.liberty[0].typ > 0 and sh.liberty[1].typ < 0 and sh.limits[1].typ == 0.0
    rr = next(c for c in res.module.checks if c.task == "$recrem")
    rec = flop_libs[SLOW].cell(KIT_FLOP).pin("RESET_B").timing("CLK", "recovery_rising").tables["rise_constraint"]
    assert rr.liberty[0].max == pytest.approx(rec.lookup(0.0966, 0.0966))


def test_flop_model_meets_the_function_stimulus(tmp_path, flop_libs, flop):
    """The generated flop behaves as the function check's flop stimulus states."""
    from itsel.sim.func import FLOP_STIMULUS, run_verilog

    res = write_verilog(flop, flop_libs, tmp_path / "f.v")
    got = run_verilog(flop, FLOP_STIMULUS, tmp_path / "run", model=res.path)
    assert [v["Q"] for _, v in got] == [str(x) for _, x in FLOP_STIMULUS.checks]
    assert [v["Q_N"] for _, v in got] == [str(1 - x) for _, x in FLOP_STIMULUS.checks]


FLOP_TB = """`timescale 1ns/1ps
module tb;
  reg CLK, D, RESET_B;
  wire Q, Q_N;
  sg13g2_dfrbp_1 dut(.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));
  initial begin
    CLK = 0; D = 0; RESET_B = 0;
    #2 RESET_B = 1;   // t=2: release
    #1 D = 1;         // t=3
    #2 CLK = 1;       // t=5: Q rises through the CLK arc
    #3 CLK = 0;       // t=8
    #2 RESET_B = 0;   // t=10: Q falls through the clear arc
    #5 $finish;
  end
  always @(Q) $display("Q %b at %0.3f", Q, $realtime);
endmodule
"""


@pytest.mark.parametrize("tcorner", ["min", "typ", "max"])
def test_flop_delays_in_icarus(tmp_path, flop_libs, flop, tcorner):
    res = write_verilog(flop, flop_libs, tmp_path / "f.v")
    (tmp_path / "tb.v").write_text(FLOP_TB)
    exe = tmp_path / "sim"
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-T", tcorner, "-o", str(exe), str(res.path),
                        str(tmp_path / "tb.v")], capture_output=True, text=True)
    assert p.returncode == 0 and "error" not in p.stderr.lower(), p.stderr
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    ev = [(v, float(t)) for v, t in re.findall(r"^Q (\S) at ([\d.]+)", r.stdout, re.M)]
    ck = next(p for p in res.module.paths if p.source == "posedge CLK" and p.dest.startswith("(Q "))
    clr = next(p for p in res.module.paths if p.source == "negedge RESET_B" and p.dest.startswith("(Q "))
    assert [v for v, _ in ev][-2:] == ["1", "0"]
    assert ev[-2][1] == pytest.approx(5 + getattr(ck.rise, tcorner), abs=0.0011)
    assert ev[-1][1] == pytest.approx(10 + getattr(clr.fall, tcorner), abs=0.0011)


@pytest.mark.parametrize("pin,related,ttype,where", [
    ("Q", "RESET_B", "clear", TYP), ("RESET_B", "CLK", "recovery_rising", TYP),
    ("D", "CLK", "setup_rising", TYP), ("Q", "CLK", "rising_edge", SLOW),
    ("RESET_B", "CLK", "removal_rising", FAST)])
def test_flop_missing_arc_is_an_error(tmp_path, flop_libs, flop, pin, related, ttype, where):
    bad = copy.deepcopy(flop_libs)
    p = bad[where].cell(KIT_FLOP).pin(pin)
    p.timings = [t for t in p.timings if not (t.related_pin == related and t.timing_type == ttype)]
    with pytest.raises(ItselError, match=f"pin {pin}: no {ttype} arc from {related}"):
        write_verilog(flop, bad, tmp_path / "x.v")


def test_flop_without_pulse_width_says_so(tmp_path, flop_libs, flop):
    bad = copy.deepcopy(flop_libs)
    for lib in bad.values():
        p = lib.cell(KIT_FLOP).pin("RESET_B")
        p.timings = [t for t in p.timings if t.timing_type != "min_pulse_width"]
    res = write_verilog(flop, bad, tmp_path / "x.v")
    assert len(res.module.missing) == 1 and res.module.missing[0].startswith("$width(negedge RESET_B)")
    assert "// not written, no Liberty value: $width(negedge RESET_B)" in res.path.read_text()


def test_fast_liberty_gives_min(tmp_path, kit, libs):
    three = dict(libs)
    three[FAST] = kll.kit_latch_library(kit, FAST)
    two = write_verilog(CELL, libs, tmp_path / "a.v")
    res = write_verilog(CELL, three, tmp_path / "b.v")
    assert res.corners["min"] == f"itsel_test_{FAST}"
    g2, g3 = two.module.paths[1], res.module.paths[1]
    assert g3.rise.typ == g2.rise.typ and g3.rise.max == g2.rise.max
    assert g3.rise.min < g2.rise.min  # the fast corner is faster than typ
