# GAPS: figures not yet met

The one list of figures ITSEL does not meet yet. `.ci/run` prints it; no release
is cut while it holds a row. Each row: figure, target, measured, where.
Written by `itsel report --gaps` from the build and the targets in `targets.json`;
figures at the kit's anchor point are itsel.char.anchor_figures of the Liberty files;
the characterizer's rows compare it, run on the kit's own cells, with the kit's Liberty
(`itsel kitcheck`, build/kitcheck/summary.json); the cross-check rows are those of a
built Liberty against the independent benches that targets.json lists as open.

| figure | target | measured | where |
|---|---|---|---|
| dice_lat_x1 G->Q delay, Q falling (ns), typ | <= 0.2768 (1.1 x sg13g2_dlhq_1's 0.2516) | 0.3303 | build/dice_lat_x1/dice_lat_x1_typ_1p20V_25C.lib at the kit anchor (0.0966 ns, 23.4 fF); sg13g2_dlhq_1 from the kit's Liberty |
| dice_lat_x1 D pin capacitance (fF), typ | <= 4.565 (2 x sg13g2_dlhq_1's 2.283) | 7.13 | build/dice_lat_x1/dice_lat_x1_typ_1p20V_25C.lib at the kit anchor (0.0966 ns, 23.4 fF); sg13g2_dlhq_1 from the kit's Liberty |
| dice_lat_x1 G pin capacitance (fF), typ | <= 4.567 (2 x sg13g2_dlhq_1's 2.283) | 7.902 | build/dice_lat_x1/dice_lat_x1_typ_1p20V_25C.lib at the kit anchor (0.0966 ns, 23.4 fF); sg13g2_dlhq_1 from the kit's Liberty |
| dice_lat_x1 Qcrit, one storage node struck while the latch closes, weakest time (fC), slow | >= 50 | 39.84 (X2/1 at -130 ps) | build/dice_lat_x1/summary.json figures.upset.slow_1p08V_125C |
| characterizer on the kit's sg13g2_dlhq_1 netlist vs its Liberty: setup (typ) | within 10 % (floor 10 ps) | 16.4 % (D<-GATE setup_falling rise_constraint [0.0186, 0.51636]: ours 0.102 vs kit 0.0876 ns; 1 of 8 entries outside) | build/kitcheck/summary.json |
| characterizer on the kit's sg13g2_dlhq_1 netlist vs its Liberty: pin capacitance (typ) | within 10 % | 43.6 % (GATE fall_capacitance: ours 0.002423 vs kit 0.001688 pF; 2 of 14 entries outside) | build/kitcheck/summary.json |
| characterizer on the kit's sg13g2_dfrbp_1 netlist vs its Liberty: pin capacitance (typ) | within 10 % | 46.6 % (D fall_capacitance_range max: ours 0.001415 vs kit 0.002652 pF; 14 of 21 entries outside) | build/kitcheck/summary.json |


Targets met by this build: dice_lat_x1 G->Q delay, Q rising (ns), typ <= 0.276 (1.1 x sg13g2_dlhq_1's 0.2509) (0.2741).
