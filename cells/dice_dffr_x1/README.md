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
  on a write path reaches one node. The latch dice_lat_x1 shares its write
  nets, and one strike at its closing edge reaches two same-value nodes
  (39.84 fC at slow, GAPS.md). `write_path.md` sets this cell beside the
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
corner; CI time needs less (GAPS.md). With three constraint slews (0.0186 / 0.51636 / 2.5074 ns)
the setup re-interpolated at 1.263 ns came 51 ps (24 %) off the measured one
at typ (the constraint records, char_log.json, of `itsel build dice_dffr_x1`
with the kit's full index on the working tree of 2026-12-18 before cell.json
named its indices, re-interpolated by a probe not kept as a command), outside
the cross-check's 10 % / 10 ps, so the constraint index stays the kit's. The
same probe on dice_lat_x1's built 7 x 7 tables found these 5 x 5 points
re-interpolating the others within 3.8 % (the cross-check allows 5 %).
