"""The real cell's Liberty (from `itsel build dice_lat_x1`) against simulation.

Uses the fixture ``dice_build``: the Path of the build folder
build/dice_lat_x1 after a complete build (the lead's conftest provides it),
holding dice_lat_x1_<corner>.lib and pex/dice_lat_x1.pex.spice.
"""
from __future__ import annotations

import subprocess

import pytest

from conftest import REPO
from itsel.cells import get_cell
from itsel.libcheck import crosscheck, regen_check, resim_check

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


def _paths(dice_build, corner):
    return dice_build / f"dice_lat_x1_{corner}.lib", dice_build / "pex" / "dice_lat_x1.pex.spice"


@pytest.mark.parametrize("corner", CORNERS)
def test_build_liberty_reads_in_opensta(dice_build, corner, tmp_path):
    lib, _ = _paths(dice_build, corner)
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {lib}\nreport_lib_cell dice_lat_x1\nexit\n")
    p = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert "Error" not in out and "Warning" not in out and "Latch En to Q" in out, out


@pytest.mark.parametrize("corner", CORNERS)
def test_build_liberty_crosscheck(kit, dice_build, corner, tmp_path):
    lib, pex = _paths(dice_build, corner)
    r = crosscheck(kit, lib, pex, get_cell("dice_lat_x1"), corner, tmp_path, jobs=2)
    assert r.ok, r.table()


def test_build_liberty_resim(kit, dice_build, tmp_path):
    lib, pex = _paths(dice_build, "typ_1p20V_25C")
    r = resim_check(kit, lib, pex, get_cell("dice_lat_x1"), "typ_1p20V_25C", tmp_path)
    assert r.ok, r.table()


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_matches_build(dice_build, corner):
    committed = REPO / "lib" / f"dice_lat_x1_{corner}.lib"
    lib, _ = _paths(dice_build, corner)
    r = regen_check(committed, lib)
    assert r.ok, "\n".join(f"{x.entry}: committed {x.lib} build {x.bench}" for x in r.failed[:20])


@pytest.mark.parametrize("corner", CORNERS)
def test_build_liberty_has_mpw_and_verilog_width(dice_build, corner):
    """The built Liberty carries G's min pulse width (high) in the kit's form, a
    positive figure rising with G's slew, and the built Verilog model checks it."""
    from itsel.views import liberty as L

    lib, _ = _paths(dice_build, corner)
    t = L.read_liberty(lib).cell("dice_lat_x1").pin("G").timing("G", "min_pulse_width")
    tab = t.tables["rise_constraint"]
    assert list(t.tables) == ["rise_constraint"] and tab.index_2 is None and len(tab.index_1) == 3
    v = [r[0] for r in tab.values]
    assert 0.05 < v[0] < v[1] < v[2] < 2.0, v
    text = (dice_build / "dice_lat_x1.v").read_text()
    assert "$width(posedge G, " in text and "not written" not in text
