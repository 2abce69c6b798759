"""The seed records (itsel.char.seeds): what does not parse is an error, a
cell without one starts from nothing, and each storage cell of the release
has its committed seeds at every corner it is characterized at (without
them its build still passes, only slower: this test says so).  A driver's
seed that misses its slew falls back to a calibration without it; any other
failure of the seeded run is raised (the stand-in calibrations below are
deliberate test bugs)."""
from __future__ import annotations

import json

import pytest

from itsel import corners
from itsel.cells import get_cell
from itsel.char import seeds
from itsel.errors import ItselError

STORAGE = ("dice_lat_x1", "dice_dffr_x1")


def test_committed_seeds_cover_every_corner():
    for name in STORAGE:
        cell = get_cell(name)
        for corner in corners.names():
            s = seeds.load(cell.dir, corner)
            assert s is not None, f"cells/{name}/char_seeds.json has no seeds at {corner} (itsel seeds {name})"
            assert s.drivers and s.gate_drivers and s.constraints and s.mpw, (name, corner, len(s))


def test_committed_seeds_of_the_kit_cells():
    """`itsel kitcheck` characterizes the kit's cells at typ (targets.json) from their seeds."""
    from itsel.cells import get_kit_cell, kit_cell_names

    for name in kit_cell_names():
        s = seeds.load(get_kit_cell(name).dir, corners.TYP)
        assert s is not None, f"kitcells/{name}/char_seeds.json has no seeds at {corners.TYP} (itsel seeds {name})"
        assert s.drivers and s.constraints and s.mpw, (name, len(s))


def test_no_file_is_no_seeds(tmp_path):
    assert seeds.load(tmp_path, "typ_1p20V_25C") is None
    assert seeds.load(None, "typ_1p20V_25C") is None


@pytest.mark.parametrize("text, match", [
    ("{not json", "does not read"),
    ("[]", "no 'corners' object"),
    (json.dumps({"corners": {"typ_1p20V_25C": {"constraints": [{"type": "setup_rising", "table": "x",
                                                                 "pin_slew": 0.1, "rel_slew": "a",
                                                                 "value_ns": 0.2}]}}}), "rel_slew is 'a'"),
    (json.dumps({"corners": {"typ_1p20V_25C": {"min_pulse_width": [{"pin": "clock", "table": "x",
                                                                     "slew": 0.1, "value_ns": 0.2}]}}}),
     "without its flat top"),
    (json.dumps({"corners": {"typ_1p20V_25C": {"arc_windows": [{"slew": 0.1, "load": 0.001, "reruns": 3}]}}}),
     "reruns is 3"),
    (json.dumps({"corners": {"typ_1p20V_25C": {"drivers": [{"pin": "data", "slew": 0.1, "wp": None,
                                                            "wn": 1, "ng": 1, "pre_fo": 0}]}}}), "wp is None"),
])
def test_a_garbled_seed_file_is_an_error(tmp_path, text, match):
    (tmp_path / seeds.SEED_FILE).write_text(text)
    with pytest.raises(ItselError, match=match):
        seeds.load(tmp_path, "typ_1p20V_25C")


def test_seeds_round_trip_and_keys():
    data = {"drivers": [{"pin": "data", "slew": 0.0966, "wp": 2.0, "wn": 1.0, "ng": 1, "pre_fo": 0.0},
                        {"pin": "clock", "slew": 0.0966, "wp": 3.0, "wn": 1.5, "ng": 4, "pre_fo": 2.0}],
            "constraints": [{"type": "setup_rising", "table": "rise_constraint", "pin_slew": 0.0186,
                             "rel_slew": 2.5074, "value_ns": 0.5}],
            "min_pulse_width": [{"pin": "clock", "table": "rise_constraint", "slew": 1.263, "top_ns": 1.9}]}
    s = seeds.from_dict(data)
    assert s.driver("data", 0.0966) == {"wp": 2.0, "wn": 1.0, "ng": 1, "pre_fo": 0.0}
    assert s.driver("data", 0.0966, gate_driven=True) is None
    assert s.driver("clock", 0.0966, gate_driven=True)["ng"] == 4
    assert s.constraint("setup_rising", "rise_constraint", 0.0186, 2.5074) == 0.5
    assert s.constraint("setup_rising", "rise_constraint", 2.5074, 0.0186) is None  # the slews in order
    assert s.pulse("clock", "rise_constraint", 1.263) == 1.9
    again = seeds.from_dict(s.as_dict())
    assert again.as_dict() == s.as_dict()


# ---------------------------------------------------------------------------
# a driver's seed: a miss falls back, any other failure is raised
# ---------------------------------------------------------------------------
SEED = {"wp": 2.0, "wn": 1.2, "ng": 1, "pre_fo": 0.0}


def _calibrate_raising(exc):
    """DELIBERATE TEST BUG: a calibration that raises ``exc`` (stands in for itsel.char.drivers.calibrate)."""
    def calibrate(*args, **kw):
        raise exc
    return calibrate


def test_a_seed_that_misses_falls_back(monkeypatch, tmp_path):
    """The seeded calibration ran and missed the slew (SlewMissed): from_seed
    gives None, and the caller calibrates without the seed."""
    from itsel.char import drivers

    monkeypatch.setattr(drivers, "calibrate", _calibrate_raising(drivers.SlewMissed("planted: missed")))
    assert drivers.from_seed(None, "data", 0.1, tmp_path, SEED) is None


@pytest.mark.parametrize("exc", [ItselError("planted: ngspice measured no edge"), ZeroDivisionError("planted")])
def test_a_seeded_run_that_fails_otherwise_is_raised(monkeypatch, tmp_path, exc):
    """Any other failure of the seeded calibration (a simulation or a
    measurement that failed, a programming error) is raised, never taken for
    a seed that missed."""
    from itsel.char import drivers

    monkeypatch.setattr(drivers, "calibrate", _calibrate_raising(exc))
    with pytest.raises(type(exc), match="planted"):
        drivers.from_seed(None, "data", 0.1, tmp_path, SEED)
