# GAPS: what release 1 does not meet yet

The one list of what is not met: every figure not yet met, and every cell, command,
corner, view, fault case and proof of release 1 that is not built yet. `.ci/run` prints
it; no release is cut while it holds a row. Written by `itsel report --gaps` from the
build and the one data file `targets.json`: its figure targets and the release-1 items of
its release section.

## Figures not yet met

Each row: figure, target, measured, where. Figures at the kit's anchor point are
itsel.char.anchor_figures of the Liberty files; the characterizer's rows compare it, run
on the kit's own cells, with the kit's Liberty (`itsel kitcheck`,
build/kitcheck/summary.json); the cross-check rows are those of a built Liberty against
the benches of benches/ that targets.json lists as open.

| figure | target | measured | where |
|---|---|---|---|
| dice_lat_x1 G->Q delay, Q falling (ns), typ | <= 0.2768 (1.1 x sg13g2_dlhq_1's 0.2516) | 0.3308 | build/dice_lat_x1/dice_lat_x1_typ_1p20V_25C.lib at the kit anchor (0.0966 ns, 23.4 fF); sg13g2_dlhq_1 from the kit's Liberty |
| dice_lat_x1 D pin capacitance (fF), typ | <= 4.565 (2 x sg13g2_dlhq_1's 2.283) | 12.81 | build/dice_lat_x1/dice_lat_x1_typ_1p20V_25C.lib at the kit anchor (0.0966 ns, 23.4 fF); sg13g2_dlhq_1 from the kit's Liberty |
| dice_lat_x1 G pin capacitance (fF), typ | <= 4.567 (2 x sg13g2_dlhq_1's 2.283) | 9.436 | build/dice_lat_x1/dice_lat_x1_typ_1p20V_25C.lib at the kit anchor (0.0966 ns, 23.4 fF); sg13g2_dlhq_1 from the kit's Liberty |
| dice_lat_x1 Qcrit, two same-value storage nodes struck together in hold (fC), typ | >= 20.31 (2 x sg13g2_dlhq_1's hold_qcrit_fc 10.16) | 18.75 (X0+X2/1) | build/dice_lat_x1/summary.json figures.upset.typ_1p20V_25C; sg13g2_dlhq_1's hold_qcrit_fc from the same bench (build/kit, itsel report --against sg13g2_dlhq_1) |
| dice_lat_x1 Qcrit, two opposite-value storage nodes struck together in hold (fC), typ | >= 20.31 (2 x sg13g2_dlhq_1's hold_qcrit_fc 10.16) | 9.38 (X0+X3/1) | build/dice_lat_x1/summary.json figures.upset.typ_1p20V_25C; sg13g2_dlhq_1's hold_qcrit_fc from the same bench (build/kit, itsel report --against sg13g2_dlhq_1) |
| dice_dffr_x1 CLK->Q delay, Q falling (ns), typ | <= 0.2878 (1.1 x sg13g2_dfrbp_1's 0.2616) | 0.337 | build/dice_dffr_x1/dice_dffr_x1_typ_1p20V_25C.lib at the kit anchor (0.0966 ns, 23.4 fF); sg13g2_dfrbp_1 from the kit's Liberty |
| dice_dffr_x1 CLK pin capacitance (fF), typ | <= 5.593 (2 x sg13g2_dfrbp_1's 2.796) | 14.24 | build/dice_dffr_x1/dice_dffr_x1_typ_1p20V_25C.lib at the kit anchor (0.0966 ns, 23.4 fF); sg13g2_dfrbp_1 from the kit's Liberty |
| dice_dffr_x1 D pin capacitance (fF), typ | <= 3.099 (2 x sg13g2_dfrbp_1's 1.55) | 12.42 | build/dice_dffr_x1/dice_dffr_x1_typ_1p20V_25C.lib at the kit anchor (0.0966 ns, 23.4 fF); sg13g2_dfrbp_1 from the kit's Liberty |
| dice_dffr_x1 area (um2), typ | <= 105.2 (2 x sg13g2_dfrbp_1's 52.62) | 154.8 | build/dice_dffr_x1/summary.json figures.area_um2 (the cell's boundary); sg13g2_dfrbp_1 from the kit's Liberty (area) |
| dice_dffr_x1 toggle rate of an 8-stage chain (itsel chain) (MHz), slow | >= 1308 (0.9 x sg13g2_dfrbp_1's 1453) | 734.4 | build/chain/dice_dffr_x1_slow_1p08V_125C_8/chain.json (itsel chain dice_dffr_x1 --stages 8 --corner slow); sg13g2_dfrbp_1's from build/chain/sg13g2_dfrbp_1_slow_1p08V_125C_8/chain.json, the same bench |
| dice_dffr_x1 area (um2), typ, against ms_dffr_x1 | <= 119.5 (1.3 x ms_dffr_x1's 91.93) | 154.8 | build/dice_dffr_x1/summary.json figures.area_um2 (the cell's boundary); ms_dffr_x1's from build/ms_dffr_x1/summary.json |
| characterizer on the kit's sg13g2_dlhq_1 netlist vs its Liberty: setup (typ) | within 10 % (floor 10 ps) | 15.9 % (D<-GATE setup_falling rise_constraint [0.0186, 0.51636]: ours 0.1016 vs kit 0.0876 ns; 1 of 8 entries outside) | build/kitcheck/summary.json |
| characterizer on the kit's sg13g2_dlhq_1 netlist vs its Liberty: pin capacitance (typ) | within 10 % | 42.9 % (GATE fall_capacitance: ours 0.002411 vs kit 0.001688 pF; 2 of 14 entries outside) | build/kitcheck/summary.json |
| characterizer on the kit's sg13g2_dfrbp_1 netlist vs its Liberty: pin capacitance (typ) | within 10 % | 46.8 % (D fall_capacitance_range max: ours 0.001411 vs kit 0.002652 pF; 14 of 21 entries outside) | build/kitcheck/summary.json |
| dice_lat_x1 Liberty vs the separate benches: D<-G.hold_falling.rise_constraint, typ | within 10 % or 10 ps | 11.1% (Liberty -0.2492 vs bench -0.2802 ns at D 0.1745 ns, G 0.1273 ns) | tests/test_char_build.py (targets.json crosscheck_open) |
| dice_lat_x1 Liberty vs the separate benches: D<-G.hold_falling.rise_constraint, fast | within 10 % or 10 ps | 12.0% (Liberty -0.1598 vs bench -0.1816 ns at D 0.1146 ns, G 0.08607 ns) | tests/test_char_build.py (targets.json crosscheck_open) |

Why these rows stay open:

- dice_dffr_x1 toggle rate of an 8-stage chain (itsel chain) (MHz), slow: the DICE flip-flop shifts an alternating pattern through 8 stages at 734 MHz at slow, the kit's sg13g2_dfrbp_1 on the same bench at 1453 MHz (0.51 x), the unhardened reference ms_dffr_x1, written the same way, at 1000 MHz (itsel chain, README, Toggle rate): both ITSEL flip-flops write their storage through NMOS pass gates from NAND and inverter drivers (setup 0.41-0.54 ns at typ against the kit's 0.12 ns), and the DICE loads each driver with more; raising the rate within the hardening and area limits is the sizing loop's objective (itsel size, not built)
- dice_dffr_x1 area (um2), typ, against ms_dffr_x1: 154.8 um2 against ms_dffr_x1's 91.9 (1.68 x): 62 transistors in four NMOS islands against 36 in three (each island its own ptap ring, the same slice and rules); the sizing loop is to meet 1.3 x (itsel size --area-max 1.3, not built)
- characterizer on the kit's sg13g2_dlhq_1 netlist vs its Liberty: setup (typ): one point where the kit's own setup row dips: 0.1027 / 0.0876 / 0.1019 / 0.1384 ns over the clock slews 0.0186 / 0.51636 / 1.263 / 2.5074 ns (the kit's typ Liberty), where the characterizer on the kit's schematic gives 0.102 ns (itsel kitcheck, build/kitcheck/summary.json), in line with that row's neighbours; the 10 % comparison stays, no bracket replaces it
- characterizer on the kit's sg13g2_dlhq_1 netlist vs its Liberty: pin capacitance (typ): the kit's GATE fall capacitance, 1.69 fF, lies outside what both of the kit's shipped netlists give: below every GATE fall edge the characterizer measures on the kit's schematic netlist (fall_capacitance_range 2.22-2.59 fF, itsel kitcheck, build/kitcheck/sg13g2_dlhq_1_typ_1p20V_25C.lib), and, by an earlier probe not kept as a command, below its layout extracted C-only; the 10 % comparison stays, no bracket replaces it
- characterizer on the kit's sg13g2_dfrbp_1 netlist vs its Liberty: pin capacitance (typ): the kit's D and RESET_B figures lie above what the kit's schematic netlist loads them with (itsel kitcheck, build/kitcheck/sg13g2_dfrbp_1_typ_1p20V_25C.lib), and D's fall range top, 2.65 fF, also above the kit's layout extracted C-only (an earlier probe, not kept as a command): outside what both of the kit's shipped netlists give; the 10 % comparison stays, no bracket replaces it
- dice_lat_x1 Liberty vs the separate benches: D<-G.hold_falling.rise_constraint, typ: the Liberty's hold is the less negative one (the safe side) by 31 ps at typ and 22 ps at fast, 3 and 4 ps past the tolerance, since each storage node has its own write driver (X0 and X2 two inverters from D, X1 and X3 one): which nodes a late D edge still reaches now sets the hold, and the characterizer's criterion (Q's pushout) and the bench's (Q moving under 10 % of VDD) part there; which one is nearer the cell's behaviour is not measured; slow agrees
- dice_lat_x1 Liberty vs the separate benches: D<-G.hold_falling.rise_constraint, fast: the Liberty's hold is the less negative one (the safe side) by 31 ps at typ and 22 ps at fast, 3 and 4 ps past the tolerance, since each storage node has its own write driver (X0 and X2 two inverters from D, X1 and X3 one): which nodes a late D edge still reaches now sets the hold, and the characterizer's criterion (Q's pushout) and the bench's (Q moving under 10 % of VDD) part there; which one is nearer the cell's behaviour is not measured; slow agrees

Targets met by this build: dice_lat_x1 G->Q delay, Q rising (ns), typ <= 0.276 (1.1 x sg13g2_dlhq_1's 0.2509) (0.2739); dice_lat_x1 Qcrit, one storage node struck while the latch closes, weakest time (over the latches whose closing edge is swept: a flip-flop's master at its capturing edge) (fC), slow >= 100 (no flip up to 200 fC, -500 to 100 ps from the closing edge); dice_dffr_x1 CLK->Q delay, Q rising (ns), typ <= 0.3153 (1.1 x sg13g2_dfrbp_1's 0.2866) (0.2579); dice_dffr_x1 Qcrit, one storage node struck while the latch closes, weakest time (over the latches whose closing edge is swept: a flip-flop's master at its capturing edge) (fC), slow >= 50 (no flip up to 200 fC, -500 to 100 ps from the closing edge; closing edges swept: master (CLK rise); not swept: slave).

## Listed misses

Test cases that stay in although they do not catch or do not agree yet (targets.json
listed_misses): each test asserts that its case still misses, with the reason below, and
fails once it no longer does (the row then goes).

| test | case | why it misses |
|---|---|---|
| tests/test_build_outputs.py::test_write_driver_disconnected_upset_gate | upset gate | X0's write driver with its PMOS cut off DB0 (the kit LVS catches it) changes nothing in hold, where the pass gates are off and the DICE holds its nodes itself: 50 fC on every node, both values, flips nothing at typ or slow (nor does the function gate see it: X0 is still written high through the DICE's own PMOS; nor, in a run of the fast closing-edge window at slow on the same netlist not kept as a command, any strike on a node or write net up to 200 fC) |
| tests/test_benches.py::test_kit_latch_cap_and_power_on_kit_netlist | cap | the kit latch's D capacitance (2.28 fF; rise / fall 2.31 / 2.25) lies 14 % above the delay-equivalent capacitor the benches' fixed chain finds on the kit's schematic netlist (2.00; 2.03 / 1.98 fF), GATE's rise (2.58 fF) 13 % above the bench's 2.28 and its fall (1.69 fF) 28 % below the bench's 2.33; the cause is not measured |
| tests/test_benches.py::test_kit_latch_cap_and_power_on_kit_netlist | power | the kit latch's internal power follows another convention than the benches' (the characterizer's: the supply energy less C_load VDD^2 for a rising output): Q's energies from GATE and D lie 19-42 % under the bench's (GATE rising Q at the large end 0.0121 against 0.0210 pJ), GATE's input-pin energies 32-60 % over, D's -32 % to +146 %; not resolved further |
| tests/test_benches_flop.py::test_kit_flop_on_kit_netlist | cap data | the kit's D capacitances (1.42/1.68 fF rise/fall) lie above the delay-equivalent capacitor the kit's schematic netlist gives on the fixed chain (about 1.19/1.24 fF with the clear released); the project's own characterizer finds the same (GAPS, Figures not yet met) |
| tests/test_benches_flop.py::test_kit_flop_on_kit_netlist | cap clear | the kit's RESET_B capacitances (5.21/5.07 fF) lie above what the kit's schematic netlist loads the pin with (about 3.6/3.8 fF), as for the characterizer (GAPS, Figures not yet met) |
| tests/test_benches_flop.py::test_kit_flop_on_kit_netlist | power all | the kit flop's internal power follows another convention: its clock->Q and RESET_B->Q energies grow by 0.74-0.75 pJ/pF of load (VDD^2/2) on both edges (the load's energy is not taken out), the same event energy stands under Q and under Q_N (Q rise 0.03007, Q_N fall 0.03009 pJ at 0.0186 ns, 1 fF), and its clock-pin energies split an edge pair differently between rise and fall (with D, RESET_B, Q at 0, 1, 0: 0.0105 + 0.0104 pJ, the bench 0.0070 + 0.0125 pJ, a sum 7 % apart); the benches use the characterizer's convention (the supply energy less C_load VDD^2 for a rising output) |
| tests/test_benches_flop.py::test_dice_flop_built[typ_1p20V_25C] | uncovered passive | input-pin energies in states without a when-group (UNCOVERED_PASSIVE) |
| tests/test_benches_flop.py::test_dice_flop_built[typ_1p20V_25C] | {clock}<-{clock}.min_pulse_width.fall_constraint@large | the characterizer's clock-low width at the large end, 2.1737 ns at 1.472 ns, is 10.01 % under the bench's 2.4156 ns under its full-swing pulse, the kit's convention (its flop: about slew / 0.6); with the trials walked to their state it was 2.1740 ns, 9.999 % under (the trials start in their state since, README: the figure moved by 0.03 %, within the 1 % of the Liberty's own comparison; 2.1733 ns, 10.03 %, before the searches started from their seeds) |
| tests/test_benches_flop.py::test_dice_flop_built[slow_1p08V_125C] | uncovered passive | input-pin energies in states without a when-group (UNCOVERED_PASSIVE) |
| tests/test_benches_flop.py::test_ms_flop_built[typ_1p20V_25C] | uncovered passive | input-pin energies in states without a when-group (UNCOVERED_PASSIVE) |
| tests/test_benches_flop.py::test_ms_flop_built[typ_1p20V_25C] | {clock}<-{clock}.min_pulse_width.fall_constraint@large | the characterizer's clock-low width at the large end, 2.111 ns at 1.424 ns, is 10.2 % under the bench's 2.351 ns under its full-swing pulse, the kit's convention (as dice_dffr_x1's, DICE_OPEN) |
| tests/test_benches_flop.py::test_ms_flop_built[typ_1p20V_25C] | {clear}<-{clear}.min_pulse_width.fall_constraint@large | the characterizer's clear-low width at the large end, 2.177 ns at 1.476 ns, is 10.1 % under the bench's 2.422 ns under its full-swing pulse, the kit's convention (as the clock's) |
| tests/test_benches_flop.py::test_ms_flop_built[slow_1p08V_125C] | uncovered passive | input-pin energies in states without a when-group (UNCOVERED_PASSIVE) |
| tests/test_benches_flop.py::test_fault_caught_on_ms_flop | clock_cap_rise_fall_swapped | its CLK rise and fall capacitances differ by 5 % (7.58 / 7.99 fF): swapped, each stays within 10 % of the bench's (7.40 / 7.94 fF) |
| tests/test_benches_flop.py::test_fault_caught_on_ms_flop | clear_cap_rise_fall_swapped | its RESET_B rise and fall capacitances differ by 4 % (12.04 / 11.60 fF): swapped, each stays within 10 % of the bench's (11.73 / 11.43 fF) |
| tests/test_benches_flop.py::test_fault_caught_on_ms_flop | clear_cap_min_for_max | its RESET_B ranges start 9 % and 8 % under the values (10.98 / 10.70 fF against 12.04 / 11.60 fF), within 10 % of the bench's 11.73 / 11.43 fF |
| tests/test_benches_flop.py::test_fault_caught_on_kit_flop | setup_rise_fall_swapped | the kit's setup rise and fall tables differ by under 10 ps at the benches' points (0.121 / 0.119 ns at the anchor, 0.251 / 0.256 ns at the large end) |
| tests/test_benches_flop.py::test_fault_caught_on_kit_flop | clock_cap_min_for_max | the kit's CLK ranges start within 0.2 fF (the absolute tolerance) of the bench's edges (rise 2.72 fF vs 2.74-2.75 fF, fall 2.54 fF vs 2.65 fF) |
| tests/test_benches_flop.py::test_fault_caught_on_kit_flop | clear_cap_x2 | RESET_B's capacitances already miss on the kit (KIT_MISSES) |
| tests/test_benches_flop.py::test_fault_caught_on_kit_flop | clear_cap_rise_fall_swapped | RESET_B's capacitances already miss on the kit (KIT_MISSES) |
| tests/test_benches_flop.py::test_fault_caught_on_kit_flop | clear_cap_min_for_max | RESET_B's capacitances already miss on the kit (KIT_MISSES) |
| tests/test_benches_flop.py::test_fault_caught_on_dice_flop | setup_rise_fall_swapped | dice_dffr_x1's setup rise and fall tables differ by under 10 % at the benches' points (0.518 / 0.532 ns at the anchor, 0.707 / 0.772 ns at the large end): swapped, each stays within 10 % of the bench's (0.518 / 0.532, 0.745 / 0.788 ns) |
| tests/test_benches_flop.py::test_fault_caught_on_dice_flop | clock_cap_rise_fall_swapped | its CLK rise and fall capacitances differ by 6 % (13.8 / 14.6 fF) |
| tests/test_benches_flop.py::test_fault_caught_on_dice_flop | clock_cap_min_for_max | its CLK ranges start 9 % and 8 % under the values (12.6 / 13.5 fF against 13.8 / 14.6 fF; the bench's edges 13.8-13.9 / 14.8 fF) |
| tests/test_benches_flop.py::test_fault_caught_on_dice_flop | clear_cap_rise_fall_swapped | its RESET_B rise and fall capacitances differ by 5 % (23.1 / 22.0 fF) |
| tests/test_benches_flop.py::test_fault_caught_on_dice_flop | clear_cap_min_for_max | its RESET_B ranges start 7 % and 6 % under the values (21.5 / 20.8 fF against 23.1 / 22.0 fF; the bench's edges 22.8-22.9 / 22.0-22.1 fF) |

## Release-1 items not built yet

Each row: the item (targets.json release), its kind, what its probe did not find, and why it is
missing. Probes: a cell is its cells/<cell>/cell.json and a passing build
(build/<cell>/summary.json); a view, its files in the build and in lib/; a corner, the
cell's gates at that corner passed and its Liberty there; a command, the argparse parser
of itsel.cli accepting the arguments (parsed, not run); a fault case or proof, the named
test function defined in tests/ (read, not run); a budget, the measured figure of its
committed record (with the run that measured it) within its limit.

| release-1 item | kind | missing | reason |
|---|---|---|---|
| clkbuf_x4 (clock buffer) | cell | cells/clkbuf_x4/cell.json absent | not drawn: no cells/clkbuf_x4 (schematic, cell data, layout plan); the characterizer handles the kinds latch and flop only, not a buffer (kind comb; itsel.char.roles) |
| clkbuf_x4 CDL | view | build/clkbuf_x4/summary.json absent | as for the cell clkbuf_x4: its row says why |
| clkbuf_x4 layout script | view | cells/clkbuf_x4/layout.py absent | as for the cell clkbuf_x4: its row says why |
| clkbuf_x4 LEF | view | build/clkbuf_x4/summary.json absent | as for the cell clkbuf_x4: its row says why |
| clkbuf_x4 Verilog with specify | view | build/clkbuf_x4/summary.json absent | as for the cell clkbuf_x4: its row says why |
| clkbuf_x4 Liberty at every corner | view | build/clkbuf_x4/summary.json absent | as for the cell clkbuf_x4: its row says why |
| clkbuf_x4 datasheet | view | build/clkbuf_x4/summary.json absent | as for the cell clkbuf_x4: its row says why |
| clkbuf_x4 at typ_1p20V_25C | corner | build/clkbuf_x4/summary.json absent | as for the cell clkbuf_x4: its row says why |
| clkbuf_x4 at slow_1p08V_125C | corner | build/clkbuf_x4/summary.json absent | as for the cell clkbuf_x4: its row says why |
| clkbuf_x4 at fast_1p32V_m40C | corner | build/clkbuf_x4/summary.json absent | as for the cell clkbuf_x4: its row says why |
| tapcap_x1 Liberty at every corner | view | build/tapcap_x1/tapcap_x1_typ_1p20V_25C.lib, build/tapcap_x1/tapcap_x1_slow_1p08V_125C.lib, build/tapcap_x1/tapcap_x1_fast_1p32V_m40C.lib, lib/tapcap_x1_typ_1p20V_25C.lib, lib/tapcap_x1_slow_1p08V_125C.lib, lib/tapcap_x1_fast_1p32V_m40C.lib absent | itsel build stops after the physical views and a Verilog module for a cell without storage (src/itsel/build.py): no Liberty (area, leakage, power pins) is written for a cell of kind tapcap yet |
| tapcap_x1 datasheet | view | build/tapcap_x1/datasheet.md absent | itsel build stops after the physical views and a Verilog module for a cell without storage (src/itsel/build.py): no datasheet is written for a cell of kind tapcap yet |
| tapcap_x1 at typ_1p20V_25C | corner | build/tapcap_x1/tapcap_x1_typ_1p20V_25C.lib absent | itsel build writes no Liberty for a cell of kind tapcap yet (src/itsel/build.py stops after its physical views), so no corner of it has one |
| tapcap_x1 at slow_1p08V_125C | corner | build/tapcap_x1/tapcap_x1_slow_1p08V_125C.lib absent | itsel build writes no Liberty for a cell of kind tapcap yet (src/itsel/build.py stops after its physical views), so no corner of it has one |
| tapcap_x1 at fast_1p32V_m40C | corner | build/tapcap_x1/tapcap_x1_fast_1p32V_m40C.lib absent | itsel build writes no Liberty for a cell of kind tapcap yet (src/itsel/build.py stops after its physical views), so no corner of it has one |
| reg4c (4-bit register slice) | cell | cells/reg4c/cell.json absent | not made: no cells/reg4c and no build of it; itsel slice prints the slice the tech file defines and takes no slice name or --bits (src/itsel/cli.py) |
| reg4c CDL | view | build/reg4c/summary.json absent | as for the cell reg4c: its row says why |
| reg4c layout script | view | cells/reg4c/layout.py absent | as for the cell reg4c: its row says why |
| reg4c LEF | view | build/reg4c/summary.json absent | as for the cell reg4c: its row says why |
| reg4c Verilog with specify | view | build/reg4c/summary.json absent | as for the cell reg4c: its row says why |
| reg4c Liberty at every corner | view | build/reg4c/summary.json absent | as for the cell reg4c: its row says why |
| reg4c datasheet | view | build/reg4c/summary.json absent | as for the cell reg4c: its row says why |
| reg4c at typ_1p20V_25C | corner | build/reg4c/summary.json absent | as for the cell reg4c: its row says why |
| reg4c at slow_1p08V_125C | corner | build/reg4c/summary.json absent | as for the cell reg4c: its row says why |
| reg4c at fast_1p32V_m40C | corner | build/reg4c/summary.json absent | as for the cell reg4c: its row says why |
| itsel size dice_dffr_x1 --objective fmax --qcrit-min 0.9 --area-max 1.3 | command | the itsel parser refuses it: itsel: error: unrecognized arguments: --objective fmax --qcrit-min 0.9 --area-max 1.3 | no sizing loop: itsel size prints the device sizes of the cell's CDL and takes no --objective, --qcrit-min or --area-max (src/itsel/cli.py) |
| itsel slice reg4c --bits 4 | command | the itsel parser refuses it: itsel: error: unrecognized arguments: --bits 4 | itsel slice prints the slice the tech file defines; it takes no slice name or --bits (src/itsel/cli.py), and reg4c is not made |
| LVS alone catches one device's W just past the LVS setup's tolerance | fault | tests/test_lvs_tolerance.py absent | no such test: test_lvs_catches_stale_layout (tests/test_layout.py) changes one width of the CDL with no tie to the LVS setup's tolerance and does not show that every other gate passes |
| LVS alone catches one device's L just past the LVS setup's tolerance | fault | tests/test_lvs_tolerance.py absent | no such test: no test changes a device's L |
| LVS catches two ports swapped in the .subckt line | fault | tests/test_lvs_tolerance.py absent | no such test: the LVS damage cases swap two pin labels in the layout (test_lvs_catches, swap_labels), never the order of the ports in the CDL's .subckt line |
| damage cases of clkbuf_x4, each caught by its gate | fault | no test test_clkbuf_x4_damage_cases_caught in tests/test_damage_cells.py | clkbuf_x4 is not drawn (its cell row): its damage cases are made from its build |
| damage cases of reg4c, each caught by its gate | fault | no test test_reg4c_damage_cases_caught in tests/test_damage_cells.py | reg4c is not made (its cell row): its damage cases are made from its build |
| one corner's Liberty damaged, the other two intact: caught, that corner named | fault | tests/test_single_faults.py absent | no such test: the Liberty damage cases (tests/test_char_build.py) damage one Liberty and check that one; none damages one corner among the three and checks that the corner is named |
| one pin's capacitance off, the other pins intact: caught, that pin named | fault | tests/test_single_faults.py absent | no test in the form the item names: the flip-flop's bench faults (tests/cases/benches/flop_faults.py: clock_cap_x2 and the clock's and the clear pin's other capacitance faults) change one pin's capacitances and must add a failing row that names that pin (tests/test_benches_flop.py), but none asserts that no other pin's row fails with it, and tests/test_single_faults.py does not exist |
| one net's capacitance 6 % off, every other net intact: the parasitics gate names that net | fault | tests/test_single_faults.py absent | no such test: the parasitics damage cases (tests/test_pex.py) scale every capacitor, add every net's coupling once more or rename one net; none changes one net's capacitance with the others intact |
| parasitics gate: the worst net found with the worst net first and last | fault | tests/test_worst_orders.py absent | no such test: test_check_caps_limit_edges scales every capacitor alike, so the order of the nets is never tried |
| characterizer on the kit's cells: the worst entry found with the worst entry first and last | fault | tests/test_worst_orders.py absent | no such test: test_worst_entry_is_the_one_furthest_out_and_a_missing_type_fails (tests/test_char_kit.py) plants the worst entry in one place only |
| hold Qcrit: the weakest node and value found first and last | fault | tests/test_worst_orders.py absent | no such test: the Qcrit figure tests read one recorded set of nodes in one order |
| pair Qcrit: the weakest pair found first and last | fault | tests/test_worst_orders.py absent | no such test: the Qcrit figure tests read one recorded set of pairs in one order |
| closing-edge Qcrit: the weakest strike time found first and last | fault | tests/test_worst_orders.py absent | no such test: the window tests read one recorded scan in one order |
| pin capacitance range: the extreme edge found first and last | fault | tests/test_worst_orders.py absent | no such test: no test orders the edges of a pin's capacitance measurement |
| gate layout: an input removed is an error or a failed gate, never a pass | fault | tests/test_gate_inputs.py absent | no such test: tests/test_cli_inputs.py covers an unknown cell, a CDL that does not parse or lacks a pin, a tech file missing a value and no kit; none removes one input file of the layout gate (the CDL, cell.json or layout.py of a known cell) |
| gate kit_xor: an input removed is an error or a failed gate, never a pass | fault | tests/test_gate_inputs.py absent | no such test: test_empty_cell_is_an_error (tests/test_xor.py) gives the XOR an empty cell, not a removed file |
| gate kit_xor: an input garbled is an error or a failed gate, never a pass | fault | tests/test_gate_inputs.py absent | no such test: no test gives the XOR a GDS that does not read |
| gate kit_drc: its report removed is an error or a failed gate, never a pass | fault | tests/test_gate_inputs.py absent | no such test: the DRC tests read reports the kit's run wrote; none removes the report before it is read |
| gate kit_drc: its report garbled is an error or a failed gate, never a pass | fault | tests/test_gate_inputs.py absent | no such test: no test gives the DRC verdict a report that does not parse |
| gate netgen_lvs: its report removed is an error or a failed gate, never a pass | fault | tests/test_gate_inputs.py absent | no such test: test_netgen_second_opinion (tests/test_pex.py) runs netgen as it is; none removes its report |
| gate netgen_lvs: its report garbled is an error or a failed gate, never a pass | fault | tests/test_gate_inputs.py absent | no such test: no test gives the netgen verdict a report that does not parse |
| gate extraction: an input removed is an error or a failed gate, never a pass | fault | tests/test_gate_inputs.py absent | no such test: test_run_pex_unknown_top_cell_fails and test_run_pex_missing_net_fails (tests/test_pex.py) name a cell or net the layout lacks; none removes the layout or Magic's output |
| gate extraction: an input garbled is an error or a failed gate, never a pass | fault | tests/test_gate_inputs.py absent | no such test: no test gives the extraction a layout or a Magic output that does not read |
| gate parasitics: an input removed is an error or a failed gate, never a pass | fault | tests/test_gate_inputs.py absent | no such test: the parasitics tests rename one net or drop the parasitic elements; none removes the netlist or the second extraction |
| gate parasitics: an input garbled is an error or a failed gate, never a pass | fault | tests/test_gate_inputs.py absent | no such test: no test gives the parasitics gate a netlist that does not parse |
| gate function: an input removed is an error or a failed gate, never a pass | fault | tests/test_gate_inputs.py absent | no such test: the function tests refuse a netlist without parasitics; none removes the netlist or the simulator's output |
| gate function: an input garbled is an error or a failed gate, never a pass | fault | tests/test_gate_inputs.py absent | no such test: no test gives the function gate a simulator output that does not parse |
| sizing loop: the sized cell meets --qcrit-min and --area-max on its own build | proof | tests/test_size.py absent | no sizing loop (see the itsel size command row) |
| sizing loop: limits no size meets are refused, naming the limit | proof | tests/test_size.py absent | no sizing loop (see the itsel size command row) |
| sizing loop: the sized cell's fmax is no lower than the starting sizes' | proof | tests/test_size.py absent | no sizing loop (see the itsel size command row) |
| characterizer, fast against dense, on sg13g2_dfrbp_1 (schematic) at typ and slow: the anchor and the four corners of every table type | proof | no test test_fast_agrees_with_dense_on_the_kit_flop in tests/test_char_fast.py | not in CI: one pytest worker took 469 s (anchor, typ), 428 s (anchor, slow) and 1406 s (four corners, typ) for both methods on the working tree that added the fast method, and the corners at slow did not finish in 20 minutes (pytest --durations, 2026-12-17; the ones that finished passed). With the dense result committed (tests/reference.py) CI would run the fast method alone; its cost on this flop has not been measured beside the 20 minutes .ci/run may take on 8 cores, and the dense references of these cases are not made |
| characterizer, fast against dense, at the four table corners at slow (dice_lat_x1, sg13g2_dlhq_1) and on sg13g2_dlhq_1 at typ | proof | no test test_fast_agrees_with_dense_at_every_corner in tests/test_char_fast.py | not in CI: one pytest worker took 399 s (dice_lat_x1, slow), 487 s (sg13g2_dlhq_1, slow) and 428 s (sg13g2_dlhq_1, typ) for both methods on the working tree that added the fast method, and they passed (pytest --durations, 2026-12-17). The dense references of these cases are not made (tests/reference.py); CI runs dice_lat_x1 at typ on the corners and the anchor, and both cells' anchors at typ and slow, against committed dense references |
| .ci/run on a clean clone with an empty HOME ends within 20 minutes on 8 cores | budget | seconds 2037 > 1200 in ci_time.json (clean clone of b97b4e4, empty HOME, 8 cores, 2026-12-20: .ci/run 2037 s (`time`: 235.4 CPU-minutes user, 5.1 system, 7.1 cores busy on average); 915 early and 235 late tests passed; make test 1981 s as .ci/run printed it (dice_dffr_x1's build 1418 s and ms_dffr_x1's 1275 s in one background job, followed there by their and the kit flip-flop's toggle-rate chains, beside dice_lat_x1's build (1029 s), itsel kitcheck and then, at nice 10, pytest --phase early 721 s; then the block, the latch's chains and the report; pytest --phase late 128 s). Against 69e1c29's run (994 s, 110 CPU-minutes): the reference flip-flop ms_dffr_x1 (34.9 CPU-minutes of ngspice in its build's ledger), the eight chains (18.5) and their tests, on a machine about 2.1 x slower per simulated time point than in the `itsel bench char` records of b5138c2 (dice_dffr_x1's fast-corner arc benches, the same 48 runs and 257015 time points: 441.6 CPU-seconds in this run's ledger against 207.0)) | .ci/run took 2037 s on b97b4e4 (ci_time.json), 235 CPU-minutes: the reference flip-flop ms_dffr_x1's build (34.9 CPU-minutes of ngspice), the eight toggle-rate chains of `itsel chain` (18.5) and their tests came on top of the work of 69e1c29's run (994 s, 110 CPU-minutes), and the machine ran about 2.1 x slower per simulated time point than in the `itsel bench char` records of b5138c2 (dice_dffr_x1's fast-corner arc benches, the same 48 runs and 257015 time points: 441.6 CPU-seconds in this run's ledger against 207.0); earlier runs of the work before ms_dffr_x1: 994 s (69e1c29), 817 s (e4d100c), 712 s (0c4bdc9), 627 s (68d0992) on 8 cores. The characterization of the three storage cells at three corners is 135 of the 235 CPU-minutes (their builds' ledgers: dice_dffr_x1 71, ms_dffr_x1 35, dice_lat_x1 29); the cuts left are in it (the arc benches, about 40 % of each flip-flop's Liberty cost) and in the tests that simulate again what a build's gates already simulated (tests/test_dffr_damage.py's intact checks) |
| dice_lat_x1 Liberty at slow_1p08V_125C: at most 3 CPU-minutes (itsel bench char, one core) | budget | dice_lat_x1/slow_1p08V_125C/liberty_cpu_min 3.04 > 3 in bench_char.json (itsel bench char dice_lat_x1 --corner slow_1p08V_125C --jobs 8 (commit 0c4bdc9, 8 jobs; netlist: the build's extraction (build/dice_lat_x1/pex/dice_lat_x1.pex.spice))) | not under 3 CPU-minutes: 3.04 at slow, 2.40-2.45 at typ and fast, in the `itsel bench char` records of 0c4bdc9 (bench_char.json), the 26-transistor latch whose every node has its own write driver; its arc benches (7 x 7 points, each a pilot run and a run whose time steps follow the events) keep about 60 % of the cost at slow, where the kit's models are slowest; the searches and the driver calibrations start from the committed seeds (cells/dice_lat_x1/char_seeds.json) |
| dice_dffr_x1 upset figures at typ_1p20V_25C (hold, pairs, closing-edge window): at most 3 CPU-minutes (itsel bench char, one core) | budget | dice_dffr_x1/typ_1p20V_25C/upset_cpu_min 3.68 > 3 in bench_char.json (itsel bench char dice_dffr_x1 --corner typ_1p20V_25C --jobs 8 (commit b5138c2, 8 jobs; netlist: the build's extraction (build/dice_dffr_x1/pex/dice_dffr_x1.pex.spice))) | not under 3 CPU-minutes per corner: 3.7-4.0 in the last `itsel bench char` records (bench_char.json, commit b5138c2; 6.8-7.2 in those of a27fcc6 on a slower machine of the same kind), most of it the closing-edge window at the capturing edge, where nothing flips up to 200 fC: every one of its 61 grid times, both stored values and four nodes, struck at 200 fC before the window says so (77 runs, eight copies of the 62-transistor cell a deck), and the pair searches |
| dice_dffr_x1 upset figures at slow_1p08V_125C (hold, pairs, closing-edge window): at most 3 CPU-minutes (itsel bench char, one core) | budget | dice_dffr_x1/slow_1p08V_125C/upset_cpu_min 3.99 > 3 in bench_char.json (itsel bench char dice_dffr_x1 --corner slow_1p08V_125C --jobs 8 (commit b5138c2, 8 jobs; netlist: the build's extraction (build/dice_dffr_x1/pex/dice_dffr_x1.pex.spice))) | not under 3 CPU-minutes per corner: 3.7-4.0 in the last `itsel bench char` records (bench_char.json, commit b5138c2; 6.8-7.2 in those of a27fcc6 on a slower machine of the same kind), most of it the closing-edge window at the capturing edge, where nothing flips up to 200 fC: every one of its 61 grid times, both stored values and four nodes, struck at 200 fC before the window says so (77 runs, eight copies of the 62-transistor cell a deck), and the pair searches |
| dice_dffr_x1 upset figures at fast_1p32V_m40C (hold, pairs, closing-edge window): at most 3 CPU-minutes (itsel bench char, one core) | budget | dice_dffr_x1/fast_1p32V_m40C/upset_cpu_min 3.95 > 3 in bench_char.json (itsel bench char dice_dffr_x1 --corner fast_1p32V_m40C --jobs 8 (commit b5138c2, 8 jobs; netlist: the build's extraction (build/dice_dffr_x1/pex/dice_dffr_x1.pex.spice))) | not under 3 CPU-minutes per corner: 3.7-4.0 in the last `itsel bench char` records (bench_char.json, commit b5138c2; 6.8-7.2 in those of a27fcc6 on a slower machine of the same kind), most of it the closing-edge window at the capturing edge, where nothing flips up to 200 fC: every one of its 61 grid times, both stored values and four nodes, struck at 200 fC before the window says so (77 runs, eight copies of the 62-transistor cell a deck), and the pair searches; the build makes no upset figures at this corner |
| make test on 8 cores ends within 12 minutes | budget | make_test_seconds 1981 > 720 in ci_time.json (clean clone of b97b4e4, empty HOME, 8 cores, 2026-12-20: .ci/run 2037 s (`time`: 235.4 CPU-minutes user, 5.1 system, 7.1 cores busy on average); 915 early and 235 late tests passed; make test 1981 s as .ci/run printed it (dice_dffr_x1's build 1418 s and ms_dffr_x1's 1275 s in one background job, followed there by their and the kit flip-flop's toggle-rate chains, beside dice_lat_x1's build (1029 s), itsel kitcheck and then, at nice 10, pytest --phase early 721 s; then the block, the latch's chains and the report; pytest --phase late 128 s). Against 69e1c29's run (994 s, 110 CPU-minutes): the reference flip-flop ms_dffr_x1 (34.9 CPU-minutes of ngspice in its build's ledger), the eight chains (18.5) and their tests, on a machine about 2.1 x slower per simulated time point than in the `itsel bench char` records of b5138c2 (dice_dffr_x1's fast-corner arc benches, the same 48 runs and 257015 time points: 441.6 CPU-seconds in this run's ledger against 207.0)) | the builds and the tests share the cores: in b97b4e4's run (1981 s) dice_lat_x1's build took 1029 s, then the early tests 721 s, beside the two flip-flops' builds (1418 and 1275 s) and the chains that follow them; then the block, the latch's chains, the report and the late tests (128 s) (README, CI time); before ms_dffr_x1 and the chains, 955 s (69e1c29), 789 s (e4d100c), 683 s (0c4bdc9), 601 s (68d0992); ci_time.json holds the last clean-clone measurement |

Release-1 items present: 62 of 127.
