# dice_dffr_x1: what its write path costs and what it buys (schematic level)

Every figure here is measured on the schematic netlists alone, not on
an extraction. The CDL transistors carry their own model capacitances, and the
netlists have no wiring capacitance and no resistance. Extracted figures will
differ. The closing-edge Qcrit of dice_lat_x1 (README, upset table: 53.91 fC typ,
39.84 fC slow, extracted) cannot be compared with the figures below.

## Netlists compared
- **drawn**: `cells/dice_dffr_x1/dice_dffr_x1.cdl`, 62 transistors. Each master
  node has its own driver: X0 <- DB0 and X2 <- DB2, two inverters of DI = NAND(D,
  RESET_B); X1 <- DN1 and X3 <- DN3, two separate NANDs. Each slave node has its own
  inverter, each fed by a different master node.
- **shared**: `tests/cases/dffr/dice_dffr_shared_write.cdl`, subcircuit
  `dice_dffr_shared_write`, 52 transistors. This is the write path of the DICE
  latch: X0 and X2 from one net DB = !DI, X1 and X3 from one net DN = NAND(D,
  RESET_B), Y0 and Y2 from one net YB = !X3, Y1 and Y3 from one net YN = !X2. Each
  shared driver keeps the size of the drawn driver it continues. Every other device
  has the same name and size as in the drawn cell.
- **shared_w2**: the same file, subcircuit `dice_dffr_shared_write_w2`. Each
  shared driver has the summed width of the two drawn drivers it replaces. This
  gives the same drive per written node and the same D gate width as the drawn
  cell, so it is the stronger of the two variants.

