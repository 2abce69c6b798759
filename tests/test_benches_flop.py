"""The separate benches (benches/) on flip-flops with an active-low clear,
and the Liberty cross-check of their entries (itsel.libcheck).

* Comparator (no simulation): the kit flop's own typ Liberty against an
  'ideal bench' made from itself passes with every entry type; the slow
  Liberty against those figures fails (min for max); figures measured with
  other pins in the roles are refused.
* The kit's sg13g2_dfrbp_1 on the kit's own schematic netlist, typ (the
  development check that the benches measure what the kit means): every
  row of the cross-check against the kit's typ Liberty within tolerance
  except the listed misses KIT_MISSES (each still missing, with its reason).
* The built dice_dffr_x1 (extracted netlist) against its own Liberty at typ
  and slow: every row within tolerance but the open ones of DICE_OPEN (each
  still failing, with its reason).
* Planted faults (tests/cases/benches/flop_faults.py, each a patch on a copy
  of the Liberty text): each must add a failing row that names the entry,
  against the simulated bench of the kit flop and of the built cell; faults
  the tolerance cannot see on a bench (a value within tolerance of the
  bench's) or on an entry that already misses there are listed with why.

The bench figures are not simulated in a test run: they are read from
committed references (tests/cases/benches/figures.py, tests/reference.py):
tests/cases/refs/bench_sg13g2_dfrbp_1-typ_1p20V_25C.json on the kit's
netlist, and bench_dice_dffr_x1-<corner>.json on the build's extraction, each
bound to the netlist as a circuit (its capacitors sorted: Magic writes them
in another order and under other names from one extraction to the next), the
cell's data, the corner's models, the bench code and the product code the
benches run on.  When one of these changes the tests that read it fail
(stale reference) and name the command that remakes it: a test run with
--remake-refs and the reference's name, which runs the benches with ngspice
and writes the file.
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import pytest

from conftest import load_case
from itsel import corners
from itsel.cells import get_cell, get_kit_cell
from itsel.errors import ItselError
from itsel.libcheck import compare_bench, crosscheck
from itsel.views import liberty as L

KIT_FLOP = "sg13g2_dfrbp_1"
MS_FLOP = "ms_dffr_x1"  # the guard-ringed reference flip-flop
TYP = corners.TYP
SLOW = next(c.name for c in corners.CORNERS if c.section == "mos_ss")
FAST = next(c.name for c in corners.CORNERS if c.section == "mos_ff")
syn = load_case("benches/synthetic.py")
faults = load_case("benches/flop_faults.py")
figs = load_case("benches/figures.py")

# rows of the kit flop's cross-check allowed to fail, by (row kind, pin role or None), with the reason;
# each must still fail somewhere (a listed miss that passes everywhere is taken off the list)
KIT_MISSES = {
    ("cap", "data"): "the kit's D capacitances (1.42/1.68 fF rise/fall) lie above the delay-equivalent capacitor "
                     "the kit's schematic netlist gives on the fixed chain (about 1.19/1.24 fF with the clear "
                     "released); the project's own characterizer finds the same (GAPS, Figures not yet met)",
    ("cap", "clear"): "the kit's RESET_B capacitances (5.21/5.07 fF) lie above what the kit's schematic netlist "
                      "loads the pin with (about 3.6/3.8 fF), as for the characterizer (GAPS, Figures not yet met)",
    ("power", None): "the kit flop's internal power follows another convention: its clock->Q and RESET_B->Q "
                     "energies grow by 0.74-0.75 pJ/pF of load (VDD^2/2) on both edges (the load's energy is "
                     "not taken out), the same event energy stands under Q and under Q_N (Q rise 0.03007, Q_N "
                     "fall 0.03009 pJ at 0.0186 ns, 1 fF), and its clock-pin energies split an edge pair "
                     "differently between rise and fall (with D, RESET_B, Q at 0, 1, 0: 0.0105 + 0.0104 pJ, the "
                     "bench 0.0070 + 0.0125 pJ, a sum 7 % apart); the benches use the characterizer's "
                     "convention (the supply energy less C_load VDD^2 for a rising output)",
}

# the failing rows of each listed miss, by name (the entry before ' @ ' / ' when ', pins by role): the
# test asserts that the kit flop's failing rows are exactly these
KIT_MISS_ENTRIES = {
    ('cap', 'data'): frozenset({
        '{data} capacitance',
        '{data} fall_capacitance',
        "{data} fall_capacitance_range holds the bench's fall edges",
        '{data} rise_capacitance',
    }),
    ('cap', 'clear'): frozenset({
        '{clear} capacitance',
        '{clear} fall_capacitance',
        "{clear} fall_capacitance_range holds the bench's fall edges",
        '{clear} rise_capacitance',
        "{clear} rise_capacitance_range holds the bench's rise edges",
    }),
    ('power', None): frozenset({
        '{clear}.fall_power@25',
        '{clear}.fall_power@25@large',
        '{clear}.rise_power@1',
        '{clear}.rise_power@18',
        '{clear}.rise_power@18@large',
        '{clear}.rise_power@1@large',
        '{clear}.rise_power@24',
        '{clear}.rise_power@24@large',
        '{clock}.fall_power@12',
        '{clock}.fall_power@12@large',
        '{clock}.fall_power@15',
        '{clock}.fall_power@15@large',
        '{clock}.fall_power@19',
        '{clock}.fall_power@19@large',
        '{clock}.fall_power@22',
        '{clock}.fall_power@22@large',
        '{clock}.fall_power@5',
        '{clock}.fall_power@5@large',
        '{clock}.fall_power@7',
        '{clock}.fall_power@7@large',
        '{clock}.rise_power@13',
        '{clock}.rise_power@13@large',
        '{clock}.rise_power@16',
        '{clock}.rise_power@16@large',
        '{clock}.rise_power@8',
        '{clock}.rise_power@8@large',
        '{data}.fall_power@17@large',
        '{data}.fall_power@26',
        '{data}.fall_power@26@large',
        '{data}.fall_power@4',
        '{data}.fall_power@4@large',
        '{data}.rise_power@2',
        '{data}.rise_power@20',
        '{data}.rise_power@20@large',
        '{data}.rise_power@2@large',
        '{data}.rise_power@9',
        '{data}.rise_power@9@large',
        '{q} internal {q}<-{clear}.fall_power',
        '{q} internal {q}<-{clear}.fall_power@large',
        '{q} internal {q}<-{clock}.fall_power',
        '{q} internal {q}<-{clock}.fall_power@large',
        '{q} internal {q}<-{clock}.rise_power',
        '{q} internal {q}<-{clock}.rise_power@large',
    }),
}

def _pins(cell) -> dict[str, str]:
    return {r: cell.pin_by_role(r) for r in ("data", "clock", "clear", "q")}


def _row_role(row, cell) -> str | None:
    """The role of the pin a row is about (its first word), or None."""
    first = row.entry.split(" ")[0].split("<-")[0].split(".")[0].rstrip(",")
    try:
        return cell.role_of(first)
    except ItselError:
        return None


def _miss_key(row, cell) -> tuple[str, str | None] | None:
    for kind, role in KIT_MISSES:
        if row.kind == kind and (role is None or _row_role(row, cell) == role):
            return kind, role
    return None


# ---------------------------------------------------------------------------
# the bench figures from their committed references (remade over figs.JOBS ngspice runs at once)
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def kcell(kit):
    return get_kit_cell(KIT_FLOP, kit)


@pytest.fixture(scope="module")
def kit_lib_text(kit):
    return {c: Path(kit.stdcell_lib(c)).read_text() for c in (TYP, SLOW, FAST)}


@pytest.fixture(scope="module")
def klib(kit):
    return syn.only_cell(L.read_liberty(kit.stdcell_lib(TYP)), KIT_FLOP)


@pytest.fixture
def kit_flop_bench(kit, kcell, request, tmp_path_factory):
    """The benches' figures on the kit's own schematic netlist of its flop,
    typ: the committed reference bench_sg13g2_dfrbp_1-typ_1p20V_25C
    (tests/cases/benches/figures.py; remade with about 270 ngspice runs,
    figs.JOBS at once)."""
    net = kit.stdcell / "spice" / "sg13g2_stdcell.spice"
    return figs.figures(request, kit, net, kcell, TYP, lambda: tmp_path_factory.mktemp("kit_flop_bench"),
                        jobs=figs.JOBS)


def _built_bench(kit, build: Path, request, tmp_path_factory, corner: str):
    """The benches' figures on a built flip-flop's extraction (build/<cell>/pex):
    the committed reference bench_<cell>-<corner>, bound to that netlist as a
    circuit (tests/reference.py: Magic writes its capacitors in another order
    from run to run) (tests/cases/benches/figures.py; remade with about 270
    ngspice runs, figs.JOBS at once)."""
    cell = get_cell(build.name)
    pex = build / "pex" / f"{cell.name}.pex.spice"
    return figs.figures(request, kit, pex, cell, corner, lambda: tmp_path_factory.mktemp(f"{cell.name}_{corner}"),
                        jobs=figs.JOBS)


@pytest.fixture
def dice_flop_bench(kit, flop_build, request, tmp_path_factory):
    """The benches on the built dice_dffr_x1 (extracted), typ."""
    return _built_bench(kit, flop_build, request, tmp_path_factory, TYP)


@pytest.fixture
def dice_flop_bench_slow(kit, flop_build, request, tmp_path_factory):
    """The same at the slow corner."""
    return _built_bench(kit, flop_build, request, tmp_path_factory, SLOW)


@pytest.fixture
def ms_flop_bench(kit, ms_build, request, tmp_path_factory):
    """The benches on the built reference flip-flop ms_dffr_x1 (extracted), typ."""
    return _built_bench(kit, ms_build, request, tmp_path_factory, TYP)


@pytest.fixture
def ms_flop_bench_slow(kit, ms_build, request, tmp_path_factory):
    """The same at the slow corner."""
    return _built_bench(kit, ms_build, request, tmp_path_factory, SLOW)


# ---------------------------------------------------------------------------
# the comparator (no simulation)
# ---------------------------------------------------------------------------
def test_flop_ideal_bench_passes(kit, klib, kcell):
    ideal = syn.figures_flop(klib, kcell, TYP)
    r = compare_bench(klib, ideal, kcell)
    assert r.ok, r.table()
    assert set(r.kinds) == {"fact", "delay", "constraint", "mpw", "cap", "leakage", "power"}
    # every new entry type has its rows
    p = _pins(kcell)
    for need in (f"{p['q']}<-{p['clock']}.cell_rise", f"{p['q']}<-{p['clear']}.cell_fall",
                 f"{p['data']}<-{p['clock']}.setup_rising.rise_constraint",
                 f"{p['data']}<-{p['clock']}.hold_rising.fall_constraint",
                 f"{p['clear']}<-{p['clock']}.recovery_rising.rise_constraint",
                 f"{p['clear']}<-{p['clock']}.removal_rising.rise_constraint",
                 f"{p['clock']}<-{p['clock']}.min_pulse_width.rise_constraint",
                 f"{p['clock']}<-{p['clock']}.min_pulse_width.fall_constraint",
                 f"{p['clear']}<-{p['clear']}.min_pulse_width.fall_constraint",
                 f"{p['clock']} rise_capacitance", f"{p['clear']} fall_capacitance_range"):
        assert any(x.entry.startswith(need) for x in r.rows), need
    # the slow Liberty (min for max) fails against typical figures
    slow = compare_bench(syn.only_cell(L.read_liberty(kit.stdcell_lib(SLOW)), KIT_FLOP), ideal, kcell)
    assert not slow.ok and {"delay", "constraint", "mpw"} <= {x.kind for x in slow.failed}, slow.table()


def test_flop_pins_by_role(klib, kcell):
    ideal = syn.figures_flop(klib, kcell, TYP)
    swapped = replace(kcell, pins=tuple(replace(p, role={"data": "clear", "clear": "data"}.get(p.role, p.role))
                                        for p in kcell.pins))
    with pytest.raises(ItselError, match="bench figures are for pins"):
        compare_bench(klib, ideal, swapped)


def test_faults_plant_and_change_the_text(kit_lib_text, kcell):
    """Every planted fault changes the text and leaves a Liberty the reader takes."""
    p = _pins(kcell)
    alt = {"slow": kit_lib_text[SLOW], "fast": kit_lib_text[FAST]}
    for name, (fn, other, _) in faults.FAULTS.items():
        out = fn(kit_lib_text[TYP], KIT_FLOP, p, alt.get(other))
        assert out != kit_lib_text[TYP], name
        assert fn.__doc__.startswith("Deliberate test bug"), name
        L.parse_liberty(out).cell(KIT_FLOP)


# ---------------------------------------------------------------------------
# the kit's flop on its own netlist (ngspice)
# ---------------------------------------------------------------------------
def test_kit_flop_on_kit_netlist(kit, kcell, kit_flop_bench):
    """Every row within tolerance but the listed misses; each listed miss
    still misses, its failing rows exactly those KIT_MISS_ENTRIES names; the
    anchor is near the kit's anchor, the large end large."""
    bf = kit_flop_bench
    r = crosscheck(kit, kit.stdcell_lib(TYP), None, kcell, TYP, None, bench=bf)
    unlisted = [x for x in r.failed if _miss_key(x, kcell) is None]
    assert not unlisted, "\n".join(f"{x.entry}: {x.lib} vs {x.bench}" for x in unlisted) + "\n" + r.table()
    missing = {k for k in KIT_MISSES if not any(_miss_key(x, kcell) == k for x in r.failed)}
    assert not missing, f"listed misses that no longer miss: {missing}"
    assert set(KIT_MISS_ENTRIES) == set(KIT_MISSES)
    p = _pins(kcell)
    want = {e.format(**p) for es in KIT_MISS_ENTRIES.values() for e in es}
    got = {_entry(x) for x in r.failed}
    assert got == want, f"failing rows not listed: {sorted(got - want)}; listed rows that pass: {sorted(want - got)}"
    agreed = [x for x in r.rows if x.ok]
    assert {"fact", "delay", "constraint", "mpw", "cap", "leakage", "range"} <= {x.kind for x in agreed}
    # clock->q 4 x 2 points, clear->q 2 x 2, setup/hold 4 x 2, recovery and removal 2 x 2, pulse widths 3 x 2
    assert len([x for x in agreed if x.kind in ("delay", "constraint", "mpw")]) == 30, r.table()
    p = _pins(kcell)
    s_a, c_a = bf.slews[f"{p['q']}<-{p['clock']}.cell_rise"]
    s_l, c_l = bf.slews[f"{p['q']}<-{p['clock']}.cell_rise@large"]
    assert 0.05 < s_a < 0.15 and c_a == pytest.approx(0.0234)
    assert 1.263 <= s_l <= 2.5074 and c_l == pytest.approx(0.3)
    assert bf.slews[f"{p['clock']}<-{p['clock']}.min_pulse_width.rise_constraint"][0] < 0.05


