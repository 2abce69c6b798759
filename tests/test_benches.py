"""The separate benches (benches/) and the Liberty cross-check (itsel.libcheck).

Holds deliberate test bugs: the damaged copies of the kit's Liberty made below
(each a change on a copy at test time) are planted faults, not product
behaviour.

* Comparator (no simulation): the kit's own Liberty of its latch compared with
  an 'ideal bench' made from itself passes; each damage (a delay halved or 6 %
  off, the timing sense flipped, the edge changed, rise and fall swapped, a
  setup halved or 12 % off, setup and hold swapped, capacitance, leakage,
  power and pulse width 12 % off, the slow Liberty for the typical one) fails
  and the same change just inside the tolerance passes; the range check
  passes the kit's tables and fails one point short of the kit's bounds.
* Bench figures: the benches' figures of the kit's latch on the kit's own
  netlist at typ, against which the kit's timing, pulse width, leakage and
  ranges are compared, and the slow Liberty (min for max) and a halved delay
  fail.  A test run does not simulate them: it reads them from the committed
  reference tests/cases/refs/bench_sg13g2_dlhq_1-typ_1p20V_25C.json
  (tests/cases/benches/figures.py), bound to the netlist's text, the cell's
  data, the corner's models, the bench code and the product code the benches
  run on.  When one of these changes the test fails (stale reference) and
  names the command that remakes it: the test run with --remake-refs and the
  reference's name, which runs the benches with ngspice and writes the file.
  The kit latch's pin capacitances and internal power do not agree with the
  benches: every failing row of those kinds is one of KIT_LATCH_MISSES (each
  still failing, with its reason; targets.json listed_misses, GAPS.md).
"""
from __future__ import annotations

import pytest

from conftest import load_case
from itsel import corners
from itsel.cells import get_kit_cell
from itsel.errors import ItselError
from itsel.libcheck import compare_bench, crosscheck, kit_bounds, parse_when, range_check
from itsel.views import liberty as L

KIT_CELL = "sg13g2_dlhq_1"
TYP = corners.TYP
SLOW = next(c.name for c in corners.CORNERS if c.section == "mos_ss")
syn = load_case("benches/synthetic.py")
figs = load_case("benches/figures.py")


@pytest.fixture(scope="module")
def kcell(kit):
    return get_kit_cell(KIT_CELL, kit)


@pytest.fixture(scope="module")
def klib(kit):
    return syn.only_cell(L.read_liberty(kit.stdcell_lib(TYP)), KIT_CELL)


@pytest.fixture(scope="module")
def klib_slow(kit):
    return syn.only_cell(L.read_liberty(kit.stdcell_lib(SLOW)), KIT_CELL)


@pytest.fixture(scope="module")
def ideal(klib, kcell):
    return syn.figures(klib, kcell, TYP)


def test_parse_when():
    assert parse_when("!D&GATE&!Q") == {"D": 0, "GATE": 1, "Q": 0}
    assert parse_when("(!GATE * Q)") == {"GATE": 0, "Q": 1}
    assert parse_when(None) == {} and parse_when("") == {}
    with pytest.raises(ItselError, match="conjunction"):
        parse_when("D | Q")


def test_ideal_bench_passes(klib, kcell, ideal):
    r = compare_bench(klib, ideal, kcell)
    assert r.ok, r.table()
    assert set(r.kinds) == {"fact", "delay", "constraint", "mpw", "cap", "leakage", "power"}


def _pins(cell):
    return cell.pin_by_role("data"), cell.pin_by_role("enable"), cell.pin_by_role("q")


def _arc(c, cell, role):
    d, g, q = _pins(cell)
    rel = {"data": d, "enable": g}[role]
    return next(t for t in c.pin(q).timings if t.related_pin == rel)


def _cons(c, cell, kind):
    d, g, _ = _pins(cell)
    return next(t for t in c.pin(d).timings if t.related_pin == g and t.timing_type.startswith(kind))


def _swap(t, a, b):
    t.tables[a], t.tables[b] = t.tables[b], t.tables[a]


def _swap_setup_hold(c, cell):
    s, h = _cons(c, cell, "setup"), _cons(c, cell, "hold")
    s.tables, h.tables = h.tables, s.tables


