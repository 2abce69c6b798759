"""Gates that can fail: every path that used to skip silently now raises.

Holds deliberate test bugs: the stand-in ngspice, the crashing or
wrong characterizers and the waveforms without a storage node defined below
replace product functions in one test each (monkeypatch); they are planted
faults, not product behaviour.

For each stage, its input removed and its input garbled each fail with an
error naming the stage and the input; the intact input passes:

* the closing-edge window (itsel.sim.window): ngspice's edge measurement of a
  strike missing, failed or garbled (canned ngspice outputs replayed by a
  stand-in `ngspice` on PATH through the real run_deck and StrikeSession);
* the upset gate's strikes (itsel.sim.strike.StrikeSession.run, as
  itsel.sim.upset's gate runs them): a storage node's level, Q's level or the
  injected charge missing from ngspice's output or garbled;
* `itsel kitcheck` (itsel.kitcheck, the CLI's kitcheck command): a crashed
  characterizer, its netlist removed or garbled, its record garbled -> exit 1;
* the comparison's summary.json (itsel.compare) removed or garbled;
* the LEF reader (itsel.views.lef): a missing file, unknown or malformed
  statements (the statements it ignores are listed, and the kit's LEF reads);
* the pulse-width benches (benches/bench_timing.py) and the characterizer's
  pulse width (itsel.char.mpw): a storage node missing from the netlist or
  the cell data, a measurement or a waveform missing.

No simulation runs here: the ngspice outputs are canned (tests/cases/silent/).
"""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, REPO
from itsel import corners
from itsel.cells import get_kit_cell, load_spec
from itsel.errors import ItselError
from itsel.kitcell import kit_schematic

SILENT = CASES / "silent"
TYP = corners.TYP
KIT_LATCH = "sg13g2_dlhq_1"


def kit_spice(kit) -> Path:
    return kit.stdcell / "spice" / "sg13g2_stdcell.spice"


