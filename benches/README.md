# Separate benches for the Liberty cross-check

A second code path, separate from `itsel.char`, that re-measures every kind
of Liberty entry of a latch cell or of a flip-flop with an active-low clear
at two operating points and compares it with the Liberty looked up
(bilinear, as STA does) at the bench's own measured slews
(`itsel.libcheck.crosscheck`).  Role-based: the benches find the pins by
their roles in the cell data (latch: `data`, `enable`, `q`; flop: `data`,
`clock`, `clear`, `q` and an optional `qn`; both `power`, `ground`); the
templates use their own net names (latch `d`, `g`, `q`; flop `d`, `c`, `r`,
`q`, `qn`; `vdd`, `0`) and the wrapper of
`itsel.sim.netlist.prepare_netlist` takes the pins in the CellSpec's order.
Corners come from `itsel.corners`.  A flop's master and slave latches are
told apart by when the cell data says they hold (clock high: master).

| file | what |
|---|---|
| `arc.sp` + `bench_arcs.py` | 13 input events (enable falls, data rises while it is low, enable rises and the output rises, ...): enable->q and data->q delays (50-50 %), output transitions (20-80 %), input slews, the output before every event (edge, sense, hold facts), the energy of every event, and, at the anchor, the delay-equivalent pin capacitance (copies of the driver chain driving plain capacitors 0-22 fF beside the pins) |
| `constraint.sp` + `bench_timing.py` | one setup/hold trial: data switches some offset before/after the enable falls; `.meas` of the crossing times, the output at the end, its excursion |
| `mpw.sp` + `bench_timing.py` | one enable high pulse (minimum pulse width): data switched while the enable is low, then a pulse of a given width; its 50 % width, 20-80 % rise and peak at the pin; the cell's storage nodes and the output before and after (a netlist without a storage node's name, or a trial without one of these measurements, raises `MpwBenchError`) |
| `leakage.sp` + `bench_leakage.py` | a DC sweep that walks the six (data, enable, q) states of the Liberty's `leakage_power` groups; supply and input-source currents in each |
| `flop_arc.sp` + `bench_flop_arcs.py` | flop: 26 input events from the cleared DC start (clear released with the clock low and high, the clock capturing 1 and 0, clock edges with d equal to q, the clear with the clock high and low, a capturing edge while the clear is held, data moves with the clock at either level ...): clock->q and clear->q delays and transitions, input slews, q before every event (edge, clear and function facts), every event's energy, and, at the anchor, the delay-equivalent capacitance of the clock, data and clear pins (every edge of each pin) |
| `flop_trial.sp` + `bench_flop_timing.py` | flop: one trial deck for setup/hold of the data and recovery/removal of the clear against the clock's rising edge, and for the clock's high and low and the clear's low pulse (storage nodes exposed as for the latch's pulse width) |
| `flop_leakage.sp` + `bench_flop_leakage.py` | flop: a DC sweep through the twelve (clock, data, clear, q) states of the Liberty's `leakage_power` groups (the clock only falls with d equal to q) |
| `bench_common.py` | context (roles -> nets, corner, wrapper, the ngspice cost of its decks), `BenchFigures`, the fixed chain's capacitors, loads, periods |
| `bench.py` | `measure_all`: every bench of one cell at one corner over a thread pool; command line; `upset_bench` (one hit on one storage node in hold, with `upset.sp`) |
| `upset_hit.sp` + `upset_bench.py` | the upset figures re-measured (hold Qcrit of a node, pair Qcrit, a strike at a given offset from the closing edge): one copy of the cell per run (the figures put up to 32 in one deck), 1 ps largest step (the figures 5 ps), the enable driven by an inverter pair of its own, the closing edge from its own probe run, its own flip criterion (a node or q ends 1.5 ns after the hit at another level than 10 ps before it) |

Driver: every input is driven by one fixed chain, an ideal source with a
40 ps ramp, a kit x1 inverter, a 0.84u/0.42u inverter whose output carries a
fixed capacitor, a 0 V probe, the pin.  It is never tuned to a slew.  Points:

