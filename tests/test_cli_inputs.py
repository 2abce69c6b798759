"""`itsel build` on bad input: a clear error, and no file written."""
import subprocess
import sys
from pathlib import Path

from conftest import CASES, REPO

ITSEL = [sys.executable, "-m", "itsel.cli"]


def _run(args, tmp_path, env=None):
    import os

    e = dict(os.environ)
    if env:
        e.update(env)
    return subprocess.run(ITSEL + args + ["--build", str(tmp_path / "build")], capture_output=True,
                          text=True, env=e, cwd=tmp_path)


def _nothing_written(tmp_path):
    b = tmp_path / "build"
    return not b.exists() or not any(b.rglob("*"))


def test_unknown_cell(tmp_path, kit):
    p = _run(["build", "nand9_x7"], tmp_path)
    assert p.returncode == 1
    assert "unknown cell 'nand9_x7'" in p.stderr and "dice_lat_x1" in p.stderr
    assert _nothing_written(tmp_path)


def test_cdl_that_does_not_parse(tmp_path, kit):
    p = _run(["build", "dice_lat_x1", "--cells", str(CASES / "build" / "bad_parse")], tmp_path)
    assert p.returncode == 1
    assert "MOS line needs D G S B MODEL" in p.stderr
    assert _nothing_written(tmp_path)


def test_cdl_without_a_pin(tmp_path, kit):
    p = _run(["build", "dice_lat_x1", "--cells", str(CASES / "build" / "no_pin")], tmp_path)
    assert p.returncode == 1
    assert "lacks pin(s) Q" in p.stderr
    assert _nothing_written(tmp_path)


def test_tech_missing_a_value(tmp_path, kit):
    bad = tmp_path / "tech_missing.py"
    subprocess.run([sys.executable, str(CASES / "build" / "tech" / "make_missing_value.py"),
                    str(REPO / "tech" / "sg13g2_slice.py"), str(bad)], check=True)
    p = _run(["build", "dice_lat_x1", "--tech", str(bad)], tmp_path)
    assert p.returncode == 1
    assert "missing value(s): CELL_HEIGHT" in p.stderr
    assert _nothing_written(tmp_path)


def test_missing_kit_is_nokit(tmp_path, kit):
    p = _run(["build", "dice_lat_x1"], tmp_path, env={"PDK_ROOT": str(tmp_path / "nowhere")})
    assert p.returncode == 1
    assert "nokit" in p.stderr
    assert _nothing_written(tmp_path)


def test_size_and_slice_commands():
    p = subprocess.run(ITSEL + ["size", "dice_lat_x1"], capture_output=True, text=True)
    assert p.returncode == 0 and "26 devices" in p.stdout
    p = subprocess.run(ITSEL + ["slice"], capture_output=True, text=True)
    assert p.returncode == 0 and "5.04 um = 12 tracks of 0.42" in p.stdout


def test_build_stops_at_the_first_failing_gate(tmp_path, kit):
    """A gate that misses stops the build, names the gate, records it in
    summary.json, and no view (LEF) is written."""
    import json

    p = _run(["build", "tapcap_x1", "--cells", str(CASES / "build" / "tapcap_bare"), "--jobs", "3"], tmp_path)
    assert p.returncode == 2, (p.stdout, p.stderr)
    assert "gate kit_drc failed" in p.stderr and "pSD" in p.stderr
    out = tmp_path / "build" / "tapcap_x1"
    s = json.loads((out / "summary.json").read_text())
    assert s["status"] == "fail" and s["failed_gate"] == "kit_drc"
    assert [g["gate"] for g in s["gates"]][-1] == "kit_drc"
    assert all(g["ok"] for g in s["gates"][:-1])
    assert not list(out.glob("*.lef")) and not list(out.glob("*.lib"))


def test_report_against_unknown_kit_cell_is_a_clear_error(tmp_path, kit):
    """A kit cell the kit lacks (the made-up `nokit`) is refused before any
    simulation, with its name in the message."""
    p = _run(["report", "--against", "nokit"], tmp_path)
    assert p.returncode == 1, (p.stdout, p.stderr)
    assert "nokit" in p.stderr and "kit has no cell" in p.stderr
    assert _nothing_written(tmp_path)
    p = _run(["report", "--against", "sg13g2_dlhq_1,nokit"], tmp_path)
    assert p.returncode == 1 and "nokit" in p.stderr
    assert _nothing_written(tmp_path)