def _scale_caps(c, cell, f):
    d, g, _ = _pins(cell)
    for p in (c.pin(d), c.pin(g)):
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            setattr(p, a, getattr(p, a) * f)


def _scale_leak(c, f):
    c.cell_leakage_power *= f
    for s in c.leakage:
        s.value *= f


def _scale_power(c, cell, f):
    _, _, q = _pins(cell)
    for ip in c.pin(q).internal_power:
        syn.scale_table(ip.rise_power, f)
        syn.scale_table(ip.fall_power, f)


def _mpw(c, cell):
    _, g, _ = _pins(cell)
    return next(t for t in c.pin(g).timings if t.timing_type == "min_pulse_width").tables["rise_constraint"]


DAMAGES = {
    # name: (change, passes?, a failed row must mention (format with d, g, q))
    "delay_halved": (lambda c, k: syn.scale_table(_arc(c, k, "enable").tables["cell_rise"], 0.5), False,
                     "{q}<-{g}.cell_rise"),
    "delay_6pct_high": (lambda c, k: syn.scale_table(_arc(c, k, "data").tables["cell_fall"], 1.06), False,
                        "{q}<-{d}.cell_fall"),
    "delay_6pct_low": (lambda c, k: syn.scale_table(_arc(c, k, "data").tables["cell_fall"], 0.94), False,
                       "{q}<-{d}.cell_fall"),
    "delay_4pct_high": (lambda c, k: syn.scale_table(_arc(c, k, "data").tables["cell_fall"], 1.04), True, ""),
    "delay_4pct_low": (lambda c, k: syn.scale_table(_arc(c, k, "data").tables["cell_fall"], 0.96), True, ""),
    "sense_flipped": (lambda c, k: setattr(_arc(c, k, "data"), "timing_sense", "negative_unate"), False,
                      "timing_sense"),
    "edge_flipped": (lambda c, k: setattr(_arc(c, k, "enable"), "timing_type", "falling_edge"), False,
                     "timing_type"),
    "rise_fall_swapped_enable": (lambda c, k: (_swap(_arc(c, k, "enable"), "cell_rise", "cell_fall"),
                                               _swap(_arc(c, k, "enable"), "rise_transition", "fall_transition")),
                                 False, "{q}<-{g}."),
    "rise_fall_swapped_data": (lambda c, k: _swap(_arc(c, k, "data"), "cell_rise", "cell_fall"), False,
                               "{q}<-{d}.cell_"),
    "setup_halved": (lambda c, k: syn.scale_table(_cons(c, k, "setup").tables["rise_constraint"], 0.5), False,
                     "setup_falling.rise_constraint"),
    "setup_12pct_high": (lambda c, k: syn.scale_table(_cons(c, k, "setup").tables["rise_constraint"], 1.12),
                         False, "setup_falling.rise_constraint"),
    "setup_12pct_low": (lambda c, k: syn.scale_table(_cons(c, k, "setup").tables["rise_constraint"], 0.88),
                        False, "setup_falling.rise_constraint"),
    "setup_8pct_high": (lambda c, k: syn.scale_table(_cons(c, k, "setup").tables["rise_constraint"], 1.08),
                        True, ""),
    "setup_8pct_low": (lambda c, k: syn.scale_table(_cons(c, k, "setup").tables["rise_constraint"], 0.92),
                       True, ""),
    "setup_edge": (lambda c, k: setattr(_cons(c, k, "setup"), "timing_type", "setup_rising"), False, "setup"),
    "setup_hold_swapped": (_swap_setup_hold, False, "_constraint"),
    "cap_12pct_high": (lambda c, k: _scale_caps(c, k, 1.12), False, "capacitance"),
    "cap_12pct_low": (lambda c, k: _scale_caps(c, k, 0.88), False, "capacitance"),
    "cap_8pct_high": (lambda c, k: _scale_caps(c, k, 1.08), True, ""),
    "cap_8pct_low": (lambda c, k: _scale_caps(c, k, 0.92), True, ""),
    "leak_12pct_high": (lambda c, k: _scale_leak(c, 1.12), False, "leakage"),
    "leak_12pct_low": (lambda c, k: _scale_leak(c, 0.88), False, "cell_leakage_power"),
    "leak_8pct_high": (lambda c, k: _scale_leak(c, 1.08), True, ""),
    "leak_8pct_low": (lambda c, k: _scale_leak(c, 0.92), True, ""),
    "power_12pct_high": (lambda c, k: _scale_power(c, k, 1.12), False, "_power"),
    "power_12pct_low": (lambda c, k: _scale_power(c, k, 0.88), False, "_power"),
    "power_8pct_high": (lambda c, k: _scale_power(c, k, 1.08), True, ""),
    "power_8pct_low": (lambda c, k: _scale_power(c, k, 0.92), True, ""),
    "mpw_12pct_high": (lambda c, k: syn.scale_table(_mpw(c, k), 1.12), False, "min_pulse_width"),
    "mpw_12pct_low": (lambda c, k: syn.scale_table(_mpw(c, k), 0.88), False, "min_pulse_width"),
    "mpw_8pct_high": (lambda c, k: syn.scale_table(_mpw(c, k), 1.08), True, ""),
    "mpw_8pct_low": (lambda c, k: syn.scale_table(_mpw(c, k), 0.92), True, ""),
    "mpw_low_pulse": (lambda c, k: setattr(next(t for t in c.pin(_pins(k)[1]).timings
                                                if t.timing_type == "min_pulse_width"), "tables",
                                           {"fall_constraint": _mpw(c, k)}), False, "min_pulse_width arc"),
}


