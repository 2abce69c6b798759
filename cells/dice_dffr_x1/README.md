# dice_dffr_x1 — DICE D flip-flop with asynchronous clear

Positive-edge D flip-flop with active-low asynchronous clear, pins as the
kit's sg13g2_dfrbp_1 (CLK, D, RESET_B, Q). Master and slave are both DICE
latches (four storage nodes each, two interlocked pairs; no two same-value
nodes on one diffusion island: 4 NMOS islands, each in its own closed ptap
ring). `make` builds it (`itsel build dice_dffr_x1`); its views are in
`lib/` (LEF, Liberty at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C) and
in `build/dice_dffr_x1/` (CDL, Verilog with specify, datasheet).

| file | what |
|---|---|
| `dice_dffr_x1.cdl` | the schematic in the kit's device names (62 transistors); its header explains every part |
| `cell.json` | pins and roles, storage nodes and sensitive pairs, device groups, NMOS islands, the Liberty's table indices |
| `dice_dffr_x1.v` | the Verilog model the function gate compares the extracted cell with |
| `layout.py` | the layout plan (placement and routing as data; widths read from the CDL), drawn by ITSEL's klayout.db generator; it carries its own small deterministic maze router (Metal1 vertical, Metal2 horizontal, rules kept by construction) |
| `write_path.md` | what the write path costs and buys, measured at schematic level (`scripts/write_path_study.py`) |

## The circuit

- Master transparent while CLK is low (NMOS pass gates on CLKB), slave
  transparent while CLK is high (NMOS pass gates on CLK itself).
- Write path: each master node is written by its own driver (X0 <- DB0,
  X2 <- DB2, two inverters of DI = NAND(D, RESET_B); X1 <- DN1, X3 <- DN3,
  two NANDs of their own), and each slave node by its own inverter fed by a
  different master node. No write net feeds two storage nodes, so one strike
  on a write path reaches one node. The latch dice_lat_x1 shared its write
  nets until it too gave each node its own driver (README, The storage cells
  beside the kit's): one strike at its closing edge then reached two
  same-value nodes (39.84 fC at slow in the build of 68d0992). *dice_dffr_x1: what its write path costs and what it buys* sets this cell beside the
  same cell with the latch's shared write path, at schematic level: the
  shared write path flips at 26.6 fC (master, CLK rise) and 24.2 fC (slave,
  CLK fall) at slow, 37.5 / 34.4 fC with its shared drivers twice as wide;
  the drawn write path flips at neither edge up to 200 fC. It costs 10
  transistors and 1.29 um more gate width on D and on RESET_B than the
  shared one, and no delay (the drawn cell's setup and CLK->Q are the
  shortest of the three).
- Clear: every one of the 8 storage nodes has its own clear transistor (NMOS
  to VSS on RST = !RESET_B for the polarity-1 nodes, PMOS to VDD on RESET_B
  for the others), so a clear forces all four nodes of both latches whatever
  the clock does (a clear that reached fewer would be undone by the
  interlock). The function gate releases the clear with CLK low (1.5 ns)
  and with CLK high (19.5 ns, 29.5 ns) and checks that Q stays low
  (`itsel.sim.func`, `FLOP_STIMULUS`).
- The clock's Metal3 pin ends CLOCK_END_Y (0.31 um) from the top and bottom
  edges, clear of the platform's rail via stacks (the build's DRC under a
  PDN strap).

## Tables

Delay, transition and power tables are 5 x 5 over the kit's index range
(slews 0.0186 / 0.0966 / 0.3294 / 1.263 / 2.5074 ns, loads 0.001 / 0.0234 /
0.0648 / 0.18 / 0.3 pF, the anchor point among them; `cell.json`
`characterization`); constraint and pulse-width tables use the kit's four
slews. The characterization of this 62-transistor cell at the kit's full
index cost about 35 CPU-minutes at typ (the build's ledger, summary.json
figures.cost, under the load of other runs), with these tables 25-35 per
corner; CI time needs less (GAPS, the budget rows). With three constraint slews (0.0186 / 0.51636 / 2.5074 ns)
the setup re-interpolated at 1.263 ns came 51 ps (24 %) off the measured one
at typ (the constraint records, char_log.json, of `itsel build dice_dffr_x1`
with the kit's full index on the working tree of 2026-12-18 before cell.json
named its indices, re-interpolated by a probe not kept as a command), outside
the cross-check's 10 % / 10 ps, so the constraint index stays the kit's. The
same probe on dice_lat_x1's built 7 x 7 tables found these 5 x 5 points
re-interpolating the others within 3.8 % (the cross-check allows 5 %).

