"""The build's kit DRC gate judges the cell beside the platform's rail via
stacks: itsel.build.kit_drc_runs (the gate's DRC runs, on given GDS files)
runs end-cap | cell | end-cap as it is and under a PDN strap (both in one kit
DRC run, each given the items of its own run: signoff.run_drc_many).  A clock pin
ending 5 nm nearer the row edge than the tech's CLOCK_END_Y fails the gate
(M3.b, only under the strap); the intact cell passes.  The damaged copy is
made by the deliberate test bug clock_pin_end (tests/cases/faults/layout.py).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest
from conftest import load_case

from itsel.build import kit_drc_runs


@pytest.fixture(scope="module")
def single(dice_build) -> tuple[Path, str]:
    """The build's end-cap | dice_lat_x1 | end-cap (read only)."""
    gds = sorted((dice_build / "context" / "single").glob("*.gds"))
    assert len(gds) == 1, gds
    return gds[0], gds[0].stem


def _clock_ends(gds: Path, top: str, tech) -> list[tuple[float, float]]:
    """(bottom, top) distance of every vertical clock-layer wire from the row edges."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    reg = db.Region(c.begin_shapes_rec(ly.find_layer(*tech.layers[tech.CLOCK_LAYER]))).merged()
    h = float(tech.CELL_HEIGHT)
    out = []
    for p in reg.each():
        b = p.bbox()
        if b.height() > b.width():
            out.append((round(b.bottom * ly.dbu, 4), round(h - b.top * ly.dbu, 4)))
    return out


def test_intact_pin_ends_at_the_limit(single, tech):
    ends = _clock_ends(*single, tech)
    assert ends and all(e == (tech.CLOCK_END_Y, tech.CLOCK_END_Y) for e in ends), ends


@pytest.mark.parametrize("damaged", [False, True], ids=["intact", "end_0.005_past_the_limit"])
def test_build_drc_gate_beside_the_rail_via_stacks(single, kit, tech, tmp_path, damaged):
    gds, top = single
    if damaged:
        faults = load_case("faults/layout.py")
        end = tech.CLOCK_END_Y - 0.005
        gds = tmp_path / "pin" / gds.name
        gds.parent.mkdir()
        faults.clock_pin_end(single[0], top, gds, end, tech)
        assert {e for e in _clock_ends(gds, top, tech)} == {(round(end, 4), round(end, 4))}
    dg = kit_drc_runs(kit, tech, (gds, top), tmp_path / "drc", jobs=2)
    assert set(dg.results) == {"single", "under_strap"}
    assert dg.kit_runs == 1  # both in one kit DRC run (signoff.run_drc_many)
    assert dg.results["single"].clean, dg.counts  # alone, the pin end is no violation
    if damaged:
        strap = dg.results["under_strap"].counts
        assert not dg.ok and strap.get("M3.b", 0) >= 1, dg.counts
        assert "under_strap" in dg.brief and "M3.b" in dg.brief
    else:
        assert dg.ok and dg.brief == "clean: single, under_strap", dg.counts


@pytest.mark.parametrize("end,shorts", [(None, 0), (0.0, 1), (0.10, 1), (0.105, 0)],
                         ids=["intact", "to_the_edge", "touching_the_pad", "5nm_clear_of_the_pad"])
def test_strap_shorts_a_pin_on_the_pads(single, tech, tmp_path, end, shorts):
    """A clock pin drawn onto the rail via stacks' pads merges with them: a
    short to the rail that no spacing rule sees in the under-strap copy; the
    gate counts it (layout.context.strap_shorts).  Touching the pad counts; a
    pin 5 nm clear of it does not (the kit's M3.b judges that one)."""
    from itsel.build import STRAP_SHORT
    from itsel.layout.context import strap_shorts

    gds, top = single
    if end is not None:
        faults = load_case("faults/layout.py")
        gds = tmp_path / "pin" / gds.name
        gds.parent.mkdir()
        faults.clock_pin_end(single[0], top, gds, end, tech)
    got = strap_shorts(gds, top, tech)
    assert got == ({tech.CLOCK_LAYER: shorts} if shorts else {}), got
    assert STRAP_SHORT == "short_to_rail_via_pad"