# ---------------------------------------------------------------------------
# the built cell (ngspice)
# ---------------------------------------------------------------------------
# input-pin energies of the flop bench's events (role, edge, slot) in states for which the built
# Liberty has no when-group of that pin: STA takes the pin's default group there, the mean of the
# characterizer's events (its sequence never moves the clock with the clear low nor lets it fall with D
# and Q at 0, never moves the data with the clock high and the clear low, never releases the clear with
# the clock high and D at 0): at typ 4.5-6.9 x the bench's energy of the clock falls and the data fall
# (clock fall with D, RESET_B, Q at 0, 1, 0: 0.0965 pJ against 0.0214 pJ), of the other sign for the
# clear's release (0.0575 against -0.0128 pJ), 0.8 fJ off for the clock rise (-0.0027 against -0.0019 pJ)
UNCOVERED_PASSIVE = (("clock", "fall", 7), ("clock", "fall", 15), ("clock", "fall", 19), ("clock", "rise", 16),
                     ("data", "fall", 17), ("clear", "rise", 18))
# rows of the built cell's cross-check that fail, per corner (the entry before ' @ ' / ' when '), with why
DICE_OPEN = {
    TYP: {"uncovered passive": "input-pin energies in states without a when-group (UNCOVERED_PASSIVE)",
          "{clock}<-{clock}.min_pulse_width.fall_constraint@large":
              "the characterizer's clock-low width at the large end, 2.1737 ns at 1.472 ns, is 10.01 % under the "
              "bench's 2.4156 ns under its full-swing pulse, the kit's convention (its flop: about slew / 0.6); "
              "with the trials walked to their state it was 2.1740 ns, 9.999 % under (the trials start in their "
              "state since, README: the figure moved by 0.03 %, within the 1 % of the Liberty's own comparison; "
              "2.1733 ns, 10.03 %, before the searches started from their seeds)"},
    SLOW: {"uncovered passive": "input-pin energies in states without a when-group (UNCOVERED_PASSIVE)",
           # the clock-high width at the large end (3.4863 ns at 2.198 ns against the bench's 3.8734 ns
           # under its full-swing pulse) is 9.995 % under, inside the 10 %, since the searches start from
           # their seeds; it was 10.005 % under before (3.486 ns), a listed miss then: both within the
           # search's 1 ps resolution of the limit (README, Tests)
           },
}


