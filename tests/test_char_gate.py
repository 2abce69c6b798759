"""The build's characterization gate (itsel.libcheck.characterization_gate)
judges the Liberty it wrote: the tables' reach, every value finite with its
sign, every input capacitance inside its range, and every arc to an output
re-simulated at one point off the table's diagonal (5 % or 2 ps).

On the Liberty the main job built for dice_lat_x1 at typ (read, never
written): the intact one passes; each damaged copy (deliberate test bugs,
tests/cases/faults/char_gate.py) fails, and each change just inside a limit
passes.  The point is simulated once (module fixture) and given to every
case.  Its netlist removed or garbled is an error, never a pass.
"""
from __future__ import annotations

import pytest

from conftest import load_case

from itsel.cells import get_cell
from itsel.errors import ItselError
from itsel.libcheck import characterization_gate, check_point, resim_arcs_point
from itsel.views import liberty as L

CELL = "dice_lat_x1"
CORNER = "typ_1p20V_25C"
F = load_case("faults/char_gate.py")


@pytest.fixture(scope="module")
def built(kit, dice_build, tmp_path_factory):
    cell = get_cell(CELL)
    lib = L.read_liberty(dice_build / f"{CELL}_{CORNER}.lib")
    i, j = check_point(lib, cell)
    tab = next(t for t in lib.cell(CELL).pin(cell.pin_by_role("q")).timings
               if t.timing_type in ("rising_edge", "falling_edge")).tables["cell_rise"]
    run = tmp_path_factory.mktemp("char_gate")
    sim = resim_arcs_point(kit, dice_build / "pex" / f"{CELL}.pex.spice", cell, CORNER, run, tab.index_1[i],
                           tab.index_2[j])
    return cell, lib, sim, (i, j), dice_build / "pex" / f"{CELL}.pex.spice", run


def _gate(kit, built, lib):
    cell, _, sim, _, netlist, run = built
    return characterization_gate(kit, lib, netlist, cell, CORNER, run / "gate", sim=sim)


def test_the_built_liberty_passes(kit, built):
    ok, brief, probs = _gate(kit, built, built[1])
    assert ok and not probs, probs
    assert "re-simulated" in brief


def _pins(cell):
    return dict(cell=CELL, d=cell.pin_by_role("data"), g=cell.pin_by_role("enable"), q=cell.pin_by_role("q"))


CASES = {  # name -> (damage, must pass, words of the problem)
    "delay_nan": (F.delay_nan, False, "not a number"),
    "transition_zero_past": (F.transition(0.0), False, "<= 0"),
    "transition_tiny_inside": (F.transition(1e-6), True, ""),
    "capacitance_zero_past": (F.capacitance(0.0), False, "capacitance"),
    "rise_cap_above_its_range": (F.rise_cap_above_its_range, False, "rise_capacitance_range"),
    "leakage_negative_past": (F.leakage(-1e-3), False, "leakage"),
    "leakage_zero_inside": (F.leakage(0.0), True, ""),
    "slew_index_short": (F.slew_index_short, False, "index"),
    "transposed": (F.transposed, False, "re-simulated"),
    # 5 % of the larger of the two: over the re-simulated value the limit is 1 / 0.95 = 1.0526 x
    "check_value_5.4pc_over_past": (F.check_value(1.054), False, "re-simulated"),
    "check_value_5.2pc_over_inside": (F.check_value(1.052), True, ""),
    "check_value_5.1pc_under_past": (F.check_value(0.949), False, "re-simulated"),
    "check_value_4.9pc_under_inside": (F.check_value(0.951), True, ""),
}


@pytest.mark.parametrize("name", list(CASES))
def test_damaged_liberty(kit, built, name):
    cell, lib, sim, point, _, _ = built
    fn, passes, words = CASES[name]
    g, q = cell.pin_by_role("enable"), cell.pin_by_role("q")
    resim = sim[f"{g}->{q}.rise"]["delay"]
    assert 0.002 / 0.05 < resim, resim  # 5 % of it is over 2 ps: the relative limit is the one tried
    ok, brief, probs = _gate(kit, built, fn(lib, **_pins(cell), point=point, resim=resim))
    assert ok is passes, (name, brief, probs)
    if not passes:
        assert any(words in p for p in probs), (name, probs)


def test_the_netlist_removed_is_an_error(kit, built, tmp_path):
    cell, lib, _, _, netlist, _ = built
    gone = tmp_path / "gone.spice"
    with pytest.raises((ItselError, OSError)):
        characterization_gate(kit, lib, gone, cell, CORNER, tmp_path / "run")


def test_a_garbled_netlist_is_an_error(kit, built, tmp_path):
    """The netlist the gate re-simulates, cut in half (its subcircuit never ends): an error."""
    cell, lib, _, _, netlist, _ = built
    text = netlist.read_text()
    bad = tmp_path / netlist.name
    bad.write_text(text[: len(text) // 2])
    with pytest.raises(ItselError):
        characterization_gate(kit, lib, bad, cell, CORNER, tmp_path / "run")
