"""A crash inside `itsel build` (an exception that is neither a failed gate
nor an ItselError: a bug in a stage, an interrupt) is recorded in
summary.json as an error, status "fail", and raised again; the summary is
never left at "running".  The crash is a deliberate test bug
(tests/cases/faults/build_crash.py)."""
from __future__ import annotations

import json

import pytest

from conftest import REPO, load_case

from itsel import build


def test_a_crash_is_recorded_and_raised(kit, tmp_path, monkeypatch):
    fault = load_case("faults/build_crash.py")
    monkeypatch.setattr(build, "_line", fault.crashing_line)
    with pytest.raises(ZeroDivisionError):
        build.build_cell("tapcap_x1", REPO / "tech" / "sg13g2_slice.py", tmp_path / "build", jobs=1)
    s = json.loads((tmp_path / "build" / "tapcap_x1" / "summary.json").read_text())
    assert s["status"] == "fail", s["status"]
    assert s["error"].startswith("ZeroDivisionError"), s.get("error")