### Hold: the criterion, beside the kit's

The hold (hold_rising) is the smallest D-after-CLK skew at which Q, which
holds the new D, takes the old one with its CLK->Q delay at most 20 % over
the delay with D moved long after the edge (`itsel.char.stimuli.HOLD_PUSHOUT`;
setup and recovery allow 10 %). The separate benches' hold trial
(`benches/bench_flop_timing.py`, which allows 10 %) was run with both limits
on the kit's sg13g2_dfrbp_1 (its schematic) and on this cell (the build's
extraction), each against its own Liberty looked up at the slews the trial
measured at the pins:

- At the fastest edges (the fast point's driver chains: 0.011-0.035 ns at
  the pins, by the tables' first slew index, 0.0186 ns, where the Liberty is
  read nearly at its own point), the kit's entries lie 0.2-2.7 ps from the
  bench's figure at 20 % and 6-24 ps (less negative) from its figure at
  10 %, at typ, slow and fast; this cell's lie 0.8-4.7 ps from 20 % and
  13-66 ps from 10 % (D rising: 35.5 / 65.5 / 27.5 ps at typ / slow / fast). The
  characterizer's 20 % is the criterion the kit's own entries follow there.
- At the anchor's edges (0.05-0.25 ns, where the Liberty is interpolated
  between its 0.0186 and 0.51636 ns points) both cells' entries lie near the
  bench's 10 % figure (the kit's within 0.2-14.6 ps, this cell's within
  0.5-8.3 ps) and 4-60 ps less negative than its 20 % figure; the benches'
  cross-check at this point (10 %, within 10 % or 10 ps), which CI runs on
  the kit's cell at typ and on this cell at typ and slow, passes there.

This cell's hold depends more on the criterion than the kit's: at the
fastest edges a 10 % limit gives 13-66 ps less negative holds, where the
kit's come 6-24 ps less negative. A design that wants the stricter 10 %
hold at fast edges adds that margin.

Run: `.venv/bin/python scripts/hold_study.py RUN_DIR --cells sg13g2_dfrbp_1
--jobs 2` and `--cells dice_dffr_x1 --jobs 6` (fastest edges), the same with
`--point anchor` (anchor edges); this cell's extraction and Liberty are those
of build/dice_dffr_x1, made by `make` from the code of 84fc8cc (the commit
that adds this section changes none of the code its hold tables come from).