@pytest.fixture
def replay(tmp_path, monkeypatch) -> Path:
    """A stand-in `ngspice`, first on PATH, that prints the file this fixture
    returns (the case writes a canned output into it) and exits 0."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    log = tmp_path / "replayed.log"
    exe = bin_dir / "ngspice"
    exe.write_text(f"#!/bin/sh\ncat '{log}'\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    return log


def _drop_lines(text: str, key: str) -> str:
    out = "\n".join(ln for ln in text.splitlines() if not re.match(rf"\s*{key}\s*=", ln)) + "\n"
    assert out != text
    return out


def _garble(text: str, key: str) -> str:
    out = re.sub(rf"^(\s*{key}\s*=).*$", r"\1  (garbled)", text, flags=re.M)
    assert out != text
    return out


# ---------------------------------------------------------------------------
# the closing-edge window: ngspice measured no edge
# ---------------------------------------------------------------------------
PROBE_DELAY_NS = 0.0562  # the canned run's probe delay (tests/cases/silent/README.md)


def _window(kit, tmp_path):
    from itsel.sim.strike import Probe, StrikeSession
    from itsel.sim.window import closing_window_dense

    cell = get_kit_cell(KIT_LATCH, kit)
    sess = StrikeSession(kit, kit_spice(kit), cell, TYP, tmp_path / "run", workers=1, allow_schematic=True,
                         max_copies=1)
    pr = Probe({("main", 0): PROBE_DELAY_NS, ("main", 1): PROBE_DELAY_NS}, {}, {})
    return closing_window_dense(sess, pr, "main", from_ps=50, to_ps=50, step_ps=10, steps=0)


def test_window_intact_edge_passes(kit, tmp_path, replay):
    replay.write_text((SILENT / "window_strike_intact.ngspice.txt").read_text())
    wf = _window(kit, tmp_path)
    assert wf.simulated == 4 and wf.edge_error_ps < 1.0
    assert wf.flips == [("qint", 1, 50), ("qint_b", 1, 50)]  # the canned levels are those of a flipped 1


@pytest.mark.parametrize("case", ["removed", "garbled", "failed"])
def test_window_without_edge_raises(kit, tmp_path, replay, case):
    intact = (SILENT / "window_strike_intact.ngspice.txt").read_text()
    replay.write_text({"removed": lambda: _drop_lines(intact, "c0_edge"),
                       "garbled": lambda: _garble(intact, "c0_edge"),
                       "failed": lambda: (SILENT / "window_strike_edge_failed.ngspice.txt").read_text()}[case]())
    with pytest.raises(ItselError, match=r"closing-edge window of latch main .*no closing edge of the GATE pin "
                                         r".*strike\.sp"):
        _window(kit, tmp_path)


# ---------------------------------------------------------------------------
# the upset gate's strikes: ngspice's levels or charge of a strike missing or garbled
# ---------------------------------------------------------------------------
def _gate_strike(kit, tmp_path):
    """One strike of the upset gate (itsel.sim.upset._gate_rows: Probe.hold_strike,
    then StrikeSession.run): 50 fC on qint storing 1, in hold."""
    from itsel.sim.strike import Probe, StrikeSession

    cell = get_kit_cell(KIT_LATCH, kit)
    sess = StrikeSession(kit, kit_spice(kit), cell, TYP, tmp_path / "run", workers=1, allow_schematic=True,
                         max_copies=1)
    pr = Probe({("main", 0): PROBE_DELAY_NS, ("main", 1): PROBE_DELAY_NS}, {}, {})
    return sess.run([pr.hold_strike(sess.plan, "main", 1, (("qint", 50.0),), "gate qint/1")], "gate")[0]


def test_gate_strike_intact_passes(kit, tmp_path, replay):
    replay.write_text((SILENT / "gate_strike_intact.ngspice.txt").read_text())
    o = _gate_strike(kit, tmp_path)
    # the kit latch's canned levels: qint, qint_b and Q each end at the other value (it flips at 50 fC)
    assert o.pre == {"qint": "1", "qint_b": "0", "Q": "1"} and o.end == {"qint": "0", "qint_b": "1", "Q": "0"}
    assert o.flipped and o.injected_fc["qint"] == pytest.approx(50.1468)


@pytest.mark.parametrize("key", ["c0_end0", "c0_pre1", "c0_end2", "c0_q0"])
@pytest.mark.parametrize("case", ["removed", "garbled"])
def test_gate_strike_without_a_measurement_raises(kit, tmp_path, replay, key, case):
    """A storage node's level (before or after the strike), Q's level or the
    injected charge missing from ngspice's output or garbled in it: an error
    naming the measurement, never a strike that did not flip."""
    intact = (SILENT / "gate_strike_intact.ngspice.txt").read_text()
    replay.write_text(_drop_lines(intact, key) if case == "removed" else _garble(intact, key))
    with pytest.raises(ItselError, match=key):
        _gate_strike(kit, tmp_path)


# ---------------------------------------------------------------------------
# itsel kitcheck: a crashed record exits non-zero
# ---------------------------------------------------------------------------
def kit_figures_characterizer(kit, netlist, spec, corner, run_dir, **kw):
    """Stand-in characterizer (not a bug): returns the kit's own Liberty cell,
    so the comparison is exact and no simulation runs."""
    from itsel.kitfigures import kit_lib_cell

    return kit_lib_cell(kit, corner, spec.name)


def crashing_characterizer(*args, **kw):
    """DELIBERATE TEST BUG: a characterizer that fails on every cell (ItselError)."""
    raise ItselError("planted: the characterizer failed")


def broken_characterizer(*args, **kw):
    """DELIBERATE TEST BUG: a characterizer with a programming error (not an ItselError)."""
    return 1 / 0


def schematic_removed(kit, name, run_dir=None):
    """DELIBERATE TEST BUG: the kit cell's netlist is written, then removed."""
    p = kit_schematic(kit, name, run_dir)  # the real one (imported before any patch)
    p.unlink()
    return p


