# Independent benches for the Liberty cross-check

A second code path, separate from `itsel.char`, that re-measures one point of
every kind of Liberty entry of `dice_lat_x1` and compares it with the Liberty
looked up (bilinear, as STA does) at the bench's own measured slews.

| file | what |
|---|---|
| `arc.sp` | G->Q and D->Q delays (50-50 %), Q transitions (20-80 %), input slews, Q at the end of every phase (edge, sense, hold-on-falling-G facts), G->Q rise internal energy, charge into D and G |
| `constraint.sp` | one setup/hold trial: D switches some offset before/after G falls; `.meas` of the crossing times, Q at the end, Q's excursion |
| `mpw.sp` | one G high pulse (minimum pulse width): D switched while G is low, then a pulse of a given width; `.meas` of the pulse's 50 % width and 20-80 % rise at the pin, and of X0..X3 and Q before the pulse and at the end |
| `leakage.sp` | the six states (D, G, Q) of the Liberty's `leakage_power` groups, cell-supply current averaged in each |
| `bench.py` | fills the templates (`string.Template`), runs them (`itsel.sim.ngspice.run_deck`), bisects setup/hold (10 steps), bisects the G pulse width (10 steps, each write direction), returns the figures |

What differs from the characterizer on purpose: hand-written decks, `.meas`
instead of numpy waveform analysis, inputs through a fixed two-inverter chain
(kit x1 inverter, then 0.84u/0.42u with 8 fF) instead of a per-slew calibrated
inverter, a different event sequence and energy window.  What is shared is the
definition of each figure (the Liberty's): delays 50 % to 50 %, slews 20-80 %
as is; setup = smallest t50(G fall) - t50(D) with Q reaching the new value and
the D->Q delay at most 10 % over the transparent delay (4.8 fF on Q); hold =
smallest t50(D) - t50(G fall) with Q moving less than 10 % of VDD; internal
energy = cell-supply energy - quiescent share - C_load VDD^2 on a rising Q;
min_pulse_width (G high) = the narrowest G pulse, t50 rise to t50 fall at the
pin, after which the four storage nodes X0..X3 and Q end within 10 % of VDD of
the new D value (the larger of the write-1 and write-0 figures, mid-point of
the last failing and passing widths; the bench reads the nodes 2-3 ns after the
pulse, the characterizer 1-1.8 ns), looked up in the Liberty at the bench's
measured G rise slew.  Both drive G through a real gate chain (here the fixed
two-inverter chain; in itsel.char a kit x1 inverter before a calibrated one):
the figure depends on the pulse's tails, not only on its 20-80 % slew (with
the single ramp-driven inverter of the other tables it came out 20 % larger).

Run: `python benches/bench.py LIB NETLIST CORNER RUN_DIR` (prints the table;
exit 1 on any mismatch), or `itsel.libcheck.crosscheck(...)`.  About 25-40 s
wall on 3 threads for the extracted cell (the 20 pulse-width trials added
about 10 s).

Tolerances (in `itsel/libcheck.py`): delays and transitions 5 % or 3 ps;
setup/hold 10 % or 10 ps; min pulse width 10 % or 10 ps (and the arc must be
one 1-D `rise_constraint` on G, related_pin G); pin capacitance 10 %; leakage
10 %; internal power 10 %. Measured agreement on the extracted cell (typ and
slow): delays within 1.5 %, transitions 0.2 %, setup/hold within 3 %,
capacitance 1.3 %, leakage 0.1 %, internal energy 0.2 %; min pulse width 0.6 %
(typ) and 2.7 % (slow) at the bench's G slew (0.111 / 0.169 ns), 4 % on the
schematic. Structural rows must match exactly: G->Q `rising_edge`, D->Q
`positive_unate`, `setup_falling`/`hold_falling`.