def _entry(row) -> str:
    return row.entry.split(" @ ")[0].split(" when ")[0]


def _open_entries(cell, corner: str, table: dict | None = None) -> set[str]:
    p = _pins(cell)
    out = set()
    for key in (DICE_OPEN if table is None else table)[corner]:
        if key == "uncovered passive":
            out |= {f"{p[r]}.{e}_power@{k}{sfx}" for r, e, k in UNCOVERED_PASSIVE for sfx in ("", "@large")}
        else:
            out.add(key.format(**p))
    return out


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_dice_flop_built(kit, flop_build, corner, request):
    """The built cell's Liberty against the benches on its extracted netlist:
    every row within tolerance but the open ones of DICE_OPEN, each of which
    still fails."""
    cell = get_cell("dice_dffr_x1")
    bf = request.getfixturevalue({TYP: "dice_flop_bench", SLOW: "dice_flop_bench_slow"}[corner])
    r = crosscheck(kit, flop_build / f"dice_dffr_x1_{corner}.lib", None, cell, corner, None, bench=bf)
    assert {"fact", "delay", "constraint", "mpw", "cap", "leakage", "power", "range"} <= set(r.kinds)
    assert {_entry(x) for x in r.failed} == _open_entries(cell, corner), r.table()


# rows of the reference flip-flop's cross-check that fail, per corner, with why (as DICE_OPEN)
MS_OPEN = {
    TYP: {"uncovered passive": "input-pin energies in states without a when-group (UNCOVERED_PASSIVE)",
          "{clock}<-{clock}.min_pulse_width.fall_constraint@large":
              "the characterizer's clock-low width at the large end, 2.111 ns at 1.424 ns, is 10.2 % under the "
              "bench's 2.351 ns under its full-swing pulse, the kit's convention (as dice_dffr_x1's, DICE_OPEN)",
          "{clear}<-{clear}.min_pulse_width.fall_constraint@large":
              "the characterizer's clear-low width at the large end, 2.177 ns at 1.476 ns, is 10.1 % under the "
              "bench's 2.422 ns under its full-swing pulse, the kit's convention (as the clock's)"},
    SLOW: {"uncovered passive": "input-pin energies in states without a when-group (UNCOVERED_PASSIVE)"},
}


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_ms_flop_built(kit, ms_build, corner, request):
    """The built reference flip-flop's Liberty against the benches on its
    extracted netlist: every row within tolerance but the open ones of
    MS_OPEN, each of which still fails."""
    cell = get_cell(MS_FLOP)
    bf = request.getfixturevalue({TYP: "ms_flop_bench", SLOW: "ms_flop_bench_slow"}[corner])
    r = crosscheck(kit, ms_build / f"{MS_FLOP}_{corner}.lib", None, cell, corner, None, bench=bf)
    assert {"fact", "delay", "constraint", "mpw", "cap", "leakage", "power", "range"} <= set(r.kinds)
    assert {_entry(x) for x in r.failed} == _open_entries(cell, corner, MS_OPEN), r.table()


