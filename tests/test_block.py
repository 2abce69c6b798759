"""Block flow, the cheap parts: spec, SDC written from it and parsed back,
the block netlist check (chain and read-out), the row plan and the
placement-gap check, the STA report parsers and the sta gate's per-check,
per-corner verdict."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from itsel import corners
from itsel.block import (CHECKS, DEFAULT_SPEC, _worst_limit, block_order, cell_views_from_build, chain_pins,
                         check_block_netlist, check_limits, compare_sdc, flop_pins, liberty_cells, load_spec,
                         narrow_gaps, parse_sdc, run_chain, write_sdc)
from itsel.cells import REPO, cell_names, get_cell, get_kit_cell, kit_cell_names
from itsel.errors import ItselError


def _placeholder():
    """tests/cases/block/placeholder.py (registered: its dataclasses look their module up)."""
    import importlib.util
    import sys

    name = "block_placeholder"
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, REPO / "tests" / "cases" / "block" / "placeholder.py")
        mod = importlib.util.module_from_spec(spec)
        sys.modules[name] = mod
        spec.loader.exec_module(mod)
    return sys.modules[name]


def spec_copy(tmp_path: Path, edit) -> Path:
    """A copy of block/spec.json with ``edit(raw)`` applied (netlist path kept absolute)."""
    raw = json.loads(DEFAULT_SPEC.read_text())
    raw["netlist"] = str((DEFAULT_SPEC.parent / raw["netlist"]).resolve())
    edit(raw)
    p = tmp_path / "spec.json"
    p.write_text(json.dumps(raw))
    return p


def test_spec_loads():
    s = load_spec()
    assert s.design == "itsel_chain8" and s.n_latches >= 8 and s.n_flops >= 1
    assert s.phases == ("PHI1", "PHI2") and s.flop_clock == "RCLK"
    assert [c.name for c in s.clocks] == ["PHI1", "PHI2", "RCLK"]
    assert s.cells == (s.latch, s.flop, s.tapcap)
    assert get_cell(s.flop).kind == "flop"
    assert s.io_delay(s.clear_in).clock == s.flop_clock
    assert {c.name: c.liberty for c in s.corners} == {corners.short(n): n for n in corners.names()}
    assert s.derate_early < 1 < s.derate_late


def test_spec_corners_are_the_corner_table():
    """Every corner of itsel.corners once, under its short name, each paired
    with an RC setting of the spec."""
    s = load_spec()
    assert sorted(c.liberty for c in s.corners) == sorted(corners.names())
    assert all(c.name == corners.short(c.liberty) for c in s.corners)
    assert all(c.rc.name in s.raw["rc"] for c in s.corners)


def _drop_fast(raw):
    raw["corners"].pop(corners.short(corners.names()[-1]))


def _swap_liberty(raw):  # typ's name paired with slow's Liberty and back
    a, b = (corners.short(n) for n in corners.names()[:2])
    c = raw["corners"]
    c[a]["liberty"], c[b]["liberty"] = c[b]["liberty"], c[a]["liberty"]


def _unknown_liberty(raw):
    c = raw["corners"][corners.short(corners.TYP)]
    c["liberty"] = c["liberty"].replace("25C", "27C")


def _extra_corner(raw):
    raw["corners"]["hot"] = dict(raw["corners"][corners.short(corners.TYP)])


def _unknown_rc(raw):
    raw["corners"][corners.short(corners.TYP)]["rc"] = "rcx_hot"


@pytest.mark.parametrize("edit,msg", [(_drop_fast, "corner table"), (_swap_liberty, "pairs with"),
                                      (_unknown_liberty, "unknown corner"), (_extra_corner, "corner table"),
                                      (_unknown_rc, "unknown RC setting")])
def test_spec_corner_damage_is_refused(tmp_path, edit, msg):
    with pytest.raises(ItselError, match=msg):
        load_spec(spec_copy(tmp_path, edit))


def test_spec_cells_by_kind(tmp_path):
    """cells.latch must be a latch and cells.tapcap a tapcap (read from the cells' data)."""
    def swap(raw):
        raw["cells"]["latch"], raw["cells"]["tapcap"] = raw["cells"]["tapcap"], raw["cells"]["latch"]

    with pytest.raises(ItselError, match="cells.latch"):
        load_spec(spec_copy(tmp_path, swap))

    def flop_is_latch(raw):
        raw["cells"]["flop"] = raw["cells"]["latch"]

    with pytest.raises(ItselError, match="cells.flop"):
        load_spec(spec_copy(tmp_path, flop_is_latch))


def test_chain_pins_come_from_the_roles():
    s = load_spec()
    lat = get_cell(s.latch)
    p = chain_pins(s)
    assert (p.data, p.enable, p.q) == (lat.pin_by_role("data"), lat.pin_by_role("enable"), lat.pin_by_role("q"))
    assert (p.power, p.ground) == (lat.pin_by_role("power"), lat.pin_by_role("ground"))


def test_flop_pins_come_from_the_roles():
    s = load_spec()
    ff = get_cell(s.flop)
    p = flop_pins(s)
    assert (p.data, p.clock, p.clear, p.q) == tuple(ff.pin_by_role(r) for r in ("data", "clock", "clear", "q"))
    assert (p.power, p.ground) == (chain_pins(s).power, chain_pins(s).ground)
    assert p.every == set(ff.pin_names)


def test_sdc_from_spec_agrees():
    s = load_spec()
    assert compare_sdc(s, write_sdc(s)) == []


# one value changed in a copy of the SDC: the constraints check must fail
SDC_EDITS = [
    (r"(set_timing_derate -late )[0-9.]+", r"\g<1>1.06"),
    (r"(set_timing_derate -early )[0-9.]+", r"\g<1>0.96"),
    (r"(create_clock -name PHI1 -period )[0-9.]+", r"\g<1>4.1"),
    (r"(-waveform \{2 )3.6", r"\g<1>3.5"),
    (r"(set_input_delay -clock PHI2 -max )[0-9.]+", r"\g<1>1.1"),
    (r"(set_output_delay -clock RCLK -min )[-0-9.]+", r"\g<1>-0.3"),
    (r"(set_max_transition )[0-9.]+", r"\g<1>0.41"),
    (r"(set_max_capacitance )[0-9.]+", r"\g<1>0.051"),
    (r"(set_load )[0-9.]+", r"\g<1>0.006"),
    (r"(set_clock_uncertainty -setup )[0-9.]+", r"\g<1>0.06"),
    (r"set_input_delay -clock PHI2 -min", "set_input_delay -clock PHI1 -min"),
    (r"set_timing_derate -late [0-9.]+\n", ""),
    (r"$", "set_max_fanout 4 [current_design]\n"),
    # the read-out's entries: its clock, the clear's delays and edge, the output's clock
    (r"(create_clock -name RCLK -period )[0-9.]+", r"\g<1>4.1"),
    (r"(create_clock -name RCLK -period 4 -waveform \{0 )2\}", r"\g<1>2.1}"),
    (r"create_clock -name RCLK [^\n]*\n", ""),
    (r"(set_input_delay -clock RCLK -clock_fall -max )[0-9.]+", r"\g<1>1.1"),
    (r"(set_input_delay -clock RCLK -clock_fall -min )[0-9.]+", r"\g<1>0.1"),
    (r"set_input_delay -clock RCLK -clock_fall -max", "set_input_delay -clock RCLK -max"),
    (r"set_input_delay -clock RCLK -clock_fall -min [^\n]*\n", ""),
    (r"set_input_delay -clock RCLK -clock_fall -max", "set_input_delay -clock PHI1 -clock_fall -max"),
    (r"set_input_delay -clock PHI2 -max", "set_input_delay -clock PHI2 -clock_fall -max"),
    (r"set_output_delay -clock RCLK -max", "set_output_delay -clock PHI1 -max"),
    (r"\{DIN RST_N PHI1 PHI2 RCLK\}", "{DIN PHI1 PHI2 RCLK}"),
    (r"\{DOUT\}", "{DOUT RST_N}"),
]


@pytest.mark.parametrize("pat,rep", SDC_EDITS)
def test_sdc_one_value_changed_fails(pat, rep):
    s = load_spec()
    sdc = write_sdc(s)
    bad = re.sub(pat, rep, sdc, count=1)
    assert bad != sdc
    assert compare_sdc(s, bad), f"edit {pat!r} went unnoticed"


def test_sdc_new_values_are_the_spec_values():
    """The read-out's constraints in the SDC written from the spec: the flop
    clock's period and waveform, the clear's input delays (clock, edge, max,
    min), the output's delays on the flop clock -- read back from the SDC text
    and set beside the spec FILE's own numbers (not the loaded spec's)."""
    raw = json.loads(DEFAULT_SPEC.read_text())
    s = load_spec()
    got = parse_sdc(write_sdc(s))
    fc = raw["flop_clock"]
    assert got["clocks"][fc] == {"period": raw["clocks"][fc]["period"], "waveform": raw["clocks"][fc]["waveform"],
                                 "port": fc}
    clr = raw["ports"]["clear"]
    want = raw["input_delays"][clr]
    assert got["input_delays"][clr] == {"clock": want["clock"], "edge": want.get("edge", "rise"),
                                        "max": want["max"], "min": want["min"]}
    assert want["clock"] == fc
    out = raw["ports"]["data_out"]
    want = raw["output_delays"][out]
    assert got["output_delays"][out] == {"clock": want["clock"], "edge": want.get("edge", "rise"),
                                         "max": want["max"], "min": want["min"]}
    for p in (clr, fc):
        assert got["input_transition"][p] == raw["input_transition"]
    assert got["unknown"] == []


def _no_phase(raw):
    raw["phases"] = ["PHI1"]


def _unknown_flop_clock(raw):
    raw["flop_clock"] = "CK"


def _unused_clock(raw):
    raw["clocks"]["CK2"] = dict(raw["clocks"]["RCLK"])


def _flop_clock_period(raw):
    raw["clocks"]["RCLK"]["period"] = 8.0


def _clear_on_a_phase(raw):
    raw["input_delays"]["RST_N"]["clock"] = "PHI1"


def _clear_without_delay(raw):
    raw["input_delays"].pop("RST_N")


def _bad_edge(raw):
    raw["input_delays"]["RST_N"]["edge"] = "falling"


def _no_flops(raw):
    raw["n_flops"] = 0


def _clear_is_a_clock(raw):
    raw["ports"]["clear"] = "RCLK"


@pytest.mark.parametrize("edit,msg", [
    (_no_phase, "exactly two phases"), (_unknown_flop_clock, "not a clock"), (_unused_clock, "drive nothing"),
    (_flop_clock_period, "same period"), (_clear_on_a_phase, "clocked by RCLK"),
    (_clear_without_delay, "input_delays"), (_bad_edge, "edge"), (_no_flops, "n_flops"),
    (_clear_is_a_clock, "distinct")])
def test_spec_readout_damage_is_refused(tmp_path, edit, msg):
    with pytest.raises(ItselError, match=msg):
        load_spec(spec_copy(tmp_path, edit))


def test_flop_clock_may_be_a_phase(tmp_path):
    """The read-out may run on a phase instead of a clock of its own."""
    def on_phi1(raw):
        del raw["clocks"]["RCLK"]
        raw["flop_clock"] = "PHI1"
        raw["input_delays"]["RST_N"]["clock"] = "PHI1"
        raw["output_delays"]["DOUT"]["clock"] = "PHI1"

    s = load_spec(spec_copy(tmp_path, on_phi1))
    assert s.flop_clock == "PHI1" and [c.name for c in s.clocks] == ["PHI1", "PHI2"]
    assert compare_sdc(s, write_sdc(s)) == []


def test_spec_clocks_must_not_overlap(tmp_path):
    def touch(raw):  # PHI2 rises exactly when PHI1 falls: allowed
        raw["clocks"]["PHI2"]["waveform"] = [1.6, 3.6]

    load_spec(spec_copy(tmp_path, touch))

    def overlap(raw):  # 10 ps overlap: refused
        raw["clocks"]["PHI2"]["waveform"] = [1.59, 3.6]

    with pytest.raises(ItselError, match="overlap"):
        load_spec(spec_copy(tmp_path, overlap))

    def wrap(raw):  # PHI2 high past the period end into PHI1's next pulse
        raw["clocks"]["PHI2"]["waveform"] = [2.0, 4.01]

    with pytest.raises(ItselError, match="overlap"):
        load_spec(spec_copy(tmp_path, wrap))


def test_spec_core_on_site_and_track_grid(tmp_path):
    def off_row(raw):
        raw["floorplan"]["core_area"][3] = 75.0

    with pytest.raises(ItselError, match="whole sites"):
        load_spec(spec_copy(tmp_path, off_row))

    def off_track(raw):
        fp = raw["floorplan"]
        fp["core_area"] = [20.0, 20.0, 77.6, 75.44]

    with pytest.raises(ItselError, match="track grid"):
        load_spec(spec_copy(tmp_path, off_track))


def test_spec_needs_eight_latches(tmp_path):
    def six(raw):
        raw["n_latches"] = 6

    with pytest.raises(ItselError, match="n_latches"):
        load_spec(spec_copy(tmp_path, six))


def test_committed_netlist_is_the_block():
    s = load_spec()
    text = s.netlist.read_text()
    assert check_block_netlist(s, text) == []
    order = block_order(s, text)
    assert [m for _i, m in order] == [s.latch] * s.n_latches + [s.flop] * s.n_flops
    assert [i for i, _m in order] == [f"l{i}" for i in range(s.n_latches)] + [f"f{j}" for j in range(s.n_flops)]


NETLIST_EDITS = [
    (r"l3 \(\.D\(q2\),  \.G\(PHI2\)", "l3 (.D(q2),  .G(PHI1)"),  # wrong phase
    (r"l4 \(\.D\(q3\)", "l4 (.D(q2)"),  # broken chain
    (r"  dice_lat_x1 l7 [^\n]*\n", ""),  # seven latches
    (r"\.Q\(DOUT\)", ".Q(r1)"),  # output not driven by the last flop
    (r"l7 \(\.D\(q6\),  \.G\(PHI2\), \.Q\(q7\)", "l7 (.D(q6),  .G(PHI2), .Q(DOUT)"),  # DOUT driven twice
    (r"f1 \(\.D\(r0\), \.CLK\(RCLK\)", "f1 (.D(r0), .CLK(PHI1)"),  # flop on a phase, not RCLK
    (r"\.RESET_B\(RST_N\), \.Q\(DOUT\)", ".RESET_B(RCLK), .Q(DOUT)"),  # clear from the clock
    (r"f0 \(\.D\(q7\)", "f0 (.D(q6)"),  # the read-out skips the last latch
    (r"  dice_dffr_x1 f1 [^\n]*\n", ""),  # one flop
    (r"(  dice_dffr_x1 f1 [^\n]*\n)", r"\1  dice_dffr_x1 f2 (.D(r0), .CLK(RCLK), .RESET_B(RST_N), .Q(r2));\n"),
    (r"(  dice_dffr_x1 f1 [^\n]*\n)", r"\1  buf_x1 b0 (.A(r0), .Y(r3));\n"),  # another master
    (r"(  dice_dffr_x1 f1 [^\n]*\n)", r"\1  assign r4 = r0;\n"),  # a statement the check cannot read
    (r"  input RST_N;\n", ""),  # the clear is no port
    (r"\.RESET_B\(RST_N\), \.Q\(r0\)", ".Q(r0)"),  # a flop without its clear pin
]


@pytest.mark.parametrize("pat,rep", NETLIST_EDITS)
def test_netlist_damage_is_found(pat, rep):
    s = load_spec()
    text = s.netlist.read_text()
    bad = re.sub(pat, rep, text, count=1)
    assert bad != text
    assert check_block_netlist(s, bad)


def _def(gap_sites: int) -> str:
    x1 = 20160 + 4800 + gap_sites * 480
    return ("UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 2 ;\n"
            "    - a dice_lat_x1 + PLACED ( 20160 20160 ) N ;\n"
            f"    - b tapcap_x1 + FIXED ( {x1} 20160 ) N ;\nEND COMPONENTS\n")


def test_placement_gaps():
    sizes = {"dice_lat_x1": (4.8, 5.04), "tapcap_x1": (1.44, 5.04)}
    assert narrow_gaps(_def(0), sizes, 0.48) == []  # abutted
    assert narrow_gaps(_def(2), sizes, 0.48) == []  # two sites: NWell spacing 0.96
    assert narrow_gaps(_def(1), sizes, 0.48)  # one site: refused
    assert narrow_gaps(_def(-1), sizes, 0.48)  # overlap: refused


LIMITS = """max slew

Pin                                       Limit       Slew      Slack
---------------------------------------------------------------------
DOUT                                    0.40000    0.43025   -0.03025 (VIOLATED)

max capacitance

Pin                                       Limit        Cap      Slack
---------------------------------------------------------------------
PHI1                                    0.05000    0.01477    0.03523 (MET)
"""


def test_limit_report_parser():
    assert _worst_limit(LIMITS, "max slew") == ("DOUT", 0.4, 0.43025, -0.03025)
    assert _worst_limit(LIMITS, "max capacitance") == ("PHI1", 0.05, 0.01477, 0.03523)
    assert _worst_limit("", "max slew") is None


def test_missing_views_are_named(kit, tmp_path):
    """Every cell of the spec needs its views: the latch's first, each corner's
    Liberty in the table's order, then the flop's, then the tapcap's."""
    s = load_spec()
    with pytest.raises(ItselError, match=f"{s.latch}: gds view not found"):
        run_chain(kit, {s.latch: {}}, tmp_path / "run", DEFAULT_SPEC)
    lat = {}
    for k in ("gds", "lef", "cdl"):
        lat[k] = tmp_path / f"{s.latch}.{k}"
        lat[k].write_text("x")
    lat["lib"] = {}
    for name in corners.names():  # every corner's Liberty is asked for, in the table's order
        with pytest.raises(ItselError, match=f"Liberty for corner {name}"):
            run_chain(kit, {s.latch: lat}, tmp_path / "run", DEFAULT_SPEC)
        lat["lib"][name] = tmp_path / f"{s.latch}_{name}.lib"
        lat["lib"][name].write_text("x")
    with pytest.raises(ItselError, match=f"no entry for {s.flop}"):
        run_chain(kit, {s.latch: lat}, tmp_path / "run", DEFAULT_SPEC)
    ff = {k: tmp_path / f"{s.flop}.{k}" for k in ("gds", "lef", "cdl")}
    for p in ff.values():
        p.write_text("x")
    ff["lib"] = {name: lat["lib"][name] for name in corners.names()[:-1]}
    with pytest.raises(ItselError, match=f"{s.flop}: Liberty for corner {corners.names()[-1]}"):
        run_chain(kit, {s.latch: lat, s.flop: ff}, tmp_path / "run", DEFAULT_SPEC)
    ff["lib"] = dict(lat["lib"])
    with pytest.raises(ItselError, match=f"no entry for {s.tapcap}"):
        run_chain(kit, {s.latch: lat, s.flop: ff}, tmp_path / "run", DEFAULT_SPEC)


def test_views_from_build_every_corner(tmp_path):
    s = load_spec()
    v = cell_views_from_build(tmp_path, s)
    assert set(v) == set(s.cells)
    assert liberty_cells(s) == [s.latch, s.flop]
    for cell in (s.latch, s.flop):
        assert list(v[cell]["lib"]) == list(corners.names())
        assert v[cell]["lib"][corners.TYP] == tmp_path / cell / f"{cell}_{corners.TYP}.lib"
    assert "lib" not in v[s.tapcap]


# ---------------------------------------------------------------------------
# limits: the spec's max_transition / max_capacitance within the Liberty's
# ---------------------------------------------------------------------------
def _placeholder_libs(tmp_path) -> dict:
    views = _placeholder().write_views(tmp_path / "views")
    return {c: v["lib"] for c, v in views.items() if "lib" in v}


def test_spec_limits_are_the_table_bounds():
    """The spec's limits are the characterisation index bounds the placeholder
    (and the characterizer) use: 2.5074 ns, 0.3 pF."""
    ph = _placeholder()
    s = load_spec()
    assert s.max_transition == ph.SLEWS[-1] and s.max_capacitance == ph.LOADS[-1]


@pytest.mark.parametrize("key,delta,ok", [
    ("max_transition", 0.0, True), ("max_transition", -1e-4, True), ("max_transition", +1e-4, False),
    ("max_capacitance", 0.0, True), ("max_capacitance", -1e-4, True), ("max_capacitance", +1e-4, False)])
def test_limits_against_liberty(tmp_path, key, delta, ok):
    """At the Liberty's limit passes, just inside passes, just past fails."""
    libs = _placeholder_libs(tmp_path)
    s = load_spec()

    def edit(raw):
        raw[key] = round(raw[key] + delta, 6)

    bad = check_limits(load_spec(spec_copy(tmp_path, edit)), libs)
    assert (bad == []) is ok, bad
    assert check_limits(s, libs) == []


def test_limits_need_a_liberty_limit(tmp_path):
    """A Liberty pin without max_capacitance (or a missing corner) fails the check."""
    libs = _placeholder_libs(tmp_path)
    s = load_spec()
    p = libs[s.latch][corners.TYP]
    p.write_text(re.sub(r"max_capacitance : [0-9.]+; ", "", p.read_text()))
    assert any("no max_capacitance" in b for b in check_limits(s, libs))
    libs = _placeholder_libs(tmp_path / "2")
    libs[s.latch].pop(corners.names()[-1])
    assert any("no Liberty for corner" in b for b in check_limits(s, libs))


@pytest.mark.parametrize("old,new,ok", [
    ('index_1 ("0.0186, 2.5074")', 'index_1 ("0.0186, 2.5073")', False),  # slews stop just short
    ('index_2 ("0.001, 0.3")', 'index_2 ("0.001, 0.2999")', False),  # loads stop just short
    ('index_1 ("0.0186, 2.5074")', 'index_1 ("0.0186, 2.5075")', True),  # just beyond: fine
])
def test_limits_within_the_delay_tables(tmp_path, old, new, ok):
    """Pin limits at the spec's, but the delay tables of one corner stop short
    of them: the timing would be extrapolated, refused."""
    libs = _placeholder_libs(tmp_path)
    s = load_spec()
    p = libs[s.latch][corners.names()[-1]]
    text = p.read_text()
    assert old in text
    p.write_text(text.replace(old, new))
    bad = check_limits(s, libs)
    assert (bad == []) is ok, bad
    assert ok or all("extrapolated" in b for b in bad)


def test_spec_limits_within_the_built_liberty(dice_build, flop_build):
    """The spec's limits are within (or at) the max_transition / max_capacitance
    of the built Liberty of every cell used (the latch and the flop), at every
    corner."""
    s = load_spec()
    assert dice_build.parent == flop_build.parent
    v = cell_views_from_build(dice_build.parent, s)
    assert set(liberty_cells(s)) == {s.latch, s.flop}
    assert check_limits(s, {c: v[c]["lib"] for c in liberty_cells(s)}) == []


# ---------------------------------------------------------------------------
# no cell or pin name as a constant in the block package
# ---------------------------------------------------------------------------
def _names() -> tuple[set, set]:
    cells = set(cell_names()) | set(kit_cell_names())
    pins = set()
    for n in cell_names():
        c = get_cell(n)
        pins |= set(c.pin_names) | set(c.storage_nodes) | set(c.internal_nets)
    for n in kit_cell_names():
        pins |= set(get_kit_cell(n).pin_names)
    return cells, pins


def name_constants(text: str) -> list[str]:
    """Cell names anywhere in a module's text (code, strings, comments) and pin
    names as string constants: a literal that is a pin name, or a pin name of
    two or more characters standing as a word in a literal."""
    import io
    import tokenize

    cells, pins = _names()
    hits = [f"cell name {c}" for c in sorted(cells) if re.search(rf"\b{re.escape(c)}\b", text)]
    for tok in tokenize.generate_tokens(io.StringIO(text).readline):
        if tok.type != tokenize.STRING and getattr(tokenize, "FSTRING_MIDDLE", -1) != tok.type:
            continue
        body = re.sub(r"^[rbfuRBFU]*('{3}|\"{3}|'|\")|('{3}|\"{3}|'|\")$", "", tok.string)
        words = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", body))
        for p in sorted(pins):
            if body == p or (len(p) >= 2 and p in words):
                hits.append(f"pin name {p} in {tok.string[:60]!r} (line {tok.start[0]})")
    return hits


def test_block_package_keeps_no_cell_or_pin_name():
    pkg = REPO / "src" / "itsel" / "block"
    bad = {str(f.relative_to(REPO)): h for f in sorted(pkg.glob("*.py")) if (h := name_constants(f.read_text()))}
    assert bad == {}


@pytest.mark.parametrize("line,caught", [
    ("pins = cell.pin_by_role('data')\n", False),
    ("x = pins[\"D\"]\n", True),
    ("LATCH = 'dice_lat_x1'\n", True),
    ("# place the tapcap_x1 here\n", True),
    ("s = f\"supplies {a} VDD\"\n", True),
    ("s = 'Dx'\n", False),
])
def test_name_grep_cases(line, caught):
    assert bool(name_constants(line)) is caught, name_constants(line)


def _rows(plan):
    rows = {}
    for p in plan:
        rows.setdefault(p.y, []).append(p)
    return {y: sorted(ps, key=lambda p: p.x) for y, ps in rows.items()}


@pytest.mark.parametrize("w_lat,w_tap,run_max,w_ff,ff_run_max", [
    (4.8, 0.48, 4, 7.2, 5), (11.04, 0.48, 3, 30.72, 1), (11.52, 1.44, 3, 30.72, 1), (11.04, 0.48, 3, 18.24, 2)])
def test_row_plan_abuts_and_snakes(w_lat, w_tap, run_max, w_ff, ff_run_max):
    """Runs of one master between a tapcap as drawn and a mirrored one, the
    latches' rows first, then the flops' rows of their own; the data order
    (chain, then read-out) snakes from row to row."""
    from itsel.block import row_plan

    s = load_spec()
    sizes = {s.latch: (w_lat, 5.04), s.tapcap: (w_tap, 5.04), s.flop: (w_ff, 5.04)}
    plan = row_plan(s, sizes)
    lat = {p.inst: p for p in plan if p.master == s.latch}
    ff = {p.inst: p for p in plan if p.master == s.flop}
    assert sorted(lat) == sorted(f"l{i}" for i in range(s.n_latches))
    assert sorted(ff) == sorted(f"f{j}" for j in range(s.n_flops))
    assert max(p.y for p in lat.values()) < min(p.y for p in ff.values())  # flops in rows of their own
    for y, ps in _rows(plan).items():
        flip = round((y - s.core_area[1]) / s.site_h) % 2 == 1
        assert sum(p.master == s.latch for p in ps) <= s.latches_per_row
        assert len({p.master for p in ps if p.master != s.tapcap}) == 1
        run = 0
        for a, b in zip(ps, ps[1:]):
            if a.master != s.tapcap or b.master != s.tapcap:  # a run is abutted
                assert abs(a.x + sizes[a.master][0] - b.x) < 1e-6, (a, b)
            else:
                assert a.x + w_tap <= b.x + 1e-6
        for p in ps:  # runs: at most run_max, tapcap left as drawn, right mirrored
            run = run + 1 if p.master != s.tapcap else 0
            assert run <= (run_max if p.master == s.latch else ff_run_max)
        taps = [p for p in ps if p.master == s.tapcap]
        assert [p.orient for p in taps] == (["MX", "R180"] if flip else ["R0", "MY"]) * (len(taps) // 2)
        for p in ps:  # on the site grid, inside the core
            assert abs((p.x - s.core_area[0]) / s.site_w - round((p.x - s.core_area[0]) / s.site_w)) < 1e-6
            assert p.orient in (("MX", "R180") if flip else ("R0", "MY"))
            assert s.core_area[0] - 1e-6 <= p.x and p.x + sizes[p.master][0] <= s.core_area[2] + 1e-6
    order = [lat[f"l{i}"] for i in range(s.n_latches)] + [ff[f"f{j}"] for j in range(s.n_flops)]
    for a, b in zip(order, order[1:]):  # the data order snakes: consecutive cells are neighbours
        w = max(sizes[a.master][0], sizes[b.master][0])
        assert abs(a.x - b.x) <= w + 2 * w_tap + 1e-6 and abs(a.y - b.y) <= s.site_h + 1e-6, (a, b)


def test_row_plan_takes_the_netlist_order():
    """The plan places the instances the netlist names, in its data order."""
    from itsel.block import row_plan

    s = load_spec()
    sizes = {s.latch: (11.04, 5.04), s.tapcap: (0.48, 5.04), s.flop: (30.72, 5.04)}
    order = [(f"chain_{i}", s.latch) for i in range(s.n_latches)] + [(f"ro_{j}", s.flop) for j in range(s.n_flops)]
    names = [p.inst for p in row_plan(s, sizes, order) if p.master != s.tapcap]
    assert sorted(names) == sorted(i for i, _m in order)
    with pytest.raises(ItselError, match="no LEF size"):
        row_plan(s, sizes, order + [("x0", "nosuchcell")])


def test_row_plan_refuses_overflow(tmp_path):
    from itsel.block import row_plan

    s = load_spec()
    with pytest.raises(ItselError, match="fits nowhere"):
        row_plan(s, {s.latch: (60.0, 5.04), s.tapcap: (0.48, 5.04), s.flop: (30.72, 5.04)})
    with pytest.raises(ItselError, match="fits nowhere"):
        row_plan(s, {s.latch: (11.04, 5.04), s.tapcap: (0.48, 5.04), s.flop: (57.6, 5.04)})
    with pytest.raises(ItselError, match="5.04 um high"):
        row_plan(s, {s.latch: (4.8, 3.78), s.tapcap: (0.48, 5.04), s.flop: (30.72, 5.04)})
    with pytest.raises(ItselError, match="5.04 um high"):
        row_plan(s, {s.latch: (4.8, 5.04), s.tapcap: (0.48, 5.04), s.flop: (30.72, 3.78)})


def test_pdn_straps_and_latches_under_them():
    from itsel.block import pdn_straps, under_straps

    s = load_spec()
    straps = pdn_straps(s)  # the platform's TopMetal1 strap, 2.2 um wide, 13.6 um into the core
    assert straps == ((round(s.core_area[0] + 13.6 - 1.1, 6), round(s.core_area[0] + 13.6 + 1.1, 6)),)
    sizes = {"dice_lat_x1": (4.8, 5.04), "tapcap_x1": (0.48, 5.04)}
    text = _def(0)  # latch a at 20.16..24.96, tapcap b right after it
    assert under_straps(text, sizes, "dice_lat_x1", ((24.96, 30.0),)) == []  # touching: not under
    assert under_straps(text, sizes, "dice_lat_x1", ((24.95, 30.0),)) == ["a"]  # 10 nm under
    assert under_straps(text, sizes, "dice_lat_x1", ((10.0, 20.17),)) == ["a"]


ROUTE_RPT = """violation type: Short
\tsrcs: net:q3 net:PHI2
\tbbox = ( 41.28, 45.21 ) - ( 41.48, 45.41 ) on Layer Metal2
"""


def test_route_gate_counts_router_violations(tmp_path):
    from itsel.block import PnrResult, _count_route_drc

    rpt = tmp_path / "route_drc.rpt"
    rpt.write_text("")
    assert _count_route_drc(rpt) == 0
    rpt.write_text(ROUTE_RPT)
    assert _count_route_drc(rpt) == 1
    base = dict(out_dir=tmp_path, exit_code=0, runtime_s=0.0, script=rpt, log=rpt, placement_ok=True)
    assert PnrResult(route_violations=0, **base).ok
    assert not PnrResult(route_violations=1, **base).ok
    assert not PnrResult(route_violations=None, **base).ok


def test_sta_needs_every_corner(tmp_path):
    """A corner of the spec without a reported slack (or limit check) fails the sta gate."""
    from itsel.block import StaResult

    names = tuple(corners.short(n) for n in corners.names())
    lim = ("p", 1.0, 0.5, 0.5)
    full = dict(setup={n: 0.1 for n in names}, hold={n: 0.1 for n in names}, slew={n: lim for n in names},
                cap={n: lim for n in names})
    base = dict(script=tmp_path, log=tmp_path, exit_code=0, corners=names)
    assert StaResult(**full, **base).ok
    for key in full:
        part = {k: (dict(list(v.items())[:-1]) if k == key else v) for k, v in full.items()}
        assert not StaResult(**part, **base).ok, key
    no_last = {k: dict(list(v.items())[:-1]) for k, v in full.items()}  # a corner not reported at all
    assert not StaResult(**no_last, **base).ok
    # just past a limit at one corner: fails; exactly at it: passes
    hold = dict(full["hold"], **{names[-1]: -0.0001})
    assert not StaResult(**dict(full, hold=hold), **base).ok
    hold = dict(full["hold"], **{names[-1]: 0.0})
    assert StaResult(**dict(full, hold=hold), **base).ok


def _sta_full(tmp_path, value=0.1):
    from itsel.block import StaResult

    names = tuple(corners.short(n) for n in corners.names())
    lim = ("p", 1.0, 0.5, 0.5)
    kw = {k: {n: value for n in names} for k in CHECKS}
    return StaResult(script=tmp_path, log=tmp_path, exit_code=0, corners=names, checks=CHECKS,
                     slew={n: lim for n in names}, cap={n: lim for n in names}, **kw), names


def test_sta_gate_asks_the_block_for_every_check():
    """The block's sta gate asks every corner for setup, hold, recovery and
    removal (its flip-flops have a clear)."""
    from itsel.block import required_checks

    assert required_checks(load_spec()) == CHECKS == ("setup", "hold", "recovery", "removal")


@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("corner", [corners.short(n) for n in corners.names()])
def test_sta_one_check_at_one_corner(tmp_path, check, corner):
    """One check at one corner just past zero fails the gate and the
    failures name that check at that corner only; at zero it passes; the
    same check not reported at that corner fails."""
    import dataclasses

    full, names = _sta_full(tmp_path)
    assert full.ok and full.failures() == []
    bad = dataclasses.replace(full, **{check: dict(full.slacks(check), **{corner: -0.0001})})
    assert not bad.ok
    assert bad.failures() == [f"{corner} {check}: slack -0.0001 ns"]
    assert bad.summary()[f"{check}_ns"][corner] == -0.0001 and bad.summary()["ok"] is False
    at = dataclasses.replace(full, **{check: dict(full.slacks(check), **{corner: 0.0})})
    assert at.ok
    gone = dataclasses.replace(full, **{check: {n: v for n, v in full.slacks(check).items() if n != corner}})
    assert gone.failures() == [f"{corner} {check}: not reported"]


def test_sta_recovery_needed_only_when_asked(tmp_path):
    """A result without recovery/removal passes only when they are not asked
    for (a block without a clear); asked for, their absence fails."""
    import dataclasses

    full, names = _sta_full(tmp_path)
    none = dataclasses.replace(full, recovery={}, removal={})
    assert not none.ok
    assert dataclasses.replace(none, checks=CHECKS[:2]).ok


STA_JSON = """ITSEL-BEGIN typ max
{"checks": [
{"type": "check", "path_group": "asynchronous", "path_type": "max", "endpoint": "f0/RB", "slack": 2.5e-09},
{"type": "check", "path_group": "RCLK", "path_type": "max", "endpoint": "f1/DD", "slack": 1.25e-09},
{"type": "output_delay", "path_group": "PHI1", "path_type": "max", "endpoint": "OUTP", "slack": 6.5e-10}
]
}
ITSEL-END typ max
ITSEL-BEGIN typ min
{"checks": [
{"type": "check", "path_group": "asynchronous", "path_type": "min", "endpoint": "f1/RB", "slack": -1.0e-11},
{"type": "check", "path_group": "RCLK", "path_type": "min", "endpoint": "f1/DD", "slack": 3.0e-10}
]
}
ITSEL-END typ min
ITSEL-BEGIN typ limits
ITSEL-END typ limits
"""


def test_sta_json_sorted_by_check(tmp_path, monkeypatch):
    """OpenSTA's asynchronous path group holds recovery (max) and removal (min),
    the clocks' groups setup (max) and hold (min): each gets its worst path."""
    import subprocess

    from itsel.block import sta as sta_mod

    spec = load_spec()
    typ = spec.corner(corners.short(corners.TYP))

    def fake_run(cmd, cwd, log, env=None):
        log.write_text(STA_JSON)
        return subprocess.CompletedProcess(cmd, 0, "", "")

    monkeypatch.setattr(sta_mod, "run_tool", fake_run)
    monkeypatch.setattr(sta_mod, "tool", lambda name: name)
    libs = {c.liberty: [] for c in spec.corners}
    spef = {c.name: tmp_path / "x.spef" for c in spec.corners}
    r = sta_mod.run_sta(spec, libs, tmp_path / "n.v", tmp_path / "s.sdc", spef, tmp_path / "sta")
    assert r.setup == {typ.name: 0.65} and r.recovery == {typ.name: 2.5}
    assert r.hold == {typ.name: 0.3} and r.removal == {typ.name: -0.01}
    assert r.endpoints[typ.name] == {"setup": "OUTP", "recovery": "f0/RB", "hold": "f1/DD", "removal": "f1/RB"}
    assert not r.ok  # removal below zero, other corners and the limits not reported
    assert f"{typ.name} removal: slack -0.01 ns" in r.failures()


ABSTRACT_LEF = """VERSION 5.8 ;
MACRO cellx
  CLASS CORE ;
  SIZE 4.8 BY 5.04 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.1 0.3 0.3 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0.5 0.5 1.0 1.0 ;
      RECT 1.5 0.5 2.0 1.0 ;
    LAYER Metal2 ;
      RECT 2.5 0.5 3.0 1.0 ;
  END
END cellx
"""


def test_routing_abstract_drops_only_obstructions_below_the_routing_layers(tmp_path):
    """OpenROAD reads each cell's LEF without the obstructions on layers below
    route.min_layer (it never draws there); pins and the other layers'
    obstructions stay; a LEF with nothing to drop is used as it is."""
    from itsel.block import platform_dir
    from itsel.block.views import routing_abstract

    tech = platform_dir() / "lef/sg13g2_tech.lef"
    src = tmp_path / "cellx.lef"
    src.write_text(ABSTRACT_LEF)
    out, dropped = routing_abstract(src, tech, "Metal2", tmp_path / "abs.lef")
    assert dropped == ["Metal1"] and out == tmp_path / "abs.lef"
    text = out.read_text()
    assert "RECT 0.1 0.1 0.3 0.3" in text  # the Metal1 pin stays
    assert "RECT 0.5 0.5 1.0 1.0" not in text and "RECT 1.5 0.5 2.0 1.0" not in text
    assert "LAYER Metal2 ;\n      RECT 2.5 0.5 3.0 1.0" in text
    assert re.search(r"^  OBS$", text, re.M) and text.rstrip().endswith("END cellx")
    only_m1 = tmp_path / "m1.lef"
    only_m1.write_text(re.sub(r"    LAYER Metal2 ;\n      RECT 2.5 0.5 3.0 1.0 ;\n", "", ABSTRACT_LEF))
    out, dropped = routing_abstract(only_m1, tech, "Metal2", tmp_path / "abs_m1.lef")
    assert dropped == ["Metal1"] and "OBS" not in out.read_text().split("\n", 1)[1]
    assert "END A" in out.read_text()
    out, dropped = routing_abstract(src, tech, "Metal1", tmp_path / "abs1.lef")  # nothing below Metal1 here
    assert (out, dropped) == (src, [])
    with pytest.raises(ItselError, match="no layer"):
        routing_abstract(src, tech, "Metal9", tmp_path / "x.lef")