@pytest.mark.parametrize("name", list(DAMAGES))
def test_damage_caught_or_passed(name, klib, kcell, ideal):
    fn, passes, mention = DAMAGES[name]
    d, g, q = _pins(kcell)
    r = compare_bench(syn.damaged(klib, lambda c: fn(c, kcell)), ideal, kcell)
    assert r.ok is passes, f"{name}:\n{r.table()}"
    if not passes:
        m = mention.format(d=d, g=g, q=q)
        assert any(m in x.entry for x in r.failed), f"{name}: no failed row mentions {m!r}\n{r.table()}"


def test_min_for_max_caught(klib, klib_slow, kcell, ideal):
    """The slow Liberty against typical figures, and the typical Liberty
    against slow figures, fail; figures of one corner offered for another
    are refused."""
    r = compare_bench(klib_slow, ideal, kcell)
    assert not r.ok and any("cell_rise" in x.entry for x in r.failed), r.table()
    slow_fig = syn.figures(klib_slow, kcell, SLOW)
    r = compare_bench(klib, slow_fig, kcell)
    assert not r.ok and any("cell_fall" in x.entry for x in r.failed), r.table()
    with pytest.raises(ItselError, match="bench figures are for"):
        crosscheck(None, klib, None, kcell, SLOW, None, bench=ideal)


def test_pins_by_role(klib, kcell, ideal):
    """Figures measured with other pins in the roles are refused."""
    from dataclasses import replace

    swapped = replace(kcell, pins=tuple(replace(p, role={"data": "enable", "enable": "data"}.get(p.role, p.role))
                                        for p in kcell.pins))
    with pytest.raises(ItselError, match="bench figures are for pins"):
        compare_bench(klib, ideal, swapped)


def test_range_check(kit, klib, kcell):
    bounds = kit_bounds(kit, TYP)
    assert bounds == {"slew": (0.0186, 2.5074), "load": (0.001, 0.3)}
    assert range_check(klib, kcell, bounds).ok
    d, g, q = _pins(kcell)

    def delay_subset(keep1, keep2):
        def fn(c):
            for t in c.pin(q).timings:
                for k in list(t.tables):
                    t.tables[k] = syn.subset(t.tables[k], keep1, keep2)
        return fn

    def cons_subset(keep):
        def fn(c):
            for t in c.pin(d).timings:
                for k in list(t.tables):
                    t.tables[k] = syn.subset(t.tables[k], keep, keep)
        return fn

    cases = [
        ("delay 5 x 5 over the bounds", delay_subset([0, 1, 3, 5, 6], [0, 1, 3, 5, 6]), True),
        ("delay 4 x 4 over the bounds", delay_subset([0, 1, 5, 6], [0, 1, 5, 6]), False),
        ("delay slews to 1.263 only", delay_subset([0, 1, 2, 3, 4, 5], None), False),
        ("delay loads to 0.18 only", delay_subset(list(range(7)), [0, 1, 2, 3, 4, 5]), False),
        ("delay slews from 0.0966 only", delay_subset([1, 2, 3, 4, 5, 6], None), False),
        ("constraint 3 x 3 over the bounds", cons_subset([0, 2, 3]), True),
        ("constraint 2 x 2 over the bounds", cons_subset([0, 3]), False),
        ("constraint slews to 1.263 only", cons_subset([0, 1, 2]), False),
        ("max_transition 1.263", lambda c: setattr(c.pin(d), "max_transition", 1.263), False),
        ("max_capacitance 0.18", lambda c: setattr(c.pin(q), "max_capacitance", 0.18), False),
        ("max_capacitance missing", lambda c: setattr(c.pin(q), "max_capacitance", None), False),
    ]
    for label, fn, ok in cases:
        r = range_check(syn.damaged(klib, fn), kcell, bounds)
        assert r.ok is ok, f"{label}:\n{r.table()}"