# ---------------------------------------------------------------------------
# planted faults
# ---------------------------------------------------------------------------
# faults a bench cannot see: name -> why (asserted: the fault adds no failing row)
KIT_NOT_CAUGHT = {
    "setup_rise_fall_swapped": "the kit's setup rise and fall tables differ by under 10 ps at the benches' "
                               "points (0.121 / 0.119 ns at the anchor, 0.251 / 0.256 ns at the large end)",
    "clock_cap_min_for_max": "the kit's CLK ranges start within 0.2 fF (the absolute tolerance) of the bench's "
                             "edges (rise 2.72 fF vs 2.74-2.75 fF, fall 2.54 fF vs 2.65 fF)",
    "clear_cap_x2": "RESET_B's capacitances already miss on the kit (KIT_MISSES)",
    "clear_cap_rise_fall_swapped": "RESET_B's capacitances already miss on the kit (KIT_MISSES)",
    "clear_cap_min_for_max": "RESET_B's capacitances already miss on the kit (KIT_MISSES)",
}
DICE_NOT_CAUGHT = {
    "setup_rise_fall_swapped": "dice_dffr_x1's setup rise and fall tables differ by under 10 % at the benches' "
                               "points (0.518 / 0.532 ns at the anchor, 0.707 / 0.772 ns at the large end): "
                               "swapped, each stays within 10 % of the bench's (0.518 / 0.532, 0.745 / 0.788 ns)",
    "clock_cap_rise_fall_swapped": "its CLK rise and fall capacitances differ by 6 % (13.8 / 14.6 fF)",
    "clock_cap_min_for_max": "its CLK ranges start 9 % and 8 % under the values (12.6 / 13.5 fF against "
                             "13.8 / 14.6 fF; the bench's edges 13.8-13.9 / 14.8 fF)",
    "clear_cap_rise_fall_swapped": "its RESET_B rise and fall capacitances differ by 5 % (23.1 / 22.0 fF)",
    "clear_cap_min_for_max": "its RESET_B ranges start 7 % and 6 % under the values (21.5 / 20.8 fF against "
                             "23.1 / 22.0 fF; the bench's edges 22.8-22.9 / 22.0-22.1 fF)",
}


