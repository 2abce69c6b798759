"""The real cells' Liberty (from `itsel build dice_lat_x1` and `itsel build
dice_dffr_x1`) against simulation and the committed lib/.

Holds deliberate test bugs: the damaged copies of the built Liberty made
below (_damage, each a change on a copy at test time) are planted faults,
not product behaviour.

Uses the fixtures ``dice_build`` and ``flop_build``: the Path of the build
folder build/<cell> after a complete build (tests/conftest.py provides them),
holding <cell>_<corner>.lib for every corner of itsel.corners and
pex/<cell>.pex.spice.  The latch's cross-check is here; the flip-flop's is in
tests/test_benches_flop.py.  The separate benches' figures on the build's
netlist, per corner, are committed references (bench_dice_lat_x1-<corner>,
tests/cases/benches/figures.py, bound to that netlist as a circuit and to the
bench code: a stale one fails and names the command that remakes it); the
build's Liberty must agree with them (every entry
type, anchor and large end, ranges at the kit's bounds), and damaged copies
of it (a delay halved, a timing sense flipped, rise and fall swapped, a setup
halved, another corner's Liberty) must not.
"""
from __future__ import annotations

import copy
import subprocess

import pytest

from conftest import REPO, load_case
from itsel import corners
from itsel.cells import get_cell
from itsel.libcheck import crosscheck, regen_check, resim_check
from itsel.views import liberty as L

figs = load_case("benches/figures.py")

CELL = "dice_lat_x1"
CORNERS = corners.names()


def _paths(dice_build, corner):
    return dice_build / f"{CELL}_{corner}.lib", dice_build / "pex" / f"{CELL}.pex.spice"


@pytest.fixture(scope="module")
def cell():
    return get_cell(CELL)


@pytest.fixture
def benches(kit, dice_build, cell, request, tmp_path_factory):
    """corner -> the separate benches' figures on the build's netlist: the
    committed reference bench_dice_lat_x1-<corner> (tests/cases/benches/figures.py),
    bound to that netlist as a circuit (tests/reference.py)."""
    def get(corner):
        _, pex = _paths(dice_build, corner)
        return figs.figures(request, kit, pex, cell, corner, lambda: tmp_path_factory.mktemp(f"bench_{corner}"),
                            jobs=2)
    return get


# cell -> (fixture of its build, what OpenSTA's report_lib_cell shows of its edge arc)
BUILT = {CELL: ("dice_build", "Latch En to Q"), "dice_dffr_x1": ("flop_build", "Reg Clk to Q"),
         "ms_dffr_x1": ("ms_build", "Reg Clk to Q")}
CELL_PARAMS = [CELL, pytest.param("dice_dffr_x1", marks=pytest.mark.late),  # the flops' builds: late phase
               pytest.param("ms_dffr_x1", marks=pytest.mark.late)]


@pytest.mark.parametrize("name", CELL_PARAMS)
@pytest.mark.parametrize("corner", CORNERS)
def test_build_liberty_reads_in_opensta(name, corner, request, tmp_path):
    fixture, arc = BUILT[name]
    lib = request.getfixturevalue(fixture) / f"{name}_{corner}.lib"
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {lib}\nreport_lib_cell {name}\nexit\n")
    p = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert "Error" not in out and "Warning" not in out and arc in out, out


def _open_rows(corner):
    """The cross-check rows targets.json lists as not met yet (GAPS.md rows)."""
    from itsel.kitfigures import load_targets

    return {r["entry"]: r for r in (load_targets().get("crosscheck_open") or {}).get("rows", [])
            if r["cell"] == CELL and r["corner"] == corner}


@pytest.mark.parametrize("corner", CORNERS)
def test_build_liberty_crosscheck(kit, dice_build, cell, benches, corner):
    """Every row within its tolerance, except exactly the rows GAPS.md lists
    as open (targets.json crosscheck_open): a listed row must still fail with
    the values listed (2 %), an unlisted one must pass."""
    lib, pex = _paths(dice_build, corner)
    r = crosscheck(kit, lib, pex, cell, corner, None, bench=benches(corner))
    failing = {row.entry.split(" @ ")[0]: row for row in r.rows if not row.ok}
    listed = _open_rows(corner)
    assert set(failing) == set(listed), r.table()
    for entry, want in listed.items():
        got = failing[entry]
        assert got.lib == pytest.approx(want["liberty"], rel=0.02), (entry, got)
        assert got.bench == pytest.approx(want["bench"], rel=0.02), (entry, got)


