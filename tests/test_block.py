"""Block flow, the cheap parts: spec, SDC written from it and parsed back,
the chain netlist check, the placement-gap check, the STA report parsers."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from itsel.block import (DEFAULT_SPEC, _worst_limit, check_chain_netlist, compare_sdc, load_spec,
                         narrow_gaps, run_chain, write_sdc)
from itsel.errors import ItselError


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
    assert {c.name: c.liberty for c in s.corners} == {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}
    assert s.derate_early < 1 < s.derate_late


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
    with pytest.raises(ItselError, match="dice_lat_x1: gds view not found"):
        run_chain(kit, {"dice_lat_x1": {}}, tmp_path / "run", DEFAULT_SPEC)
    lat = {}
    for k in ("gds", "lef", "cdl"):
        lat[k] = tmp_path / f"dice_lat_x1.{k}"
        lat[k].write_text("x")
    lat["lib"] = {"typ_1p20V_25C": tmp_path / "dice_lat_x1_typ_1p20V_25C.lib"}
    lat["lib"]["typ_1p20V_25C"].write_text("x")
    with pytest.raises(ItselError, match="Liberty for corner slow_1p08V_125C"):
        run_chain(kit, {"dice_lat_x1": lat}, tmp_path / "run", DEFAULT_SPEC)
    lat["lib"]["slow_1p08V_125C"] = lat["lib"]["typ_1p20V_25C"]
    with pytest.raises(ItselError, match="no entry for tapcap_x1"):
        run_chain(kit, {"dice_lat_x1": lat}, tmp_path / "run", DEFAULT_SPEC)


def _rows(plan):
    rows = {}
    for p in plan:
        rows.setdefault(p.y, []).append(p)
    return {y: sorted(ps, key=lambda p: p.x) for y, ps in rows.items()}


@pytest.mark.parametrize("w_lat,w_tap,run_max", [(4.8, 0.48, 4), (11.04, 0.48, 3), (11.52, 1.44, 3)])
def test_row_plan_abuts_and_snakes(w_lat, w_tap, run_max):
    from itsel.block import pdn_keepout, row_plan

    s = load_spec()
    sizes = {s.latch: (w_lat, 5.04), s.tapcap: (w_tap, 5.04)}
    keepout = pdn_keepout(s)
    assert len(keepout) == 1 and keepout[0][1] - keepout[0][0] > 2.2  # the TopMetal1 strap + halo
    plan = row_plan(s, sizes, keepout)
    lat = {p.inst: p for p in plan if p.master == s.latch}
    assert sorted(lat) == sorted(f"l{i}" for i in range(s.n_latches))
    for p in lat.values():  # no latch under the strap
        assert all(p.x >= k1 - 1e-6 or p.x + w_lat <= k0 + 1e-6 for k0, k1 in keepout), p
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
        row_plan(s, {s.latch: (11.52, 5.04), s.tapcap: (0.48, 5.04)}, ((20.0, 80.0),))
    with pytest.raises(ItselError, match="5.04 um high"):
        row_plan(s, {s.latch: (4.8, 3.78), s.tapcap: (0.48, 5.04)})


def test_under_straps():
    from itsel.block import under_straps

    sizes = {"dice_lat_x1": (4.8, 5.04), "tapcap_x1": (0.48, 5.04)}
    text = _def(0)  # latch a at 20.16..24.96, tapcap b right after it
    assert under_straps(text, sizes, "dice_lat_x1", ((24.96, 30.0),)) == []  # touching: allowed
    assert under_straps(text, sizes, "dice_lat_x1", ((24.95, 30.0),))  # 10 nm inside: refused
    assert under_straps(text, sizes, "dice_lat_x1", ((10.0, 20.17),))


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
