* dice_lat_shared_write -- the 20-transistor DICE latch of ITSEL before each storage node got its own write
* driver (cells/dice_lat_x1 at 64bbc26, renamed): a test input for lclayout runs, whose placer
* sets up on it in seconds (on the present 26-transistor latch its set-up did not end).
* Storage: four nodes X0..X3 in two interlocked pairs (X0,X2 hold D; X1,X3 hold !D).
* Node Xi: PMOS to VDD gated by X(i-1), NMOS to VSS gated by X(i+1) (Calin DICE).
* Write: NMOS pass gates on all four nodes, open while G is high
*        (X0,X2 <- DB = D buffered through DI; X1,X3 <- DN = !D).
*        DB has its own inverter pair (D -> DI -> DB): DN is loaded by the
*        fight with the storage while G is high and must not drive DB.
* Output: Q = !X1.
.SUBCKT dice_lat_shared_write D G Q VDD VSS
*.PININFO D:I G:I Q:O VDD:B VSS:B
* input buffer
MP8 DN D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN8 DN D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP11 DI D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN11 DI D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP9 DB DI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN9 DB DI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* write pass gates
MN4 X0 G DB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 X1 G DN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN6 X2 G DB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN7 X3 G DN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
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
.ENDS dice_lat_shared_write