def test_open_crosscheck_rows_are_gaps_rows():
    """Each open cross-check row is a row of the committed GAPS.md."""
    from itsel.report import crosscheck_gap_rows

    gaps = (REPO / "GAPS.md").read_text()
    rows = crosscheck_gap_rows()
    assert all(g.markdown() in gaps for g in rows)


def _damage(lib_path, fn) -> L.Library:
    lib = copy.deepcopy(L.read_liberty(lib_path))
    fn(lib.cell(CELL))
    return lib


def _arc(c, cell, role):
    q = c.pin(cell.pin_by_role("q"))
    return next(t for t in q.timings if t.related_pin == cell.pin_by_role(role))


def _scale(tab, f):
    tab.values = [[v * f for v in row] for row in tab.values]


def _swap(t, a, b):
    t.tables[a], t.tables[b] = t.tables[b], t.tables[a]


DAMAGES = {
    "delay_halved": (lambda c, k: _scale(_arc(c, k, "enable").tables["cell_rise"], 0.5), "cell_rise"),
    "sense_flipped": (lambda c, k: setattr(_arc(c, k, "data"), "timing_sense", "negative_unate"), "timing_sense"),
    "rise_fall_swapped": (lambda c, k: (_swap(_arc(c, k, "enable"), "cell_rise", "cell_fall"),
                                        _swap(_arc(c, k, "enable"), "rise_transition", "fall_transition")),
                          "<-"),
    "setup_halved": (lambda c, k: _scale(next(t for t in c.pin(k.pin_by_role("data")).timings
                                              if t.timing_type.startswith("setup")).tables["rise_constraint"], 0.5),
                     "setup_"),
}


@pytest.mark.parametrize("name", list(DAMAGES))
def test_build_liberty_damage_caught(kit, dice_build, cell, benches, name):
    fn, mention = DAMAGES[name]
    lib, pex = _paths(dice_build, corners.TYP)
    r = crosscheck(kit, _damage(lib, lambda c: fn(c, cell)), pex, cell, corners.TYP, None, bench=benches(corners.TYP))
    assert not r.ok and any(mention in x.entry for x in r.failed), f"{name} not caught:\n{r.table()}"


@pytest.mark.parametrize("corner", [c for c in CORNERS if c != corners.TYP])
def test_build_liberty_other_corner_caught(kit, dice_build, cell, benches, corner):
    """min for max: another corner's Liberty against the typical benches fails."""
    lib, pex = _paths(dice_build, corner)
    r = crosscheck(kit, lib, pex, cell, corners.TYP, None, bench=benches(corners.TYP))
    assert not r.ok and any(x.kind == "delay" for x in r.failed), r.table()


def test_build_liberty_resim(kit, dice_build, cell, tmp_path):
    lib, pex = _paths(dice_build, corners.TYP)
    r = resim_check(kit, lib, pex, cell, corners.TYP, tmp_path)
    assert r.ok, r.table()


@pytest.mark.parametrize("name", CELL_PARAMS)
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_matches_build(name, corner, request):
    committed = REPO / "lib" / f"{name}_{corner}.lib"
    lib = request.getfixturevalue(BUILT[name][0]) / f"{name}_{corner}.lib"
    r = regen_check(committed, lib)
    assert r.ok, "\n".join(f"{x.entry}: committed {x.lib} build {x.bench}" for x in r.failed[:20])


@pytest.mark.parametrize("corner", CORNERS)
def test_build_liberty_has_mpw_and_verilog_width(dice_build, cell, corner):
    """The built Liberty carries the enable's min pulse width (high) in the
    kit's form, a positive figure rising with the enable's slew over the kit's
    slew range (at most the full-swing triangle's width, slew / 0.6, plus 20 %
    at the largest slew), and the built Verilog model checks it."""
    lib, _ = _paths(dice_build, corner)
    g = cell.pin_by_role("enable")
    t = L.read_liberty(lib).cell(CELL).pin(g).timing(g, "min_pulse_width")
    tab = t.tables["rise_constraint"]
    assert list(t.tables) == ["rise_constraint"] and tab.index_2 is None and len(tab.index_1) >= 3
    v = [r[0] for r in tab.values]
    assert 0.05 < v[0] and all(a < b for a, b in zip(v, v[1:])), v
    assert v[-1] < 1.2 * tab.index_1[-1] / 0.6, v
    text = (dice_build / f"{CELL}.v").read_text()
    assert f"$width(posedge {g}, " in text and "not written" not in text