## Table
Command: `.venv/bin/python scripts/write_path_study.py RUN_DIR --jobs 3` (RUN_DIR: any
folder outside the repository's build/). Commit: `84fc8cc`, a clean checkout of it
(its own Python tree on the path). The run took 1746 s on 3 ngspice jobs, beside
other runs on the machine: 1425 ngspice runs, 43.1 CPU-minutes. Every figure below
is the one an earlier run on a working tree (efd3f89 with uncommitted changes, 2
jobs, 1479 runs, 57.4 CPU-minutes) gave; only the cost row differs. Typ is 1.20 V,
25 C, mos_tt; slow is 1.08 V, 125 C, mos_ss.

| figure | drawn typ | drawn slow | shared typ | shared slow | shared_w2 typ | shared_w2 slow |
|---|---|---|---|---|---|---|
| transistors | 62 | 62 | 52 | 52 | 52 | 52 |
| total gate width (um) | 39.57 | 39.57 | 32.55 | 32.55 | 39.57 | 39.57 |
| D pin gate width (um) | 3.68 | 3.68 | 2.39 | 2.39 | 3.68 | 3.68 |
| CLK pin gate width (um) | 4.44 | 4.44 | 4.44 | 4.44 | 4.44 | 4.44 |
| RESET_B pin gate width (um) | 7.55 | 7.55 | 6.26 | 6.26 | 7.55 | 7.55 |
| master window at CLK rise: lowest single-node Qcrit, fC (node/value at time) | none up to 200 (all 488 grid points at 200: 0 flip) | none up to 200 (all 488 grid points at 200: 0 flip) | 35.94 (X1/0 at -50 ps) | 26.56 (X1/0 at -60 ps) | 50.78 (X1/0 at -50 ps) | 37.50 (X1/0 at -60 ps) |
| master window: strike times that flip at 50 fC | no flip | no flip | -182 .. -7 ps | -278 .. +6 ps | no flip | -127 .. -18 ps |
| slave window at CLK fall: lowest single-node Qcrit, fC | none up to 200 (all 488 grid points at 200: 0 flip) | none up to 200 (all 488 grid points at 200: 0 flip) | 34.38 (Y2/1 at -80 ps) | 24.22 (Y2/1 at -100 ps) | 49.22 (Y0/1 at -70 ps) | 34.38 (Y2/1 at -100 ps) |
| slave window: strike times that flip at 50 fC | no flip | no flip | -178 .. -38 ps | -258 .. -43 ps | -84 .. -64 ps | -166 .. -65 ps |
| master node struck at the slave's closing edge (CLK fall): lowest Qcrit, fC (20 ps grid) | none up to 200 | none up to 200 | 41.41 (X3/1 at -140 ps); flips at 50 fC -240 .. -100 ps | 32.03 (X3/1 at -180 ps); flips at 50 fC -340 .. -140 ps | 40.62 (X3/1 at -120 ps); flips at 50 fC -240 .. -100 ps | 30.47 (X3/1 at -220 ps); flips at 50 fC -360 .. -120 ps |
| hold Qcrit, master, lowest over nodes and values (fC) | none up to 200 | none up to 200 | none up to 200 | none up to 200 | none up to 200 | none up to 200 |
| hold Qcrit, slave, lowest over nodes and values (fC) | none up to 200 | none up to 200 | none up to 200 | none up to 200 | none up to 200 | none up to 200 |
| D -> master write delay r/f (ps, D pin to the last of X0..X3) | 160.8 / 177.7 | 261.3 / 282.6 | 201.0 / 188.5 | 321.9 / 300.9 | 160.5 / 187.5 | 258.1 / 297.6 |
| setup r/f (ps, at the pins) | 205.8 / 207.9 | 334.9 / 332.1 | 255.4 / 227.0 | 411.2 / 364.1 | 221.0 / 232.6 | 355.0 / 369.9 |
| CLK -> Q r/f (ps, the setup reference, 5 fF) | 107.1 / 138.3 | 169.9 / 221.4 | 129.4 / 159.3 | 205.7 / 255.4 | 101.9 / 137.3 | 160.9 / 219.3 |
| ngspice runs, CPU (upset + timing) | 373 runs, 13.1 CPU-min | 373 runs, 13.3 CPU-min | 173 runs, 3.7 CPU-min | 176 runs, 4.5 CPU-min | 176 runs, 4.1 CPU-min | 154 runs, 4.5 CPU-min |

The drawn cell's cost is mostly spent on showing that nothing flips: the charge
search climbs to 200 fC, and then every 10 ps grid point is simulated at 200 fC.

## What it buys
- **Master at the capturing edge (CLK rise).**
  - With a shared write path, one struck master node is captured as a flip. Qcrit is 35.9 fC at typ and 26.6 fC at slow, or 50.8 / 37.5 fC when the shared drivers have the summed width.
  - The weakest point is X1/0 about 50-60 ps before the edge in every variant.
  - With a write net per node, nothing flips up to 200 fC at any node, value or time from -500 to +100 ps, at typ and at slow.
- **Slave at its closing edge (CLK fall).** The slave's own nodes behave the same way. Qcrit is 34.4 / 24.2 fC for shared and 49.2 / 34.4 fC for shared_w2 (typ / slow), against no flip up to 200 fC for the drawn cell.
- **Master nodes struck at the slave's closing edge.**
  - The product's benches do not run this case. In the shared variants X3 drives both Y0 and Y2 through YB, and one strike on X3 (stored 1), 100-360 ps before CLK falls, flips the flop. Qcrit is 41.4 / 32.0 fC for shared and 40.6 / 30.5 fC for shared_w2 (typ / slow).
  - In the drawn cell each master node drives one slave node, and nothing flips up to 200 fC.
  - A wider shared driver does not help here: the shared net carries the struck node's value faithfully.
- **Hold.** A single node in hold flips no variant up to 200 fC, as expected of a DICE. The write path only matters at the edges.
- **Summary.** Measured against the 50 fC target at slow, only the drawn write path passes, and it does so with no flip up to 200 fC. Doubling the shared drivers does not make the shared variant pass: 37.5 / 34.4 / 30.5 fC at slow. The topology, not the drive strength, carries the result.

## What it costs
- **Area.** The drawn cell has 10 more transistors than either shared variant (62 against 52). Against the size-for-size variant (shared) it has +7.0 um of gate width (39.57 against 32.55 um). Against shared_w2 the gate width is the same.
- **Pin load.** D carries +1.29 um of gate width against shared (3.68 against 2.39 um); against shared_w2 it is the same. RESET_B also carries +1.29 um (7.55 against 6.26 um), because the dropped NANDs also take RESET_B. CLK is unchanged (4.44 um): the pass gates and the clock inverter are the same in all three.
- **Speed.** There is no speed cost; the drawn cell is the fastest.
  - Against shared, the drawn cell's D -> master write delay is 40 / 11 ps shorter at typ (r/f). Its setup is 50 / 19 ps shorter and its CLK -> Q 22 / 21 ps shorter.
  - Against shared_w2, write delays are within 10 ps, and the drawn cell's setup is 15 / 25 ps shorter.
  - shared_w2's CLK -> Q is up to 5 ps shorter, because its slave inverters are twice as wide.

## How each figure is measured (`scripts/write_path_study.py`)
The three netlists go through the same benches with the same plan.
- **Static figures.** These come from the CDL. Transistors count m. The total gate width is the sum of W x m. A pin's gate width is the sum of W x m over the gates on that pin.
- **Upset benches.**
  - The upset figures use the product's own benches (`itsel.sim.strike.StrikeSession` with `allow_schematic`, `probe`). The settings are the fast plan's, `UpsetPlan()`: event time steps and 8 copies per deck.
  - The pulse is a double exponential with tau_r 5 ps and tau_f 50 ps. ngspice's integral of every pulse is checked against the stated charge.
  - The cell data come from `cells/dice_dffr_x1/cell.json`, with the subcircuit taken by name.
- **Hold Qcrit.** `itsel.sim.qcrit.bisect_many` over every node and value, bisecting on [0, 200 fC].
- **Windows.**
  - The windows use `itsel.sim.window.closing_window_fast`: -500 to +100 ps on a 10 ps grid and a 50 fC scan. The coarse scan simulates every 4th point; the flip span's ends are then bisected to 1 ps, and the charge is searched on the 200 fC / 2^8 lattice with refinement next to the weak points.
  - A window with no flip up to 200 fC is simulated again at 200 fC on every point of the 10 ps grid.
- **Master nodes at the slave's edge.** This is the study's own bench, built on the product's `Probe.edge_strike` and `StrikeSession.run`. Every 20 ps from -500 to +100 ps is struck at 50 fC, followed by a bisection on the same lattice over the points that flipped. The weakest point is found on the 20 ps grid only.
- **Timing.**
  - D and CLK come through the product's bench driver (two x1 inverters) from 20 ps source edges. RESET_B is tied high, Q carries 5 fF, and no step exceeds 2 ps.
  - Write delay: CLK is held low, and the delay runs from the D pin's 50 % point to the last of X0..X3 crossing 50 %.
  - Setup uses the characterizer's criterion. Q must end within 10 % of VDD of the new value. Its 50 % crossing must come at most 1.1 x the reference CLK -> Q after CLK, where the reference has D 2 ns (x the corner's time scale) before the edge. The source offset is bisected to 1 ps, and the result is reported pin to pin at 50 %.
- **Determinism.** A second run of `--variants shared --corners typ_1p20V_25C` gave the same figures, the same 138 upset runs and the same 25414 time points (on the efd3f89 working tree); the run of 84fc8cc above gave every figure of the earlier run.

## Not measured
- **Extracted netlists.** Layout exists only for the drawn cell. Wiring capacitance on the storage and write nets raises Qcrit, and on a shared write net it also sets how far the net is dragged.
- **Fast corner, hold time, and pair Qcrit.** Pair Qcrit means equal charge on two nodes in hold; no write path is involved there, since the pass gates are off.
- **Strikes on the write nets themselves** (DB0, DN1, YB0... or DB, DN, YB, YN). The product's benches struck storage nodes only at 84fc8cc, the run above (since, they strike the write nets a cell's data list too: dice_lat_x1's; this cell's data list none). A strike on a shared write net at the closing edge reaches two same-value nodes directly, so it is likely to be at least as weak as the figures above. A strike on a per-node write net reaches one node.
- **The weakest cross-strike point between the 20 ps grid points.**
