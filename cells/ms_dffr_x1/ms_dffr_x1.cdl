* ms_dffr_x1 -- positive-edge D flip-flop with asynchronous active-low clear,
* static master-slave, one storage pair per latch: the unhardened reference
* (guard-ringed in the slice like the DICE cells); schematic (ITSEL), written as CDL.
*
* Written the way dice_dffr_x1 is, with a plain cross-coupled inverter pair in
* place of each DICE, so that the two differ in the storage alone:
* Master (transparent while CLK is low, holds while CLK is high): nodes X0
*   (holds D, polarity 1) and X1 (!D, polarity 0), two cross-coupled inverters,
*   written through NMOS pass gates (gate CLKB = !CLK), each from its own
*   driver: X0 <- DB = !DI (an inverter of DI = NAND(D, RESET_B)), X1 <- DN =
*   NAND(D, RESET_B), a NAND of its own.  No write net feeds another driver's
*   input: with X1 written from DI itself, the pass gate loaded DI with X1's
*   pull-down, DI stopped at 0.4 V and DB = !DI wrote X0 back high (a
*   0 -> 1 -> 0 pulse on D while CLK was low was not taken).
* Slave (transparent while CLK is high, holds while CLK is low): nodes Y0 (Q,
*   polarity 1) and Y1 (!Q), written through NMOS pass gates gated by CLK from
*   one inverter per node, each from a master node: Y0 <- YB0 = !X1,
*   Y1 <- YB1 = !X0.
* Clear: NMOS to VSS gated by RST = !RESET_B on X0 and Y0, PMOS to VDD gated by
*   RESET_B on X1 and Y1; while RESET_B is low the master's drivers write the
*   cleared value too.  Output: Q = !Y1.
.SUBCKT ms_dffr_x1 CLK D Q RESET_B VDD VSS
*.PININFO CLK:I D:I Q:O RESET_B:I VDD:B VSS:B
* clock and clear inverters
MP0 CLKB CLK VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN0 CLKB CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 RST RESET_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN1 RST RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* DI = NAND(D, RESET_B), DB = !DI; DN = NAND(D, RESET_B), its own gate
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
* master write pass gates (open while CLK is low)
MN10 X0 CLKB DB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN11 X1 CLKB DN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* master storage pair
MP14 X0 X1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN14 X0 X1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP15 X1 X0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN15 X1 X0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* master clear
MN18 X0 RST VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP18 X1 RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
* slave write inverters: one per slave node, each from a master node
MP20 YB0 X1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN20 YB0 X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP21 YB1 X0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN21 YB1 X0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* slave write pass gates (open while CLK is high)
MN24 Y0 CLK YB0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN25 Y1 CLK YB1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* slave storage pair
MP28 Y0 Y1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN28 Y0 Y1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP29 Y1 Y0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN29 Y1 Y0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* slave clear
MN32 Y0 RST VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP32 Y1 RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
* output
MP34 Q Y1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN34 Q Y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS ms_dffr_x1
