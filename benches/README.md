# Independent benches for the Liberty cross-check

A second code path, separate from `itsel.char`, that re-measures one point of
every kind of Liberty entry of `dice_lat_x1` and compares it with the Liberty
looked up (bilinear, as STA does) at the bench's own measured slews.

| file | what |
|---|---|
| `arc.sp` | G->Q and D->Q delays (50-50 %), Q transitions (20-80 %), input slews, Q at the end of every phase (edge, sense, hold-on-falling-G facts), G->Q rise internal energy, charge into D and G |
| `constraint.sp` | one setup/hold trial: D switches some offset before/after G falls; `.meas` of the crossing times, Q at the end, Q's excursion |
| `leakage.sp` | the six states (D, G, Q) of the Liberty's `leakage_power` groups, cell-supply current averaged in each |
| `bench.py` | fills the templates (`string.Template`), runs them (`itsel.sim.ngspice.run_deck`), bisects setup/hold (10 steps), returns the figures |

What differs from the characterizer on purpose: hand-written decks, `.meas`
instead of numpy waveform analysis, inputs through a fixed two-inverter chain
(kit x1 inverter, then 0.84u/0.42u with 8 fF) instead of a per-slew calibrated
inverter, a different event sequence and energy window.  What is shared is the
definition of each figure (the Liberty's): delays 50 % to 50 %, slews 20-80 %
as is; setup = smallest t50(G fall) - t50(D) with Q reaching the new value and
the D->Q delay at most 10 % over the transparent delay (4.8 fF on Q); hold =
smallest t50(D) - t50(G fall) with Q moving less than 10 % of VDD; internal
energy = cell-supply energy - quiescent share - C_load VDD^2 on a rising Q.

Run: `python benches/bench.py LIB NETLIST CORNER RUN_DIR` (prints the table;
exit 1 on any mismatch), or `itsel.libcheck.crosscheck(...)`.  About 12-20 s
wall on 4 threads (about 50 CPU-s) for the extracted cell.

Tolerances (in `itsel/libcheck.py`): delays and transitions 5 % or 3 ps;
setup/hold 10 % or 10 ps; pin capacitance 10 %; leakage 10 %; internal power
10 %.  Measured agreement on the extracted cell (typ and slow): delays within
1.5 %, transitions 0.2 %, setup/hold within 3 %, capacitance 1.3 %, leakage
0.1 %, internal energy 0.2 %.  Structural rows must match exactly: G->Q
`rising_edge`, D->Q `positive_unate`, `setup_falling`/`hold_falling`.
