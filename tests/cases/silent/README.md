# Canned ngspice outputs for tests/test_silent_paths.py

Real ngspice-45 batch outputs (stdout and stderr as `itsel.sim.ngspice.run_deck`
keeps them), replayed by a stand-in `ngspice` on PATH so that the real
parsing (`run_deck`) and the real callers read them without a simulation.

| file | made by |
|---|---|
| `window_strike_intact.ngspice.txt` | `itsel.sim.strike.StrikeSession` on the kit's `sg13g2_dlhq_1` (its schematic SPICE, typ_1p20V_25C, one copy per deck): one strike, 50 fC on `qint` storing 1, 50 ps after the closing edge of GATE, with the probe's delay 0.0562 ns for both stored values; `c0_edge` measured (0.156246 ns) |
| `window_strike_edge_failed.ngspice.txt` | the same deck with its edge measurement asking for a rising GATE crossing (none after the closing edge): ngspice reports `c0_edge` out of interval and writes no value |
| `gate_strike_intact.ngspice.txt` | `itsel.sim.strike.StrikeSession` on the same kit cell, netlist and corner, one copy per deck: one strike of the upset gate's kind, 50 fC on `qint` storing 1 in hold (`Probe.hold_strike`, the probe's delay 0.0562 ns); the kit latch flips (`c0_end0`..`c0_end2` at the other values; `c0_q0` 50.1468 fC injected) |
| `mpw_trial_intact.ngspice.txt` | `benches/bench_timing.py` `mpw_trial` on the same kit cell and corner: write 1, a 1.5 ns enable pulse at the source, the chain's fastest edge (no chain capacitor), trial slot 3 ns, 5 ps largest step; the storage nodes `qint`, `qint_b` and q measured before and after |

The two window files were recorded again once the strike decks ended their
control block with `quit` (before, batch mode ran each analysis twice and the
outputs held both; run_deck now refuses that): one analysis each, the same
values as the first analysis of the earlier recording.

The removed and garbled cases are written by the tests into their tmp_path
from these files (a measurement line deleted, or its value replaced by text).