def schematic_garbled(kit, name, run_dir=None):
    """DELIBERATE TEST BUG: the kit cell's netlist is written with its subcircuit's name garbled."""
    p = kit_schematic(kit, name, run_dir)  # the real one (imported before any patch)
    p.write_text(p.read_text().replace(f".subckt {name} ", f".subckt {name}_garbled "))
    return p


def _kitcheck(build: Path, capsys) -> tuple[int, str]:
    from itsel.cli import main

    rc = main(["kitcheck", "--build", str(build), "--jobs", "1"])
    return rc, capsys.readouterr().err


def test_kitcheck_intact_exits_zero(kit, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("itsel.char.characterize", kit_figures_characterizer)
    rc, err = _kitcheck(tmp_path / "build", capsys)
    assert rc == 0, err
    rec = json.loads((tmp_path / "build" / "kitcheck" / "summary.json").read_text())
    assert rec["cells"] and all(c["error"] is None and c["rows"] for c in rec["cells"].values())


@pytest.mark.parametrize("planted,what", [
    (crashing_characterizer, "planted: the characterizer failed"),
    (broken_characterizer, "ZeroDivisionError: division by zero"),
])
def test_kitcheck_crashed_characterizer_exits_nonzero(kit, tmp_path, monkeypatch, capsys, planted, what):
    monkeypatch.setattr("itsel.char.characterize", planted)
    rc, err = _kitcheck(tmp_path / "build", capsys)
    assert rc == 1
    assert f"kitcheck: the characterizer crashed on {KIT_LATCH}: {what}" in err, err
    rec = json.loads((tmp_path / "build" / "kitcheck" / "summary.json").read_text())
    assert rec["cells"][KIT_LATCH]["error"].endswith(what) and rec["cells"][KIT_LATCH]["lib"] is None
    assert (tmp_path / "build" / "kitcheck" / KIT_LATCH / "error.txt").is_file()
    # GAPS reads the crashed record as not measured, with its error
    from itsel.kitcheck import kitcheck_gap_rows

    rows = kitcheck_gap_rows(tmp_path / "build")
    assert {r.measured for r in rows} == {f"not measured ({what})"}


@pytest.mark.parametrize("planted,what", [(schematic_removed, "netlist not found: "),
                                          (schematic_garbled, "no subcircuit ")])
def test_kitcheck_netlist_removed_or_garbled_exits_nonzero(kit, tmp_path, monkeypatch, capsys, planted, what):
    monkeypatch.setattr("itsel.kitcell.kit_schematic", planted)
    rc, err = _kitcheck(tmp_path / "build", capsys)
    net = tmp_path / "build" / "kitcheck" / KIT_LATCH / "netlist" / f"{KIT_LATCH}.spice"
    assert rc == 1
    assert f"kitcheck: the characterizer crashed on {KIT_LATCH}: " in err and what in err and str(net) in err, err


@pytest.mark.parametrize("text", ["{\"corner\": ", "[]", "{\"cells\": {\"x\": 3}}"],
                         ids=["truncated", "a list", "a record not a dict"])
def test_kitcheck_garbled_record_raises(kit, tmp_path, monkeypatch, capsys, text):
    from itsel.kitcheck import kitcheck_gap_rows

    p = tmp_path / "build" / "kitcheck" / "summary.json"
    p.parent.mkdir(parents=True)
    p.write_text(text)
    with pytest.raises(ItselError, match=rf"kitcheck: record {re.escape(str(p))} "):
        kitcheck_gap_rows(tmp_path / "build")
    monkeypatch.setattr("itsel.char.characterize", kit_figures_characterizer)
    rc, err = _kitcheck(tmp_path / "build", capsys)
    assert rc == 1 and f"kitcheck: record {p}" in err, err


# ---------------------------------------------------------------------------
# compare: a built cell's summary.json
# ---------------------------------------------------------------------------
CELL = "dice_lat_x1"


def _fake_build(root: Path, summary: str | None) -> Path:
    """A build root with CELL's summary.json (None: none) and two folders that
    are not cells (the kit cache and kitcheck), each with a summary.json."""
    for other in ("kit", "kitcheck"):
        (root / other).mkdir(parents=True)
        (root / other / "summary.json").write_text("{\"not\": \"a cell summary\"")
    (root / CELL).mkdir(parents=True)
    if summary is not None:
        (root / CELL / "summary.json").write_text(summary)
    return root


def test_compare_intact_summary(tmp_path):
    from itsel.compare import built_cells, our_side

    root = _fake_build(tmp_path / "b", json.dumps({"cell": CELL, "status": "pass",
                                                    "figures": {"area_um2": 55.64}}))
    assert built_cells(root) == [CELL]
    side = our_side(root, CELL)
    assert side.area_um2 == 55.64 and all(a is None for a in side.anchor.values())


def test_compare_summary_removed(tmp_path):
    from itsel.compare import built_cells, our_side

    root = _fake_build(tmp_path / "b", None)
    assert built_cells(root) == []  # not built is not listed
    with pytest.raises(ItselError, match=rf"compare: {CELL} is not built .*{re.escape(str(root / CELL))}/summary"):
        our_side(root, CELL)


@pytest.mark.parametrize("text", ["{\"cell\": \"dice_lat_x1\", \"status\": \"pa", "[1, 2]", "{\"cell\": 1}"],
                         ids=["truncated", "a list", "no status"])
def test_compare_summary_garbled(tmp_path, text):
    from itsel.compare import built_cells, our_side

    root = _fake_build(tmp_path / "b", text)
    where = re.escape(str(root / CELL / "summary.json"))
    with pytest.raises(ItselError, match=rf"compare \(built cells\): {where} "):
        built_cells(root)
    with pytest.raises(ItselError, match=rf"compare \({CELL}\): {where} "):
        our_side(root, CELL)


# ---------------------------------------------------------------------------
# the LEF reader
# ---------------------------------------------------------------------------
LEF = REPO / "lib" / f"{CELL}.lef"


def test_lef_intact_and_known_statements(kit, tmp_path):
    from itsel.views import lef

    assert list(lef.read_lef(LEF).macros) == [CELL]
    assert len(lef.read_lef(kit.stdcell_lef).macros) > 70  # ANTENNA*, NETEXPR, PROPERTY, PROPERTYDEFINITIONS
    # statements listed as known are read past, wherever they are known
    text = LEF.read_text()
    text = text.replace("    DIRECTION INPUT ;", "    DIRECTION INPUT ;\n    ANTENNAGATEAREA 0.2 LAYER Metal1 ;\n"
                        "    NETEXPR \"VDD VDD!\" ;", 1)
    text = text.replace("  CLASS CORE ;\n  ORIGIN", "  CLASS CORE ;\n  PROPERTY CatenaDesignType \"x\" ;\n  ORIGIN", 1)
    p = tmp_path / "known.lef"
    p.write_text(text)
    assert lef.compare_lef(p, LEF).ok


def test_lef_removed(tmp_path):
    from itsel.views import lef

    with pytest.raises(ItselError, match=rf"LEF reader: {re.escape(str(tmp_path / 'none.lef'))}: LEF not found"):
        lef.read_lef(tmp_path / "none.lef")


GARBLES = {
    "unknown pin statement": (lambda t: t.replace("DIRECTION INPUT", "DIRECTON INPUT", 1),
                              rf"macro {CELL} pin \w+: unknown LEF statement 'DIRECTON INPUT'"),
    "unknown macro statement": (lambda t: t.replace("  SYMMETRY X ;", "  SYMMETRI X ;", 1),
                                rf"macro {CELL}: unknown LEF statement 'SYMMETRI X'"),
    "unknown top statement": (lambda t: t.replace("VERSION 5.7 ;", "VERSION 5.7 ;\nCLEARANCEMEASURE EUCLIDEAN ;"),
                              r": unknown LEF statement 'CLEARANCEMEASURE EUCLIDEAN'"),
    "unknown site statement": (lambda t: t.replace("  SYMMETRY Y ;", "  ROWPATTERN x N ;", 1),
                               r"site itsel_slice: unknown LEF statement 'ROWPATTERN x N'"),
    "unknown geometry statement": (lambda t: re.sub(r"(\n\s*)RECT ", r"\1RECTX ", t, count=1),
                                   r"unknown LEF statement 'RECTX "),
    "rect of three numbers": (lambda t: re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", r"RECT \1 \2 \3 ;", t, count=1),
                              r"RECT needs 4 value\(s\)"),
    "rect not a number": (lambda t: re.sub(r"RECT (\S+) ", r"RECT 1,5 ", t, count=1),
                          r"expected a number, got '1,5'"),
    "size without BY": (lambda t: re.sub(r"SIZE (\S+) BY 5.04", r"SIZE \1 5.04", t, count=1), r"bad SIZE '\S+ 5.04'"),
    "layer with extra words": (lambda t: t.replace("LAYER Metal1 ;", "LAYER Metal1 SPACING 0.2 ;", 1),
                               r"LAYER needs 1 value\(s\)"),
    "END LIBRARY garbled": (lambda t: t.replace("END LIBRARY", "END LIBRAY"), r"END LIBRAY where END LIBRARY"),
    "after END LIBRARY": (lambda t: t + "MACRO x\n", r"statements after END LIBRARY"),
    "truncated": (lambda t: t[: len(t) // 2], r"LEF ends too early"),
}


@pytest.mark.parametrize("case", list(GARBLES))
def test_lef_garbled(tmp_path, case):
    from itsel.views import lef

    edit, msg = GARBLES[case]
    text = LEF.read_text()
    bad = edit(text)
    assert bad != text, case
    p = tmp_path / "garbled.lef"
    p.write_text(bad)
    with pytest.raises(ItselError, match=rf"^LEF reader: {re.escape(str(p))}.*{msg}"):
        lef.read_lef(p)


# ---------------------------------------------------------------------------
# the pulse-width benches (benches/bench_timing.py)
# ---------------------------------------------------------------------------
def _benches():
    from itsel.libcheck import _load_bench_module

    return _load_bench_module()


def _renamed_node(kit, tmp_path: Path, node: str) -> Path:
    """The kit latch's schematic with the storage node ``node`` renamed (its name gone)."""
    p = kit_schematic(kit, KIT_LATCH, tmp_path / "net")
    out = tmp_path / "renamed.spice"
    out.write_text(re.sub(rf"\b{node}\b", "n_unnamed", p.read_text()))
    return out


def _garbled_cell_data(tmp_path: Path, node: str, to: str):
    """The kit latch's cell data with the storage node ``node`` misspelled ``to``."""
    d = json.loads((REPO / "kitcells" / f"{KIT_LATCH}.json").read_text())
    for lt in d["storage"]["latches"]:
        lt["nodes"] = {(to if n == node else n): v for n, v in lt["nodes"].items()}
    p = tmp_path / "data" / f"{KIT_LATCH}.json"
    p.parent.mkdir(parents=True)
    p.write_text(json.dumps(d))
    return load_spec(p, base=p.parent, source="kit")


def test_bench_storage_netlist_intact(kit, tmp_path):
    bm = _benches()
    c = bm.common.Ctx(kit, kit_spice(kit), get_kit_cell(KIT_LATCH, kit), TYP, tmp_path / "c")
    inc, nodes = bm.timing.storage_netlist(c)
    assert nodes == ["qint", "qint_b"] and inc.is_file()


@pytest.mark.parametrize("case", ["node removed from the netlist", "node garbled in the cell data"])
def test_bench_storage_node_missing_raises(kit, tmp_path, case):
    bm = _benches()
    if case.startswith("node removed"):
        net, cell, name = _renamed_node(kit, tmp_path, "qint"), get_kit_cell(KIT_LATCH, kit), "qint"
    else:
        net, cell, name = kit_spice(kit), _garbled_cell_data(tmp_path, "qint", "qimt"), "qimt"
    c = bm.common.Ctx(kit, net, cell, TYP, tmp_path / "c")
    with pytest.raises(bm.timing.MpwBenchError, match=rf"^mpw bench: the storage nodes .*{name}.* cannot be exposed "
                                                      rf"in {re.escape(str(net))}: .*{name}"):
        bm.timing.storage_netlist(c)


def _mpw_trial(kit, tmp_path):
    bm = _benches()
    c = bm.common.Ctx(kit, kit_spice(kit), get_kit_cell(KIT_LATCH, kit), TYP, tmp_path / "c")
    return bm.timing.mpw_trial(c, 1, 1.5, "t", 0.0, 3.0, 5.0), c


def test_bench_mpw_trial_intact(kit, tmp_path, replay):
    replay.write_text((SILENT / "mpw_trial_intact.ngspice.txt").read_text())
    (ok, width, slew, delay), _ = _mpw_trial(kit, tmp_path)
    assert ok and width == pytest.approx(1.50782) and slew == pytest.approx(0.02073, abs=1e-5)
    assert delay == pytest.approx(0.1652, abs=1e-4)


@pytest.mark.parametrize("key,case", [("s_qint_end", "removed"), ("s_qint_b_pre", "garbled"),
                                      ("g_peak", "removed"), ("q_end", "garbled")])
def test_bench_mpw_measurement_missing_raises(kit, tmp_path, replay, key, case):
    bm = _benches()
    intact = (SILENT / "mpw_trial_intact.ngspice.txt").read_text()
    replay.write_text(_drop_lines(intact, key) if case == "removed" else _garble(intact, key))
    with pytest.raises(bm.timing.MpwBenchError,
                       match=rf"^mpw bench: ngspice measured no {key} in {re.escape(str(tmp_path / 'c' / 't'))}"):
        _mpw_trial(kit, tmp_path)


# ---------------------------------------------------------------------------
# the characterizer's pulse width (itsel.char.mpw)
# ---------------------------------------------------------------------------
def _bench(kit, tmp_path, netlist, cell):
    from itsel.char import make_bench
    from itsel.char.stimuli import pulse_specs

    b = make_bench(kit, netlist, cell, TYP, tmp_path / "b")
    return b, pulse_specs(b.roles)[0]


def test_char_mpw_storage_intact(kit, tmp_path):
    from itsel.char.mpw import storage_check

    b, spec = _bench(kit, tmp_path, kit_schematic(kit, KIT_LATCH, tmp_path / "net"), get_kit_cell(KIT_LATCH, kit))
    assert [n for n, _ in b.storage] == ["qint", "qint_b"]
    storage_check(b, spec, 0.0186)


@pytest.mark.parametrize("case", ["node removed from the netlist", "node garbled in the cell data"])
def test_char_mpw_storage_node_missing_raises(kit, tmp_path, case):
    from itsel.char.mpw import storage_check

    if case.startswith("node removed"):
        b, spec = _bench(kit, tmp_path, _renamed_node(kit, tmp_path, "qint"), get_kit_cell(KIT_LATCH, kit))
        missing = "qint, qint_b"
    else:
        b, spec = _bench(kit, tmp_path, kit_schematic(kit, KIT_LATCH, tmp_path / "net"),
                         _garbled_cell_data(tmp_path, "qint", "qimt"))
        missing = "qimt, qint_b"
    assert b.storage == ()
    with pytest.raises(ItselError, match=rf"^min pulse width \(enable, 0.0186 ns\) of {KIT_LATCH}: storage node\(s\) "
                                         rf"{missing} of the cell data are not exposed in the bench's netlist "
                                         rf"{re.escape(str(b.include))}"):
        storage_check(b, spec, 0.0186)


def wave_without_storage(bench, deck, run_dir, name="deck"):
    """DELIBERATE TEST BUG: a simulator stand-in whose waveform lacks the storage nodes' vectors
    (every other vector the deck writes is there, flat at 0 V)."""
    from itsel.char.measure import Wave

    vecs = re.search(r"^wrdata \S+ (.*)$", deck, re.M).group(1).lower().split()
    t = np.linspace(0.0, 1e-8, 11)
    return Wave(t, {v: np.zeros_like(t) for v in vecs if "(s_" not in v})


def test_char_mpw_waveform_without_a_storage_node_raises(kit, tmp_path, monkeypatch):
    from itsel.char import mpw
    from itsel.char.drivers import Driver

    b, spec = _bench(kit, tmp_path, kit_schematic(kit, KIT_LATCH, tmp_path / "net"), get_kit_cell(KIT_LATCH, kit))
    monkeypatch.setattr(mpw, "run_fixed", wave_without_storage)
    drv = {r: Driver(r, 0.0186, 0.84, 0.42, 0.0, 20e-12) for r in b.roles.inputs}
    with pytest.raises(ItselError, match=r"^min pulse width \(enable, 0.0186 ns\): no v\(s_qint_0\), v\(s_qint_b_0\) "
                                         rf"in the waveform of {re.escape(str(tmp_path / 'w'))}"):
        mpw.pulse_trial(b, spec, drv[spec.pin], drv, 1e-9, tmp_path / "w")



# ---------------------------------------------------------------------------
# ngspice's measure lines: a garbled value is not read, a failed measure is listed
# ---------------------------------------------------------------------------
NGSPICE45_OUT = """ok                  =  1.050000e-09
Error: measure  bad  when(WHEN) : out of interval
 meas tran bad when v(a)=0.5 rise=3 failed!
okd                 =  2.100000e-09 targ=  3.150000e-09 trig=  1.050000e-09
gar = 1.2x3e-09
"""


def test_ngspice_measure_lines_parsed_strictly():
    """ngspice-45's own text (a WHEN measure, a failed one, a TRIG/TARG one):
    the values are read, the failed measure is listed as failed, and a garbled
    number is not read as its leading digits (the caller then finds it missing)."""
    from itsel.sim import ngspice as ng

    meas = {m.group(1).lower(): float(m.group(2)) for m in ng._MEAS.finditer(NGSPICE45_OUT)}
    failed = [(m.group(1) or m.group(2)).lower() for m in ng._MEAS_FAIL.finditer(NGSPICE45_OUT)]
    assert meas == {"ok": 1.05e-09, "okd": 2.1e-09}
    assert failed == ["bad"]


@pytest.mark.parametrize("text", ["{not json", "[1, 2]", '{"design": "x"}'])
def test_report_garbled_summary_raises(tmp_path, text):
    """`itsel report` reads every build/*/summary.json: one that is not JSON,
    not an object, or carries no status of any kind is an error naming it."""
    from itsel.errors import ItselError
    from itsel.report import report

    (tmp_path / "c").mkdir()
    (tmp_path / "c" / "summary.json").write_text(text)
    with pytest.raises(ItselError, match="report: .*summary.json"):
        report(tmp_path)


def test_report_kitcheck_crash_shows_as_fail(tmp_path):
    from itsel.report import report

    (tmp_path / "kitcheck").mkdir()
    (tmp_path / "kitcheck" / "summary.json").write_text(
        '{"cells": {"a": {"error": "boom", "rows": []}, "b": {"error": null, "rows": []}}}')
    assert "kitcheck: fail (crashed: a)" in report(tmp_path)