def _fault_rows(kit, cell, text: str, name: str, bench, tmp_path) -> list:
    path = tmp_path / f"{name}.lib"
    path.write_text(text)
    return crosscheck(kit, path, None, cell, TYP, None, bench=bench).failed


def _check_fault(kit, cell, name, lib_texts, bench, base_failed, not_caught, tmp_path):
    fn, other, mention = faults.FAULTS[name]
    p = _pins(cell)
    text = fn(lib_texts[TYP], cell.name, p, lib_texts.get({"slow": SLOW, "fast": FAST}.get(other)))
    base = {x.entry for x in base_failed}
    new = [x for x in _fault_rows(kit, cell, text, name, bench, tmp_path) if x.entry not in base]
    if name in not_caught:
        assert not new, f"{name} is listed as not caught ({not_caught[name]}) but is:\n" + \
            "\n".join(f"{x.entry}: {x.lib} vs {x.bench}" for x in new)
        return
    m = mention.format(**p)
    assert any(m in x.entry for x in new), f"{name} not caught (no new failing row names {m!r}); new rows: " + \
        "\n".join(f"{x.entry}: {x.lib} vs {x.bench}" for x in new)


@pytest.mark.parametrize("name", list(faults.FAULTS))
def test_fault_caught_on_kit_flop(kit, kcell, kit_lib_text, kit_flop_bench, name, tmp_path):
    base = crosscheck(kit, kit.stdcell_lib(TYP), None, kcell, TYP, None, bench=kit_flop_bench).failed
    _check_fault(kit, kcell, name, kit_lib_text, kit_flop_bench, base, KIT_NOT_CAUGHT, tmp_path)