# ---------------------------------------------------------------------------
# bench figures from the committed reference (simulated on the kit's own
# netlist: the kit's Liberty matches it, not a Magic extraction of the kit's
# GDS, whose delays are 15-22 % longer:
# tests/test_char_kit.py::test_extracted_kit_cell_is_slower)
# ---------------------------------------------------------------------------
@pytest.fixture
def kit_netlist_bench(kit, kcell, request, tmp_path_factory):
    """The benches' figures on the kit's own netlist of its latch (libs.ref
    spice), typ: the committed reference bench_sg13g2_dlhq_1-typ_1p20V_25C
    (tests/cases/benches/figures.py; remade with 2 ngspice runs at once)."""
    net = kit.stdcell / "spice" / "sg13g2_stdcell.spice"
    return figs.figures(request, kit, net, kcell, TYP, lambda: tmp_path_factory.mktemp("kit_net_bench"), jobs=2)


def test_kit_latch_timing_on_kit_netlist(kit, klib, klib_slow, kcell, kit_netlist_bench):
    """On the kit's own netlist the benches reproduce the kit's Liberty for the
    arcs' kind, every delay, transition, setup and hold (anchor and large end),
    the enable's pulse width (fastest edge and large end) and the leakage; the
    slow Liberty (min for max) and a halved delay fail against them."""
    bf = kit_netlist_bench
    r = crosscheck(kit, klib, None, kcell, TYP, None, bench=bf)
    part = r.of_kind("fact", "delay", "constraint", "mpw", "leakage", "range")
    assert part.ok and len(part.rows) > 60, part.table()
    # the large end is really large, the anchor near the kit's anchor
    d, g, q = _pins(kcell)
    s_a, c_a = bf.slews[f"{q}<-{g}.cell_rise"]
    s_l, c_l = bf.slews[f"{q}<-{g}.cell_rise@large"]
    assert 0.05 < s_a < 0.15 and c_a == pytest.approx(0.0234)
    assert 1.263 <= s_l <= 2.5074 and c_l == pytest.approx(0.3)
    assert 1.263 <= bf.slews[f"{d}<-{g}.setup_falling.rise_constraint@large"][1] <= 2.5074
    slow = compare_bench(klib_slow, bf, kcell).of_kind("delay")
    assert not slow.ok and len(slow.failed) >= 8, slow.table()
    dam = compare_bench(syn.damaged(klib, lambda c: syn.scale_table(_arc(c, kcell, "enable").tables["cell_rise"],
                                                                   0.5)), bf, kcell).of_kind("delay")
    assert [x.entry.split(" ")[0] for x in dam.failed] == [f"{q}<-{g}.cell_rise", f"{q}<-{g}.cell_rise@large"]


# rows of the kit latch's cross-check on its own netlist allowed to fail, by row kind, with the
# reason; each kind must still fail (a listed miss that passes is taken off the list)
KIT_LATCH_MISSES = {
    "cap": "the kit latch's D capacitance (2.28 fF; rise / fall 2.31 / 2.25) lies 14 % above the "
           "delay-equivalent capacitor the benches' fixed chain finds on the kit's schematic netlist (2.00; "
           "2.03 / 1.98 fF), GATE's rise (2.58 fF) 13 % above the bench's 2.28 and its fall (1.69 fF) 28 % "
           "below the bench's 2.33; the cause is not measured",
    "power": "the kit latch's internal power follows another convention than the benches' (the "
             "characterizer's: the supply energy less C_load VDD^2 for a rising output): Q's energies from "
             "GATE and D lie 19-42 % under the bench's (GATE rising Q at the large end 0.0121 against 0.0210 "
             "pJ), GATE's input-pin energies 32-60 % over, D's -32 % to +146 %; not resolved further",
}