| cell | corner | table | edges | D / CLK slew at the pins (ns) | Liberty (ns) | bench, 10 % (ns) | bench, 20 % (ns) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | typ | rise_constraint | fastest | 0.0149 / 0.0152 | -0.0556 | -0.0447 | -0.0572 |
| sg13g2_dfrbp_1 | typ | fall_constraint | fastest | 0.0182 / 0.0152 | -0.0324 | -0.0233 | -0.0351 |
| sg13g2_dfrbp_1 | slow | rise_constraint | fastest | 0.0230 / 0.0238 | -0.0937 | -0.0701 | -0.0939 |
| sg13g2_dfrbp_1 | slow | fall_constraint | fastest | 0.0285 / 0.0238 | -0.0490 | -0.0331 | -0.0509 |
| sg13g2_dfrbp_1 | fast | rise_constraint | fastest | 0.0109 / 0.0113 | -0.0381 | -0.0322 | -0.0399 |
| sg13g2_dfrbp_1 | fast | fall_constraint | fastest | 0.0121 / 0.0112 | -0.0217 | -0.0149 | -0.0227 |
| sg13g2_dfrbp_1 | typ | rise_constraint | anchor | 0.0778 / 0.0905 | -0.0644 | -0.0614 | -0.0738 |
| sg13g2_dfrbp_1 | typ | fall_constraint | anchor | 0.0809 / 0.0894 | -0.0372 | -0.0286 | -0.0416 |
| sg13g2_dfrbp_1 | slow | rise_constraint | anchor | 0.1197 / 0.1373 | -0.1110 | -0.0964 | -0.1204 |
| sg13g2_dfrbp_1 | slow | fall_constraint | anchor | 0.1348 / 0.1357 | -0.0594 | -0.0458 | -0.0662 |
| sg13g2_dfrbp_1 | fast | rise_constraint | anchor | 0.0506 / 0.0592 | -0.0424 | -0.0426 | -0.0494 |
| sg13g2_dfrbp_1 | fast | fall_constraint | anchor | 0.0552 / 0.0585 | -0.0240 | -0.0196 | -0.0283 |
| dice_dffr_x1 | typ | rise_constraint | fastest | 0.0182 / 0.0190 | -0.1094 | -0.0739 | -0.1141 |
| dice_dffr_x1 | typ | fall_constraint | fastest | 0.0223 / 0.0191 | -0.2087 | -0.1881 | -0.2114 |
| dice_dffr_x1 | slow | rise_constraint | fastest | 0.0277 / 0.0292 | -0.1842 | -0.1187 | -0.1877 |
| dice_dffr_x1 | slow | fall_constraint | fastest | 0.0348 / 0.0293 | -0.3318 | -0.2963 | -0.3326 |
| dice_dffr_x1 | fast | rise_constraint | fastest | 0.0127 / 0.0136 | -0.0836 | -0.0561 | -0.0883 |
| dice_dffr_x1 | fast | fall_constraint | fastest | 0.0150 / 0.0136 | -0.1348 | -0.1215 | -0.1384 |
| dice_dffr_x1 | typ | rise_constraint | anchor | 0.1622 / 0.1536 | -0.1796 | -0.1801 | -0.2194 |
| dice_dffr_x1 | typ | fall_constraint | anchor | 0.1469 / 0.1579 | -0.2685 | -0.2630 | -0.2910 |
| dice_dffr_x1 | slow | rise_constraint | anchor | 0.2456 / 0.2331 | -0.2925 | -0.2898 | -0.3528 |
| dice_dffr_x1 | slow | fall_constraint | anchor | 0.2423 / 0.2387 | -0.4325 | -0.4242 | -0.4686 |
| dice_dffr_x1 | fast | rise_constraint | anchor | 0.1052 / 0.1004 | -0.1268 | -0.1276 | -0.1558 |
| dice_dffr_x1 | fast | fall_constraint | anchor | 0.1025 / 0.1030 | -0.1728 | -0.1741 | -0.1936 |

### D's capacitance, rise against fall

The Liberty's rise and fall capacitance of a pin are the means over the
pin's edges in the characterizer's arc sequence, at every slew of the
index, in operation: for D and CLK the edges with RESET_B released (the
clear's own: all its edges); the `rise/fall_capacitance_range` holds every
edge, in clear too. With RESET_B low, D's falling edges load it 1.2-2.2 fF
less, and a mean over every edge (as before) put D's fall below its rise at
every corner. In operation D's fall lies above its rise at the slews up to
0.33 ns (at 0.0966 ns, typ: 12.15-12.31 fF against 11.57 fF, and the
separate bench at its anchor: 12.33 against 11.81 fF), and below it at
1.263 and 2.5074 ns (typ, 2.5074 ns: 12.99-13.33 against 13.99-14.01 fF,
the rising edges loading the pin more as the slew grows); over the index
the means are, from `make` on the tree of the commit that adds this section (the
Liberty files of build/dice_dffr_x1):

| corner | D rise (fF) | D fall (fF) | D rise range (fF) | D fall range (fF) |
|---|---|---|---|---|
| typ | 12.370 | 12.463 | 10.65-14.01 | 9.93-13.33 |
| slow | 11.777 | 11.955 | 10.36-13.11 | 9.64-12.76 |
| fast | 13.142 | 13.048 | 10.94-15.19 | 10.26-14.08 |

At the fast corner the large slews' share keeps the mean rise 0.09 fF above
the fall.