| point | chain capacitor | load | slews seen (kit latch, typ / slow / fast) | used for |
|---|---|---|---|---|
| anchor | 12 fF | 23.4 fF | about 0.09 ns | delays, transitions, energies, setup/hold (recovery/removal), pin capacitance |
| fast | none | 23.4 fF | about 0.02 ns (0.04-0.07 on the DICE latch) | pulse widths (the kit's table has no point between 0.0186 and 0.516 ns); a flop's pulses take a chain of 4 x and 16 x stages here (`FAST_CHAIN_M`): 0.015-0.019 ns on the kit flop, 0.019-0.026 ns on the extracted DICE flop, whose 14-22 fF clock and clear pins the x1 chain drives at 0.09-0.15 ns |
| large | 250 fF | 300 fF | about 1.4 / 2.2 / 0.9 ns | the same figures at the large end |

A flop's complementary output (the kit flop's Q_N) carries 1 fF, the kit's
smallest load.

Definitions (the kit Liberty's), latch:

- delay 50 % at the pin to 50 % at the output; transition 20-80 % as is.
- setup = smallest t50(enable fall) - t50(data) with the output reaching the
  new value and the data->output delay at most 10 % over the transparent delay
  (4.8 fF on the output); hold = smallest t50(data) - t50(enable fall) with the
  output moving less than 10 % of VDD; 10 bisection trials over +-1.5 ns
  (anchor) or +-4 ns (large), the mid-point of the last failing and passing
  offsets at the pins.
- min_pulse_width (enable high): the narrowest pulse, t50 rise to t50 fall at
  the pin, that reaches 90 % of VDD and after which the storage nodes and the
  output are within 10 % of VDD of the new value (larger of write 1 and write
  0).  At slews from 0.5 ns the kit's figures are the full-swing triangle
  (about slew / 0.6): the 90 % swing requirement gives that.  A reference
  pulse that does not write, or a bisection without both a passing and a
  failing trial, raises `MpwBenchError` (never a NaN figure).
- pin capacitance: the delay-equivalent capacitor (the plain capacitor on the
  same chain with the same 50 % time at the driven node); rise/fall: mean over
  the pin's rising/falling edges; capacitance: their mean.
- leakage per state: VDD x (supply current + the current drawn from each high
  input source), a DC solution (the stacked internal nodes of a latch settle
  through leakage over microseconds; a transient slot of 3 ns read tens of times
  the true current); cell_leakage_power compared with the mean of the six.
- internal energy: the supply energy over the event's slot, minus the
  quiescent share, minus C_load VDD^2 when the output rises; input-pin
  (passive) energies the same with the output still, compared with the most
  specific `when` group of the pin consistent with the event's state.

Definitions, flop (a rising-edge flip-flop with an active-low clear; in
`bench_flop_arcs.py` and `bench_flop_timing.py`):

- clock->q (`rising_edge`): q rising (slot 3) and falling (slot 6), 50-50 %
  delay, 20-80 % transition; clear->q (`clear`, q falls as the clear falls:
  `positive_unate`): the clear with the clock high (slot 14; slot 23, the
  clock low, is kept in the record: on the kit flop both agree with its
  table within 2 %).  Facts: q changes on clock rises only, never on a data
  move (no data->q arc), goes to 0 on a clear fall, never moves on a clear
  rise, stays 0 through a capturing edge while the clear is held, and
  follows a flip-flop's function in every slot; the Liberty's `ff` group
  (`clocked_on`, `next_state`, `clear`) is checked against them.
- setup_rising = smallest t50(clock rise) - t50(data) at which q (holding
  the other value) takes the new data with its clock->q delay at most 10 %
  over the delay with the data switched 1.5 ns (4 ns) before the edge;
  hold_rising = smallest t50(data) - t50(clock rise) at which q (holding the
  new value) takes the old one with the delay at most 10 % over that with the
  data switched 1.5 ns (4 ns) after the edge; recovery_rising = smallest
  t50(clock rise) - t50(clear rise) at which q (cleared, data 1) takes the 1
  with the delay at most 10 % over the clear released long before;
  removal_rising = smallest t50(clear rise) - t50(clock rise) at which q
  (cleared, data 1) stays within 10 % of VDD of 0.  10 bisection trials as
  for the latch; the figure is the offset where the delay margin of the last
  passing and failing trials interpolates to 0 when both have one, else
  their mid-point.  4.8 fF on q.  (A 20 % delay limit for hold put the kit
  flop's anchor hold rise 10.3 ps under its Liberty, 10 % 4 ps over; a hold
  that asks q not to move at all 40-75 ps under: 10 % for every delay
  criterion.)
- min_pulse_width: clock high (`rise_constraint`; writes 1 and 0), clock low
  (`fall_constraint`; writes 1 and 0, the data moved while the clock was
  high), clear low (`fall_constraint`; clears a 1 with the clock high and
  with it low); each the largest of its writes.  A trial passes when q and
  every storage node are within 10 % of VDD of the level the function gives
  them, q's delay from the edge that moves it (leading edge; trailing edge
  of a clock-low pulse) is at most 20 % over a wide pulse's, and the pulse
  is complete: it reaches 90 % of the active level at the pin and its 50 %
  width is at least half the sum of its two edges' rail-to-rail times in the
  Liberty's edge model (20-80 % thresholds, slew_derate 1: a ramp's
  rail-to-rail time is its 20-80 % time / 0.6).  At slews from 0.5 ns the
  kit's flop widths are that (about slew / 0.6); on the fixed chain, whose
  edges end in slow tails, the 90 % swing alone gave 1.37-1.52 x the slew,
  8-17 % under the kit's.  (The latch's enable pulse keeps the 90 % swing
  alone.)
