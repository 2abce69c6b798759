"""The real cell's Liberty (from `itsel build dice_lat_x1`) against simulation.

Uses the fixture ``dice_build``: the Path of the build folder
build/dice_lat_x1 after a complete build (tests/conftest.py provides it),
holding dice_lat_x1_<corner>.lib for every corner of itsel.corners and
pex/dice_lat_x1.pex.spice.  The independent benches run once per corner on
the build's netlist; the build's Liberty must agree with them (every entry
type, anchor and large end, ranges at the kit's bounds), and damaged copies
of it (a delay halved, a timing sense flipped, rise and fall swapped, a setup
halved, another corner's Liberty) must not.
"""
from __future__ import annotations

import copy
import subprocess

import pytest

from conftest import REPO
from itsel import corners
from itsel.cells import get_cell
from itsel.libcheck import bench_measure, crosscheck, regen_check, resim_check
from itsel.views import liberty as L

CELL = "dice_lat_x1"
CORNERS = corners.names()


def _paths(dice_build, corner):
    return dice_build / f"{CELL}_{corner}.lib", dice_build / "pex" / f"{CELL}.pex.spice"


@pytest.fixture(scope="module")
def cell():
    return get_cell(CELL)


@pytest.fixture(scope="module")
def benches(kit, dice_build, cell, tmp_path_factory):
    """corner -> the independent benches' figures on the build's netlist (run once)."""
    out = {}

    def get(corner):
        if corner not in out:
            _, pex = _paths(dice_build, corner)
            out[corner] = bench_measure(kit, pex, cell, corner, tmp_path_factory.mktemp(f"bench_{corner}"), jobs=2)
        return out[corner]
    return get


@pytest.mark.parametrize("corner", CORNERS)
def test_build_liberty_reads_in_opensta(dice_build, corner, tmp_path):
    lib, _ = _paths(dice_build, corner)
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {lib}\nreport_lib_cell {CELL}\nexit\n")
    p = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert "Error" not in out and "Warning" not in out and "Latch En to Q" in out, out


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


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_matches_build(dice_build, corner):
    committed = REPO / "lib" / f"{CELL}_{corner}.lib"
    lib, _ = _paths(dice_build, corner)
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
