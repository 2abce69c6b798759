"""The driver calibration's fallback to a fingered inverter (itsel.char.drivers):
one gate finger first, FINGERS[-1] only where one finger misses the slew;
a slew missed with every count is an error naming both (never a driver off
its slew)."""
from __future__ import annotations

from pathlib import Path

import pytest

from itsel.char import drivers as D
from itsel.errors import ItselError


class FakeCal:
    """Stands in for calibrate(): misses the slew for the finger counts given."""

    def __init__(self, miss_ng=(), miss_fo=()):
        self.miss_ng, self.miss_fo, self.calls = set(miss_ng), set(miss_fo), []

    def __call__(self, b, role, slew, run_dir, pre_fo=0.0, ng=1):
        self.calls.append((pre_fo, ng, Path(run_dir).name))
        if ng in self.miss_ng or pre_fo in self.miss_fo:
            raise ItselError(f"driver calibration for {role} at {slew} ns missed (ng={ng}, fo={pre_fo})")
        return D.Driver(role, slew, 1.0, 0.6, D.cx_for(slew), slew * 1e-9 / 0.6, slew, slew, pre_fo=pre_fo, ng=ng)


def test_one_finger_when_it_reaches(monkeypatch, tmp_path):
    fake = FakeCal()
    monkeypatch.setattr(D, "calibrate", fake)
    assert D.calibrate_fingered(None, "clear", 0.0186, tmp_path).ng == 1
    assert [c[1] for c in fake.calls] == [1]


def test_fingers_where_one_misses(monkeypatch, tmp_path):
    fake = FakeCal(miss_ng={1})
    monkeypatch.setattr(D, "calibrate", fake)
    d = D.calibrate_fingered(None, "clear", 0.0186, tmp_path)
    assert d.ng == D.FINGERS[-1] > 1 and [c[1] for c in fake.calls] == list(D.FINGERS)


def test_missed_with_every_count_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(D, "calibrate", FakeCal(miss_ng=set(D.FINGERS)))
    with pytest.raises(ItselError, match=f"also with {D.FINGERS[-1]} gate fingers"):
        D.calibrate_fingered(None, "clear", 0.0186, tmp_path)


def test_gate_driven_tries_every_pre_stage_before_fingers(monkeypatch, tmp_path):
    fake = FakeCal(miss_ng={1})
    monkeypatch.setattr(D, "calibrate", fake)
    d = D.calibrate_gate_driven(None, "clock", 0.0186, tmp_path)
    assert d.ng == D.FINGERS[-1] and d.pre_fo == D.PRE_FANOUTS[0]
    assert [(fo, ng) for fo, ng, _ in fake.calls] == [(fo, 1) for fo in D.PRE_FANOUTS] + [(D.PRE_FANOUTS[0], D.FINGERS[-1])]
    monkeypatch.setattr(D, "calibrate", FakeCal(miss_ng=set(D.FINGERS)))
    with pytest.raises(ItselError, match="gate-driven .* also with"):
        D.calibrate_gate_driven(None, "clock", 0.0186, tmp_path)


def test_fingers_reach_the_driver_deck():
    """The count is written on the inverter (and its pre-stage), not only recorded."""
    drv = D.Driver("clear", 0.0186, 15.0, 6.7, D.cx_for(0.0186), 3.1e-11, pre_fo=2.0, ng=4)
    text = D.driver_lines("t", "pin", drv, [(1e-9, 1)], 0, 1.08)
    assert text.count("ng=4") == 4 and "ng=1" not in text
    one = D.driver_lines("t", "pin", D.Driver("clear", 0.0186, 15.0, 6.7, 0.0, 3.1e-11), [(1e-9, 1)], 0, 1.08)
    assert one.count("ng=1") == 2 and "ng=4" not in one
