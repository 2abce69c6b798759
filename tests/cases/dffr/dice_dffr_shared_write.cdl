* dice_dffr_shared_write, dice_dffr_shared_write_w2 -- study variants of
* cells/dice_dffr_x1/dice_dffr_x1.cdl with the DICE latch's shared write path
* (as in cells/dice_lat_x1/dice_lat_x1.cdl): NOT product cells, schematic only,
* for scripts/write_path_study.py (report: cells/dice_dffr_x1/write_path.md).
*
* Same pins, storage nodes, clock, clear, DICE storage, pass gates, clear
* transistors and output as dice_dffr_x1 (same device names and sizes);
* only the write path differs:
*   master: X0 and X2 written from ONE net DB = !DI (one inverter, MP4/MN4;
*     DI = NAND(D, RESET_B) as in dice_dffr_x1), X1 and X3 from ONE net
*     DN = NAND(D, RESET_B) (one NAND, MP6/MP7/MN6/MN7).  Dropped: the second
*     inverter of DI (MP5/MN5) and the second NAND (MP8/MP9/MN8/MN9).
*   slave: Y0 and Y2 written from ONE net YB = !X3 (MP20/MN20), Y1 and Y3
*     from ONE net YN = !X2 (MP21/MN21).  Dropped: MP22/MN22, MP23/MN23 (the
*     inverters of X1 and X0).
* 52 transistors against dice_dffr_x1's 62.
* dice_dffr_shared_write: each shared driver keeps the size of the driver of
*   dice_dffr_x1 it continues (half the drive per written node).
* dice_dffr_shared_write_w2: each shared driver has the summed width of the
*   two drivers of dice_dffr_x1 it replaces (the same drive per written node
*   and the same D pin gate width as dice_dffr_x1; the stronger variant).

.SUBCKT dice_dffr_shared_write CLK D Q RESET_B VDD VSS
*.PININFO CLK:I D:I Q:O RESET_B:I VDD:B VSS:B
MP0 CLKB CLK VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN0 CLKB CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 RST RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 RST RESET_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 DI D VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP3 DI RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN2 DI D KI VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN3 KI RESET_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP4 DB DI VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN4 DB DI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 DN D VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP7 DN RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN6 DN D K1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN7 K1 RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN10 X0 CLKB DB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN11 X1 CLKB DN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN12 X2 CLKB DB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN13 X3 CLKB DN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP14 X0 X3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN14 X0 X1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP15 X1 X0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN15 X1 X2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP16 X2 X1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN16 X2 X3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP17 X3 X2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN17 X3 X0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN18 X0 RST VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN19 X2 RST VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP18 X1 RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP19 X3 RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP20 YB X3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN20 YB X3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP21 YN X2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN21 YN X2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN24 Y0 CLK YB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN25 Y1 CLK YN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN26 Y2 CLK YB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN27 Y3 CLK YN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP28 Y0 Y3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN28 Y0 Y1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP29 Y1 Y0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN29 Y1 Y2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP30 Y2 Y1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN30 Y2 Y3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP31 Y3 Y2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN31 Y3 Y0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN32 Y0 RST VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN33 Y2 RST VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP32 Y1 RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP33 Y3 RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP34 Q Y1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN34 Q Y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS dice_dffr_shared_write

.SUBCKT dice_dffr_shared_write_w2 CLK D Q RESET_B VDD VSS
*.PININFO CLK:I D:I Q:O RESET_B:I VDD:B VSS:B
MP0 CLKB CLK VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN0 CLKB CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 RST RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 RST RESET_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 DI D VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP3 DI RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN2 DI D KI VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN3 KI RESET_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP4 DB DI VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=1 m=1
MN4 DB DI VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MP6 DN D VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP7 DN RESET_B VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MN6 DN D K1 VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MN7 K1 RESET_B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MN10 X0 CLKB DB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN11 X1 CLKB DN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN12 X2 CLKB DB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN13 X3 CLKB DN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP14 X0 X3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN14 X0 X1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP15 X1 X0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN15 X1 X2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP16 X2 X1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN16 X2 X3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP17 X3 X2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN17 X3 X0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN18 X0 RST VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN19 X2 RST VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP18 X1 RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP19 X3 RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP20 YB X3 VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=1 m=1
MN20 YB X3 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MP21 YN X2 VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=1 m=1
MN21 YN X2 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MN24 Y0 CLK YB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN25 Y1 CLK YN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN26 Y2 CLK YB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN27 Y3 CLK YN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP28 Y0 Y3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN28 Y0 Y1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP29 Y1 Y0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN29 Y1 Y2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP30 Y2 Y1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN30 Y2 Y3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP31 Y3 Y2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN31 Y3 Y0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN32 Y0 RST VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN33 Y2 RST VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP32 Y1 RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP33 Y3 RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP34 Q Y1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN34 Q Y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS dice_dffr_shared_write_w2