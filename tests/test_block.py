"""Block flow, the cheap parts: spec, SDC written from it and parsed back,
the chain netlist check, the placement-gap check, the STA report parsers."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from itsel import corners
from itsel.block import (DEFAULT_SPEC, _worst_limit, cell_views_from_build, chain_pins, check_chain_netlist,
                         check_limits, compare_sdc, liberty_cells, load_spec, narrow_gaps, run_chain, write_sdc)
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
    assert s.design == "itsel_chain8" and s.n_latches >= 8
    assert [c.name for c in s.clocks] == ["PHI1", "PHI2"]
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


def test_chain_pins_come_from_the_roles():
    s = load_spec()
    lat = get_cell(s.latch)
    p = chain_pins(s)
    assert (p.data, p.enable, p.q) == (lat.pin_by_role("data"), lat.pin_by_role("enable"), lat.pin_by_role("q"))
    assert (p.power, p.ground) == (lat.pin_by_role("power"), lat.pin_by_role("ground"))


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
    (r"(set_output_delay -clock PHI1 -min )[-0-9.]+", r"\g<1>-0.3"),
    (r"(set_max_transition )[0-9.]+", r"\g<1>0.41"),
    (r"(set_max_capacitance )[0-9.]+", r"\g<1>0.051"),
    (r"(set_load )[0-9.]+", r"\g<1>0.006"),
    (r"(set_clock_uncertainty -setup )[0-9.]+", r"\g<1>0.06"),
    (r"set_input_delay -clock PHI2 -min", "set_input_delay -clock PHI1 -min"),
    (r"set_timing_derate -late [0-9.]+\n", ""),
    (r"$", "set_max_fanout 4 [current_design]\n"),
]


@pytest.mark.parametrize("pat,rep", SDC_EDITS)
def test_sdc_one_value_changed_fails(pat, rep):
    s = load_spec()
    sdc = write_sdc(s)
    bad = re.sub(pat, rep, sdc, count=1)
    assert bad != sdc
    assert compare_sdc(s, bad), f"edit {pat!r} went unnoticed"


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


def test_committed_netlist_is_the_chain():
    s = load_spec()
    assert check_chain_netlist(s, s.netlist.read_text()) == []


NETLIST_EDITS = [
    (r"l3 \(\.D\(q2\),  \.G\(PHI2\)", "l3 (.D(q2),  .G(PHI1)"),  # wrong phase
    (r"l4 \(\.D\(q3\)", "l4 (.D(q2)"),  # broken chain
    (r"  dice_lat_x1 l7 [^\n]*\n", ""),  # seven latches
    (r"\.Q\(DOUT\)", ".Q(q7)"),  # output not driven by the last latch
]


@pytest.mark.parametrize("pat,rep", NETLIST_EDITS)
def test_netlist_damage_is_found(pat, rep):
    s = load_spec()
    text = s.netlist.read_text()
    bad = re.sub(pat, rep, text, count=1)
    assert bad != text
    assert check_chain_netlist(s, bad)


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
    with pytest.raises(ItselError, match=f"no entry for {s.tapcap}"):
        run_chain(kit, {s.latch: lat}, tmp_path / "run", DEFAULT_SPEC)


def test_views_from_build_every_corner(tmp_path):
    s = load_spec()
    v = cell_views_from_build(tmp_path, s)
    assert set(v) == set(s.cells)
    assert liberty_cells(s) == [s.latch]
    assert list(v[s.latch]["lib"]) == list(corners.names())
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


def test_spec_limits_within_the_built_liberty(dice_build):
    """The spec's limits are within (or at) the max_transition / max_capacitance
    of the built Liberty of every cell used, at every corner."""
    s = load_spec()
    v = cell_views_from_build(dice_build.parent, s)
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


@pytest.mark.parametrize("w_lat,w_tap,run_max", [(4.8, 0.48, 4), (11.04, 0.48, 3), (11.52, 1.44, 3)])
def test_row_plan_abuts_and_snakes(w_lat, w_tap, run_max):
    from itsel.block import row_plan

    s = load_spec()
    sizes = {s.latch: (w_lat, 5.04), s.tapcap: (w_tap, 5.04)}
    plan = row_plan(s, sizes)
    lat = {p.inst: p for p in plan if p.master == s.latch}
    assert sorted(lat) == sorted(f"l{i}" for i in range(s.n_latches))
    for y, ps in _rows(plan).items():
        flip = round((y - s.core_area[1]) / s.site_h) % 2 == 1
        assert sum(p.master == s.latch for p in ps) <= s.latches_per_row
        run = 0
        for a, b in zip(ps, ps[1:]):
            if a.master == s.latch or b.master == s.latch:  # a run is abutted
                assert abs(a.x + sizes[a.master][0] - b.x) < 1e-6, (a, b)
            else:
                assert a.x + w_tap <= b.x + 1e-6
        for p in ps:  # runs of latches: at most run_max, tapcap left as drawn, right mirrored
            run = run + 1 if p.master == s.latch else 0
            assert run <= run_max
        taps = [p for p in ps if p.master == s.tapcap]
        assert [p.orient for p in taps] == (["MX", "R180"] if flip else ["R0", "MY"]) * (len(taps) // 2)
        for p in ps:  # on the site grid
            assert abs((p.x - s.core_area[0]) / s.site_w - round((p.x - s.core_area[0]) / s.site_w)) < 1e-6
            assert p.orient in (("MX", "R180") if flip else ("R0", "MY"))
    for i in range(s.n_latches - 1):  # the chain snakes: consecutive latches are neighbours
        a, b = lat[f"l{i}"], lat[f"l{i + 1}"]
        assert abs(a.x - b.x) <= w_lat + 2 * w_tap + 1e-6 and abs(a.y - b.y) <= s.site_h + 1e-6


def test_row_plan_refuses_overflow(tmp_path):
    from itsel.block import row_plan

    s = load_spec()
    with pytest.raises(ItselError, match="fits nowhere"):
        row_plan(s, {s.latch: (60.0, 5.04), s.tapcap: (0.48, 5.04)})
    with pytest.raises(ItselError, match="5.04 um high"):
        row_plan(s, {s.latch: (4.8, 3.78), s.tapcap: (0.48, 5.04)})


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
