* dice_lat_x1 test netlist for the characterizer's own tests (ITSEL, hand-made).
* The DICE latch of cells/dice_lat_x1 with its write buffer split so that DB does
* not hang on DN (DB made from its own inverter DI = !D), plus 0.2 fF on every
* net as stand-in parasitics.  Test input only, never a sign-off netlist.
.subckt dice_lat_x1 D G Q VDD VSS
XMP8 DN D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN8 DN D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP9 DB DI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN9 DB DI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP11 DI D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN11 DI D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN4 X0 G DB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN5 X1 G DN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN6 X2 G DB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN7 X3 G DN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP0 X0 X3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN0 X0 X1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP1 X1 X0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN1 X1 X2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP2 X2 X1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN2 X2 X3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP3 X3 X2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN3 X3 X0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP10 Q X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN10 Q X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Cpar0 D VSS 0.2f
Cpar1 DB VSS 0.2f
Cpar2 DI VSS 0.2f
Cpar3 DN VSS 0.2f
Cpar4 G VSS 0.2f
Cpar5 Q VSS 0.2f
Cpar6 X0 VSS 0.2f
Cpar7 X1 VSS 0.2f
Cpar8 X2 VSS 0.2f
Cpar9 X3 VSS 0.2f
.ends dice_lat_x1
