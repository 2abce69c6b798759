"""What every ngspice run does and records (itsel.sim.ngspice.run_deck):

  * the models: the corner's section of the kit's MOS library copied alone
    (section_file) gives the same waveform, point for point, as the kit's own
    ``.lib FILE SECTION`` line; a section that is not there, or has no .ENDL,
    raises;
  * the cost: each run's CPU seconds and time points go into the ledger under
    its stage, the points being ngspice's own count ("No. of Data Rows");
  * a deck whose control block does not end with quit (batch mode would run
    the circuit a second time), or an output with more analyses than the deck
    asks for, raises.
"""
from __future__ import annotations

import os

import numpy as np
import pytest

from itsel.char.measure import read_wave
from itsel.errors import ItselError
from itsel.sim.ngspice import Ledger, kit_lib_lines, model_lines, run_deck, section_text

TYP = "typ_1p20V_25C"

INV = """* inverter on the kit's models
{models}
Vdd vdd 0 {{vdd}}
Vin in 0 PWL(0 0 100p 0 130p {{vdd}} 400p {{vdd}} 430p 0)
Xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
Xn out in 0 0 sg13_lv_nmos w=0.5u l=0.13u
Cl out 0 5f
.tran 1p 600p 0 2p
.save v(in) v(out)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata wave.txt v(in) v(out)
{quit}
.endc
.end
"""


def _deck(models: str, quit: bool = True) -> str:
    return INV.format(models=models, quit="quit" if quit else "")


def test_section_copy_gives_the_kit_lib_waveform(kit, tmp_path):
    led = Ledger()
    a = run_deck(kit, _deck(model_lines(kit, TYP)), tmp_path / "copy", ledger=led, stage="s")
    b = run_deck(kit, _deck(kit_lib_lines(kit, TYP)), tmp_path / "kitlib", ledger=led, stage="s")
    wa, wb = read_wave(tmp_path / "copy" / "wave.txt"), read_wave(tmp_path / "kitlib" / "wave.txt")
    assert len(wa.t) == len(wb.t) and np.array_equal(wa.t, wb.t)
    assert np.array_equal(wa["v(out)"], wb["v(out)"])
    assert float(np.ptp(wa["v(out)"])) > 1.0  # the inverter switched: the models were read
    # the ledger: two runs, ngspice's own point counts, CPU measured
    c = led.stages["s"]
    assert c.runs == 2 and c.points == a.points + b.points == 2 * len(wa.t)
    assert a.cpu_s > 0 and b.cpu_s > 0 and a.analyses == 1


def test_section_missing_or_unclosed_raises(kit, tmp_path):
    with pytest.raises(ItselError, match="no section mos_nokit"):
        section_text(kit.mos_lib, "mos_nokit")
    lib = tmp_path / "cut.lib"
    lib.write_text(".LIB mos_tt\n.param a=1\n")
    with pytest.raises(ItselError, match="has no .ENDL"):
        section_text(lib, "mos_tt")
    bad = tmp_path / "badinc.lib"
    bad.write_text(".LIB mos_tt\n.include no_such_file.lib\n.ENDL mos_tt\n")
    with pytest.raises(ItselError, match="names no file"):
        section_text(bad, "mos_tt")


def test_deck_without_quit_is_refused(kit, tmp_path):
    with pytest.raises(ItselError, match="does not end with 'quit'"):
        run_deck(kit, _deck(model_lines(kit, TYP), quit=False), tmp_path / "noquit")


def test_more_analyses_than_asked_is_refused(kit, tmp_path):
    """A stand-in ngspice whose output holds two analyses for a deck that asks for one."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    out = tmp_path / "twice.txt"
    out.write_text("Doing analysis at TEMP = 25.0\nNo. of Data Rows : 10\n"
                   "Doing analysis at TEMP = 25.0\nNo. of Data Rows : 10\n")
    exe = bin_dir / "ngspice"
    exe.write_text(f"#!/bin/sh\ncat '{out}'\n")
    exe.chmod(0o755)
    old = os.environ["PATH"]
    os.environ["PATH"] = f"{bin_dir}{os.pathsep}{old}"
    try:
        with pytest.raises(ItselError, match="ran 2 analyses"):
            run_deck(kit, _deck(model_lines(kit, TYP)), tmp_path / "twice")
    finally:
        os.environ["PATH"] = old


# ---------------------------------------------------------------------------
# time steps that follow the events (itsel.char.bench: moving_spans, breakpoint_source)
# ---------------------------------------------------------------------------
def test_moving_spans_find_the_edge_and_only_it():
    from itsel.char.bench import EVENT_DV, moving_spans
    from itsel.char.measure import Wave

    t = np.arange(0, 10e-9, 40e-12)
    quiet = np.zeros_like(t)
    edge = np.clip((t - 5e-9) / 100e-12, 0, 1) * 1.2  # one 100 ps edge at 5 ns
    slow = (t / 10e-9) * 1.2  # 1.2 V over 10 ns: 0.4 % per point, under EVENT_DV
    w = Wave(t, {"v(a)": quiet, "v(b)": edge, "v(c)": slow, "i(vvdd)": np.where(t > 2e-9, 1.0, 0.0)})
    spans = moving_spans(w, 1.2, 200e-12)
    assert len(spans) == 1
    a, c = spans[0]
    assert 4.76e-9 <= a <= 4.8e-9 and 5.3e-9 <= c <= 5.36e-9, spans
    assert 0.012 < EVENT_DV  # the slow ramp's step is below the threshold by construction
    assert moving_spans(Wave(t, {"v(a)": quiet, "v(c)": slow}), 1.2, 200e-12) == []


def test_breakpoint_source_covers_each_span_at_its_spacing():
    import re

    from itsel.char.bench import breakpoint_source

    text = breakpoint_source([(1e-9, 1.1e-9), (2e-9, 2.05e-9)], 10e-12, 3e-9)
    ts = [float(x) for x in re.findall(r"([0-9.]+e-\d+) 0", text)]
    assert text.startswith("Vbrk brk 0 PWL(0 0")
    assert len(ts) == 11 + 6 and all(1e-9 <= x <= 1.1e-9 + 1e-15 or 2e-9 <= x <= 2.05e-9 + 1e-15 for x in ts)
    assert max(np.diff(sorted(ts))[:10]) <= 10e-12 * (1 + 1e-9)


def test_a_run_whose_output_counts_no_time_points_fails(kit, tmp_path, monkeypatch):
    """A run whose output has no 'No. of Data Rows' line for its analysis (here: ngspice's
    output with that line taken out, a deliberate test bug on the output) is an error, never
    a run of 0 points in the ledger."""
    import subprocess

    from itsel.errors import ItselError
    from itsel.sim.ngspice import Ledger, run_deck

    deck = ("* rc\nV1 a 0 PWL(0 0 1n 1.2)\nR1 a b 1k\nC1 b 0 1p\n.tran 10p 2n\n.control\nset num_threads=1\n"
            "run\nquit\n.endc\n.end\n")
    led = Ledger()
    r = run_deck(kit, deck, tmp_path / "ok", ledger=led, stage="arcs")
    assert r.points > 0 and led.total().points == r.points
    real = subprocess.Popen

    def drop_rows(args, **kw):  # the deliberate bug: ngspice's output loses its data-rows line
        return real(["sh", "-c", " ".join(args) + " | grep -v 'Data Rows'"], **kw)

    monkeypatch.setattr("itsel.sim.ngspice.subprocess.Popen", drop_rows)
    with pytest.raises(ItselError, match="how many time points"):
        run_deck(kit, deck, tmp_path / "garbled", ledger=Ledger(), stage="arcs")