@pytest.mark.parametrize("corner", CORNERS)
def test_flop_liberty_has_pulse_widths_and_verilog_width(flop_build, corner):
    """The built flip-flop's Liberty carries min_pulse_width of the clock high
    and low and of the clear low in the kit's form (1-D over the constraint
    slews, positive, at most the full-swing triangle plus 20 % at the largest
    slew), and the built Verilog model checks each ($width)."""
    cell = get_cell("dice_dffr_x1")
    lc = L.read_liberty(flop_build / f"dice_dffr_x1_{corner}.lib").cell("dice_dffr_x1")
    clk, clr = cell.pin_by_role("clock"), cell.pin_by_role("clear")
    text = (flop_build / "dice_dffr_x1.v").read_text()
    for pin, tables, edges in ((clk, ["rise_constraint", "fall_constraint"], ["posedge", "negedge"]),
                               (clr, ["fall_constraint"], ["negedge"])):
        t = lc.pin(pin).timing(pin, "min_pulse_width")
        assert sorted(t.tables) == sorted(tables), (pin, list(t.tables))
        for name in tables:
            tab = t.tables[name]
            assert tab.index_2 is None and len(tab.index_1) >= 3
            v = [r[0] for r in tab.values]
            assert all(x > 0 for x in v) and v[-1] < 1.2 * tab.index_1[-1] / 0.6, (pin, name, v)
        for e in edges:
            assert f"$width({e} {pin}, " in text, (pin, e)
    assert "not written" not in text


def _flop_sim_from(lib_cell, cell, i, j):
    """The re-simulation's figures as the Liberty itself states them at (i, j):
    an ideal bench for resim_arcs_check (no simulation)."""
    q = cell.pin_by_role("q")
    out = {}
    for t in lib_cell.pin(q).timings:
        for e in ("rise", "fall"):
            if f"cell_{e}" in t.tables:
                out[f"{t.related_pin}->{q}.{e}"] = {"delay": t.tables[f"cell_{e}"].values[i][j],
                                                    "out_slew": t.tables[f"{e}_transition"].values[i][j]}
    return out


FLOP_RESIM_DAMAGES = {  # deliberate test bugs on a copy of the built Liberty
    "clock_delay_x2": lambda c, k: _scale(_arc(c, k, "clock").tables["cell_fall"], 2.0),
    "clock_rise_fall_swapped": lambda c, k: _swap(_arc(c, k, "clock"), "cell_rise", "cell_fall"),
    "clear_transition_halved": lambda c, k: _scale(_arc(c, k, "clear").tables["fall_transition"], 0.5),
    "clear_arc_missing": lambda c, k: c.pin(k.pin_by_role("q")).timings.remove(_arc(c, k, "clear")),
}


@pytest.mark.late
@pytest.mark.parametrize("name", [None] + list(FLOP_RESIM_DAMAGES))
def test_flop_resim_check_catches_damaged_copies(flop_build, name, tmp_path):
    """resim_arcs_check against figures that are the built Liberty's own at the
    middle point: the intact copy passes, each damaged one fails."""
    from itsel.libcheck import resim_arcs_check

    cell = get_cell("dice_dffr_x1")
    path = flop_build / f"dice_dffr_x1_{corners.TYP}.lib"
    lib = copy.deepcopy(L.read_liberty(path))
    lc = lib.cell("dice_dffr_x1")
    tab = _arc(lc, cell, "clock").tables["cell_rise"]
    i, j = len(tab.index_1) // 2, len(tab.index_2) // 2
    sim = _flop_sim_from(lc, cell, i, j)
    if name:
        FLOP_RESIM_DAMAGES[name](lc, cell)
    r = resim_arcs_check(None, lib, None, cell, corners.TYP, tmp_path, sim=sim)
    assert r.ok == (name is None), r.table()
