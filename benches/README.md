# Independent benches for the Liberty cross-check

A second code path, separate from `itsel.char`, that re-measures every kind
of Liberty entry of a latch cell at two operating points and compares it with
the Liberty looked up (bilinear, as STA does) at the bench's own measured
slews (`itsel.libcheck.crosscheck`).  Role-based: the benches find the pins by
their roles in the cell data (`data`, `enable`, `q`, `power`, `ground`); the
templates use their own net names (`d`, `g`, `q`, `vdd`, `0`) and the wrapper
of `itsel.sim.netlist.prepare_netlist` takes the pins in the CellSpec's order.
Corners come from `itsel.corners`.

| file | what |
|---|---|
| `arc.sp` + `bench_arcs.py` | 13 input events (enable falls, data rises while it is low, enable rises and the output rises, ...): enable->q and data->q delays (50-50 %), output transitions (20-80 %), input slews, the output before every event (edge, sense, hold facts), the energy of every event, and, at the anchor, the delay-equivalent pin capacitance (copies of the driver chain driving plain capacitors 0-22 fF beside the pins) |
| `constraint.sp` + `bench_timing.py` | one setup/hold trial: data switches some offset before/after the enable falls; `.meas` of the crossing times, the output at the end, its excursion |
| `mpw.sp` + `bench_timing.py` | one enable high pulse (minimum pulse width): data switched while the enable is low, then a pulse of a given width; its 50 % width, 20-80 % rise and peak at the pin; the cell's storage nodes and the output before and after (a netlist without a storage node's name, or a trial without one of these measurements, raises `MpwBenchError`) |
| `leakage.sp` + `bench_leakage.py` | a DC sweep that walks the six (data, enable, q) states of the Liberty's `leakage_power` groups; supply and input-source currents in each |
| `bench_common.py` | context (roles -> nets, corner, wrapper), `BenchFigures`, the fixed chain's capacitors, loads, periods |
| `bench.py` | `measure_all`: every bench of one cell at one corner over a thread pool; command line; `upset_bench` (one hit on one storage node in hold, with `upset.sp`) |
| `upset_hit.sp` + `upset_bench.py` | the upset figures re-measured (hold Qcrit of a node, pair Qcrit, a strike at a given offset from the closing edge): one copy of the cell per run (the figures put up to 32 in one deck), 1 ps largest step (the figures 5 ps), the enable driven by an inverter pair of its own, the closing edge from its own probe run, its own flip criterion (a node or q ends 1.5 ns after the hit at another level than 10 ps before it) |

Driver: every input is driven by one fixed chain, an ideal source with a
40 ps ramp, a kit x1 inverter, a 0.84u/0.42u inverter whose output carries a
fixed capacitor, a 0 V probe, the pin.  It is never tuned to a slew.  Points:

| point | chain capacitor | load | slews seen (kit latch, typ / slow / fast) | used for |
|---|---|---|---|---|
| anchor | 12 fF | 23.4 fF | about 0.09 ns | delays, transitions, energies, setup/hold, pin capacitance |
| fast | none | 23.4 fF | about 0.02 ns (0.04-0.07 on the DICE) | enable pulse width (the kit's table has no point between 0.0186 and 0.516 ns) |
| large | 250 fF | 300 fF | about 1.4 / 2.2 / 0.9 ns | the same figures at the large end |

Definitions (the kit Liberty's):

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

What differs from the characterizer on purpose: hand-written decks, `.meas`
instead of numpy waveform analysis, one fixed driver chain instead of a
per-slew calibrated inverter, a different event sequence and energy window,
DC leakage.

Run: `python benches/bench.py LIB NETLIST CORNER RUN_DIR [CELL | kit:CELL]`
(prints the table; exit 1 on any mismatch).  About 110 ngspice runs.

Tolerances (in `itsel/libcheck.py`): delays and transitions 5 % or 3 ps;
setup/hold 10 % or 10 ps; min pulse width 10 % or 10 ps (and the arc must be
one 1-D `rise_constraint` on the enable, related_pin itself); pin capacitance
10 %; leakage 10 %; internal power 10 %.  Ranges: every delay, transition and
power table spans the kit's slew index 0.0186-2.5074 ns and load index
0.001-0.3 pF with at least 5 points a side, every constraint table at least
3 x 3 over the slews; each input's max_transition 2.5074, the output's
max_capacitance 0.3 (read from the kit's Liberty templates).