- pin capacitance: as for the latch, on every edge of the clock, data and
  clear pins in the arc sequence; rise and fall are the means over the
  pin's edges with the clear released (the clear's own: all its edges), as
  the characterizer's; each `rise/fall_capacitance_range` must hold every
  edge the bench measured, in clear too (within the capacitance tolerance
  of its ends).
- leakage per state: as for the latch, the twelve states; cell_leakage_power
  against their mean.
- internal energy: as for the latch (minus C_load VDD^2 when q rises and
  1 fF x VDD^2 when the complementary output rises); the Liberty's figure of
  an output event is the sum over the outputs that switch of their
  `internal_power` of that related pin (STA's sum).  Input-pin energies:
  every event that moves no output.

What differs from the characterizer on purpose: decks written for the benches, `.meas`
instead of numpy waveform analysis, one fixed driver chain instead of a
per-slew calibrated inverter, a different event sequence and energy window,
DC leakage.

Run: `python benches/bench.py LIB NETLIST CORNER RUN_DIR [CELL | kit:CELL]`
(prints the table; exit 1 on any mismatch).  About 110 ngspice runs for a
latch, 265-267 for a flop (6 constraints x 10 trials and 5 reference trials,
6 pulse writes x 11 trials, at two points each; two arc decks; the leakage
sweep once to three times): in tests/test_benches_flop.py the kit's
sg13g2_dfrbp_1 on its schematic netlist took 309 CPU seconds at typ, the
extracted dice_dffr_x1 413 (typ) and 594 (slow), on a shared machine (the
same benches took up to 1.5 x that under load).

Flop agreement (tests/test_benches_flop.py): on the kit's sg13g2_dfrbp_1
(schematic netlist, typ) every fact, delay, transition, setup, hold,
recovery, removal, pulse width, range, leakage state and the CLK
capacitances agree with the kit's typ Liberty; the D and RESET_B
capacitances and the internal power do not (listed in the test with their
reasons: the kit's pin figures lie above its netlist's load, as for the
characterizer; the kit's flop power tables keep the load's energy and stand
the same event under Q and Q_N).  On the built dice_dffr_x1 every row
agrees at typ and at slow except the input-pin energies of six bench events
in states the Liberty has no when-group for (its default group, the mean of
the characterizer's events, is 4.5-6.9 x the bench's energy of the clock
falls and the data fall there, of the other sign for the clear's release,
0.8 fJ off for the clock rise) and, at slow, the clock-high pulse width at
the large end (10.005 % under the bench's full-swing pulse).

Tolerances (in `itsel/libcheck.py`): delays and transitions 5 % or 3 ps;
setup/hold (recovery/removal) 10 % or 10 ps; min pulse width 10 % or 10 ps
(and the arcs must be 1-D, on the pin with related_pin itself: a latch's one
`rise_constraint` on the enable; a flop's `rise_constraint` and
`fall_constraint` on the clock and one `fall_constraint` on the clear); pin
capacitance 10 % or 0.2 fF; leakage 10 %; internal power 10 %.  Ranges:
every delay, transition and power table spans the kit's slew index 0.0186-2.5074 ns and load index
0.001-0.3 pF with at least 5 points a side, every constraint table at least
3 x 3 over the slews; each input's max_transition 2.5074, the output's
max_capacitance 0.3 (read from the kit's Liberty templates).  A scalar power
table (one number for every slew and load) passes only as 0, the entry of an
event that cannot happen (the kit's flop writes its clear's q rise power so).