# their failing rows by name (the entry before ' @ ' / ' when ', pins by role): asserted to be exactly these
KIT_LATCH_MISS_ENTRIES = {
    'cap': frozenset({
        '{data} capacitance',
        '{data} fall_capacitance',
        '{data} rise_capacitance',
        '{enable} fall_capacitance',
        '{enable} rise_capacitance',
    }),
    'power': frozenset({
        '{data}.fall_power@7',
        '{data}.fall_power@7@large',
        '{data}.rise_power@2',
        '{data}.rise_power@2@large',
        '{enable}.fall_power@1',
        '{enable}.fall_power@12',
        '{enable}.fall_power@12@large',
        '{enable}.fall_power@1@large',
        '{enable}.fall_power@6',
        '{enable}.fall_power@6@large',
        '{enable}.fall_power@9',
        '{enable}.fall_power@9@large',
        '{enable}.rise_power@10',
        '{enable}.rise_power@10@large',
        '{enable}.rise_power@13',
        '{enable}.rise_power@13@large',
        '{q} internal {q}<-{data}.fall_power',
        '{q} internal {q}<-{data}.fall_power@large',
        '{q} internal {q}<-{data}.rise_power@large',
        '{q} internal {q}<-{enable}.fall_power',
        '{q} internal {q}<-{enable}.fall_power@large',
        '{q} internal {q}<-{enable}.rise_power',
        '{q} internal {q}<-{enable}.rise_power@large',
    }),
}

def test_kit_latch_cap_and_power_on_kit_netlist(kit, klib, kcell, kit_netlist_bench):
    """The kit latch's capacitance and power rows against the benches on its own
    netlist: each failing row is of a kind KIT_LATCH_MISSES lists, each listed
    kind still fails, the failing rows are exactly those KIT_LATCH_MISS_ENTRIES
    names, and every pin's capacitance and both Q arcs' power are compared
    (rows exist for them)."""
    r = crosscheck(kit, klib, None, kcell, TYP, None, bench=kit_netlist_bench).of_kind("cap", "power")
    unlisted = [x for x in r.failed if x.kind not in KIT_LATCH_MISSES]
    assert not unlisted, r.table()
    assert {x.kind for x in r.failed} == set(KIT_LATCH_MISSES), f"listed misses that no longer miss:\n{r.table()}"
    assert set(KIT_LATCH_MISS_ENTRIES) == set(KIT_LATCH_MISSES)
    d, g, q = _pins(kcell)
    want = {e.format(data=d, enable=g, q=q) for es in KIT_LATCH_MISS_ENTRIES.values() for e in es}
    got = {x.entry.split(" @ ")[0].split(" when ")[0] for x in r.failed}
    assert got == want, f"failing rows not listed: {sorted(got - want)}; listed rows that pass: {sorted(want - got)}"
    names = " ".join(x.entry for x in r.rows)
    for want in (f"{d} capacitance", f"{g} rise_capacitance", f"{g} fall_capacitance", f"{q}<-{g}.rise_power",
                 f"{q}<-{d}.fall_power"):
        assert want in names, (want, r.table())


def test_listed_misses_are_the_gaps_rows():
    """Every case this file lets miss (KIT_LATCH_MISSES) is a row of
    targets.json's listed_misses with the same reason, and no row of this
    file's tests is listed there without a case here."""
    from itsel.kitfigures import load_targets

    t = "tests/test_benches.py::test_kit_latch_cap_and_power_on_kit_netlist"
    here = {(t, k, w) for k, w in KIT_LATCH_MISSES.items()}
    rows = {(x["test"], x["case"], x["why"]) for x in load_targets()["listed_misses"]["rows"]
            if x["test"].startswith("tests/test_benches.py::")}
    assert rows == here, rows ^ here
