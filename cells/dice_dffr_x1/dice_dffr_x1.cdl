* dice_dffr_x1 -- positive-edge D flip-flop with asynchronous active-low clear,
* master and slave both DICE latches; schematic (ITSEL), written as CDL.
*
* Master (transparent while CLK is low, holds while CLK is high): nodes X0..X3,
*   X0, X2 hold D (polarity 1), X1, X3 hold !D (polarity 0).  Node Xi: PMOS to
*   VDD gated by X(i-1), NMOS to VSS gated by X(i+1) (Calin DICE).
*   Written through NMOS pass gates (gate CLKB = !CLK), each node from its OWN
*   driver: X0 <- DB0, X2 <- DB2 (two inverters of DI = NAND(D, RESET_B));
*   X1 <- DN1, X3 <- DN3 (two separate NAND(D, RESET_B)).  No write net feeds
*   two pass gates or another driver's input.  While RESET_B is low every
*   driver writes the cleared value (X0 = X2 = 0, X1 = X3 = 1).
* Slave (transparent while CLK is high, holds while CLK is low): nodes Y0..Y3,
*   Y0, Y2 hold Q (polarity 1), Y1, Y3 hold !Q.  Written through NMOS pass gates
*   gated by CLK itself (open while CLK is high; they open before the master's
*   pass gates close, one inverter later, and close before those open again),
*   each node from its own small inverter driven by a different master node
*   (never straight from the master): Y0 <- YB0 = !X3, Y1 <- YB1 = !X2,
*   Y2 <- YB2 = !X1, Y3 <- YB3 = !X0 (the slave half next to the master half
*   X2/X3 takes X0/X1 and the far one X2/X3: shorter X wires).
* Clear: every storage node has its own clear transistor: NMOS to VSS gated by
*   RST = !RESET_B on the polarity-1 nodes (X0, X2, Y0, Y2), PMOS to VDD gated by
*   RESET_B on the polarity-0 nodes (X1, X3, Y1, Y3): all eight nodes are forced
*   whatever CLK does; Q = 0.
* Output: Q = !Y1.
.SUBCKT dice_dffr_x1 CLK D Q RESET_B VDD VSS
*.PININFO CLK:I D:I Q:O RESET_B:I VDD:B VSS:B
* clock and clear inverters
MP0 CLKB CLK VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN0 CLKB CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 RST RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 RST RESET_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* DI = NAND(D, RESET_B)
MP2 DI D VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP3 DI RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN2 DI D KI VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN3 KI RESET_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* master write drivers: DB0 = DB2 = !DI, DN1 = DN3 = NAND(D, RESET_B), each its own gate
MP4 DB0 DI VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN4 DB0 DI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 DB2 DI VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN5 DB2 DI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 DN1 D VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP7 DN1 RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN6 DN1 D K1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN7 K1 RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP8 DN3 D VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP9 DN3 RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN8 DN3 D K3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN9 K3 RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* master write pass gates (open while CLK is low)
MN10 X0 CLKB DB0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN11 X1 CLKB DN1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN12 X2 CLKB DB2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN13 X3 CLKB DN3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* master DICE
MP14 X0 X3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN14 X0 X1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP15 X1 X0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN15 X1 X2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP16 X2 X1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN16 X2 X3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP17 X3 X2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN17 X3 X0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* master clear: polarity-1 nodes to VSS, polarity-0 nodes to VDD
MN18 X0 RST VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN19 X2 RST VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP18 X1 RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP19 X3 RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
* slave write buffers: one inverter per slave node, each from a different master node
MP20 YB0 X3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN20 YB0 X3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP21 YB1 X2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN21 YB1 X2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP22 YB2 X1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN22 YB2 X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP23 YB3 X0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN23 YB3 X0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* slave write pass gates (open while CLK is high)
MN24 Y0 CLK YB0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN25 Y1 CLK YB1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN26 Y2 CLK YB2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN27 Y3 CLK YB3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* slave DICE
MP28 Y0 Y3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN28 Y0 Y1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP29 Y1 Y0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN29 Y1 Y2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP30 Y2 Y1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN30 Y2 Y3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP31 Y3 Y2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN31 Y3 Y0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* slave clear
MN32 Y0 RST VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN33 Y2 RST VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP32 Y1 RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP33 Y3 RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
* output
MP34 Q Y1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN34 Q Y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS dice_dffr_x1