@pytest.mark.parametrize("name", list(faults.FAULTS))
def test_fault_caught_on_dice_flop(kit, flop_build, dice_flop_bench, name, tmp_path):
    cell = get_cell("dice_dffr_x1")
    texts = {c: (flop_build / f"dice_dffr_x1_{c}.lib").read_text() for c in (TYP, SLOW, FAST)}
    base = crosscheck(kit, flop_build / f"dice_dffr_x1_{TYP}.lib", None, cell, TYP, None,
                      bench=dice_flop_bench).failed
    _check_fault(kit, cell, name, texts, dice_flop_bench, base, DICE_NOT_CAUGHT, tmp_path)


MS_NOT_CAUGHT = {
    "clock_cap_rise_fall_swapped": "its CLK rise and fall capacitances differ by 5 % (7.58 / 7.99 fF): swapped, each "
                                   "stays within 10 % of the bench's (7.40 / 7.94 fF)",
    "clear_cap_rise_fall_swapped": "its RESET_B rise and fall capacitances differ by 4 % (12.04 / 11.60 fF): swapped,"
                                   " each stays within 10 % of the bench's (11.73 / 11.43 fF)",
    "clear_cap_min_for_max": "its RESET_B ranges start 9 % and 8 % under the values (10.98 / 10.70 fF against 12.04 /"
                             " 11.60 fF), within 10 % of the bench's 11.73 / 11.43 fF",
}


