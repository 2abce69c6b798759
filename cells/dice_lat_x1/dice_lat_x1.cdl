* dice_lat_x1 -- DICE transparent-high latch, schematic (ITSEL), written as CDL.
* Storage: four nodes X0..X3 in two interlocked pairs (X0,X2 hold D; X1,X3 hold !D).
* Node Xi: PMOS to VDD gated by X(i-1), NMOS to VSS gated by X(i+1) (Calin DICE).
* Write: NMOS pass gates on all four nodes, open while G is high, each node
*        from its OWN driver: X0 <- DB0 = !DI0, X2 <- DB2 = !DI2 (DI0 = DI2 = !D,
*        two separate inverters); X1 <- DN1 = !D, X3 <- DN3 = !D (two separate
*        inverters).  No write net feeds two pass gates or another driver's
*        input: a strike on a storage node or on a write net reaches one node.
* Output: Q = !X1.
.SUBCKT dice_lat_x1 D G Q VDD VSS
*.PININFO D:I G:I Q:O VDD:B VSS:B
* first inverters of the non-inverting writers: DI0 = DI2 = !D
MP11 DI0 D VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN11 DI0 D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP12 DI2 D VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN12 DI2 D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* write drivers, one per storage node: DB0 = !DI0, DB2 = !DI2, DN1 = DN3 = !D
MP9 DB0 DI0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN9 DB0 DI0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP13 DB2 DI2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN13 DB2 DI2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP8 DN1 D VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN8 DN1 D VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP14 DN3 D VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN14 DN3 D VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* write pass gates
MN4 X0 G DB0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 X1 G DN1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN6 X2 G DB2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN7 X3 G DN3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* DICE storage
MP0 X0 X3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN0 X0 X1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP1 X1 X0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN1 X1 X2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 X2 X1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN2 X2 X3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP3 X3 X2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN3 X3 X0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* output
MP10 Q X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN10 Q X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS dice_lat_x1