@pytest.mark.parametrize("name", list(faults.FAULTS))
def test_fault_caught_on_ms_flop(kit, ms_build, ms_flop_bench, name, tmp_path):
    cell = get_cell(MS_FLOP)
    texts = {c: (ms_build / f"{MS_FLOP}_{c}.lib").read_text() for c in (TYP, SLOW, FAST)}
    base = crosscheck(kit, ms_build / f"{MS_FLOP}_{TYP}.lib", None, cell, TYP, None, bench=ms_flop_bench).failed
    _check_fault(kit, cell, name, texts, ms_flop_bench, base, MS_NOT_CAUGHT, tmp_path)


def test_recovery_halved_caught_at_both_points(kit, kcell, kit_lib_text, kit_flop_bench, tmp_path):
    """A Liberty recovery value halved fails against the re-simulation at
    the anchor and at the large end."""
    p = _pins(kcell)
    text = faults.recovery_halved(kit_lib_text[TYP], KIT_FLOP, p)
    failed = _fault_rows(kit, kcell, text, "recovery_halved", kit_flop_bench, tmp_path)
    rec = sorted(x.entry.split(" @ ")[0] for x in failed if ".recovery_rising." in x.entry)
    key = f"{p['clear']}<-{p['clock']}.recovery_rising.rise_constraint"
    assert rec == [key, key + "@large"], rec



def test_listed_misses_are_the_gaps_rows():
    """Every case this file lets miss (KIT_MISSES, DICE_OPEN, KIT_NOT_CAUGHT,
    DICE_NOT_CAUGHT) is a row of targets.json's listed_misses with the same
    reason, and no row of this file's tests is listed there without a case
    here; the rows are GAPS.md rows (itsel report --gaps)."""
    from itsel.kitfigures import load_targets
    from itsel.report import listed_miss_lines

    T = "tests/test_benches_flop.py::"
    here = {(T + "test_kit_flop_on_kit_netlist", f"{k} {r or 'all'}", w) for (k, r), w in KIT_MISSES.items()}
    here |= {(T + f"test_dice_flop_built[{c}]", k, w) for c, d in DICE_OPEN.items() for k, w in d.items()}
    here |= {(T + "test_fault_caught_on_kit_flop", k, w) for k, w in KIT_NOT_CAUGHT.items()}
    here |= {(T + "test_fault_caught_on_dice_flop", k, w) for k, w in DICE_NOT_CAUGHT.items()}
    here |= {(T + f"test_ms_flop_built[{c}]", k, w) for c, d in MS_OPEN.items() for k, w in d.items()}
    here |= {(T + "test_fault_caught_on_ms_flop", k, w) for k, w in MS_NOT_CAUGHT.items()}
    rows = {(r["test"], r["case"], r["why"]) for r in load_targets()["listed_misses"]["rows"]
            if r["test"].startswith(T)}
    assert rows == here, (rows ^ here)
    gaps = (Path(__file__).resolve().parents[1] / "GAPS.md").read_text()
    assert all(line in gaps for line in listed_miss_lines())
