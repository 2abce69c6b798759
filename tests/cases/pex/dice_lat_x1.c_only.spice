* dice_lat_x1: Magic 8.3 C-only extraction (extract all, ext2spice cthresh 0) of the same GDS
* as dice_lat_x1.rc_extresist.spice (build of ba3054b): the reference for the parasitic gate case

.subckt dice_lat_x1 VDD VSS D Q G
X0 X3 G DN VSS sg13_lv_nmos ad=0.21097p pd=1.35u as=0.2257p ps=1.35u w=0.74u l=0.13u
X1 VDD X0 X1 VDD sg13_lv_pmos ad=0.28735p pd=1.73u as=0.1911p ps=1.75u w=0.42u l=0.13u
X2 VDD D DI VDD sg13_lv_pmos ad=0.3416p pd=1.73u as=0.5096p ps=3.15u w=1.12u l=0.13u
X3 VDD X2 X3 VDD sg13_lv_pmos ad=0.1281p pd=1.03u as=0.1911p ps=1.75u w=0.42u l=0.13u
X4 X0 X3 VDD VDD sg13_lv_pmos ad=0.1911p pd=1.75u as=0.1281p ps=1.03u w=0.42u l=0.13u
X5 VSS X0 X3 VSS sg13_lv_nmos ad=0.16775p pd=1.16u as=0.21097p ps=1.35u w=0.55u l=0.13u
X6 VSS X2 X1 VSS sg13_lv_nmos ad=0.21097p pd=1.35u as=0.21097p ps=1.35u w=0.55u l=0.13u
X7 DN D VSS VSS sg13_lv_nmos ad=0.2257p pd=1.35u as=0.2257p ps=1.35u w=0.74u l=0.13u
X8 Q X1 VDD VDD sg13_lv_pmos ad=0.5096p pd=3.15u as=0.28735p ps=1.73u w=1.12u l=0.13u
X9 DN D VDD VDD sg13_lv_pmos ad=0.5096p pd=3.15u as=0.3416p ps=1.73u w=1.12u l=0.13u
X10 X1 G DN VSS sg13_lv_nmos ad=0.21097p pd=1.35u as=0.3367p ps=2.39u w=0.74u l=0.13u
X11 DB G X2 VSS sg13_lv_nmos ad=0.3367p pd=2.39u as=0.21097p ps=1.35u w=0.74u l=0.13u
X12 X0 G DB VSS sg13_lv_nmos ad=0.21097p pd=1.35u as=0.2257p ps=1.35u w=0.74u l=0.13u
X13 VDD X1 X2 VDD sg13_lv_pmos ad=0.28735p pd=1.73u as=0.1911p ps=1.75u w=0.42u l=0.13u
X14 Q X1 VSS VSS sg13_lv_nmos ad=0.3367p pd=2.39u as=0.21097p ps=1.35u w=0.74u l=0.13u
X15 VSS D DI VSS sg13_lv_nmos ad=0.2257p pd=1.35u as=0.3367p ps=2.39u w=0.74u l=0.13u
X16 VSS X1 X0 VSS sg13_lv_nmos ad=0.21097p pd=1.35u as=0.21097p ps=1.35u w=0.55u l=0.13u
X17 X2 X3 VSS VSS sg13_lv_nmos ad=0.21097p pd=1.35u as=0.16775p ps=1.16u w=0.55u l=0.13u
X18 DB DI VSS VSS sg13_lv_nmos ad=0.2257p pd=1.35u as=0.21097p ps=1.35u w=0.74u l=0.13u
X19 DB DI VDD VDD sg13_lv_pmos ad=0.5096p pd=3.15u as=0.28735p ps=1.73u w=1.12u l=0.13u
C0 G VDD 0.11792f
C1 DI Q 0
C2 X3 D 0.00178f
C3 DN D 0.39496f
C4 VDD X0 0.25231f
C5 X2 Q 0.00143f
C6 X1 Q 0.60832f
C7 X3 VDD 0.36083f
C8 DN VDD 0.12409f
C9 G DB 0.34756f
C10 DI X2 0.13196f
C11 DI X1 0.05193f
C12 DB X0 0.95134f
C13 VDD Q 0.08083f
C14 X3 DB 0.02272f
C15 X1 X2 0.65307f
C16 G X0 0.59643f
C17 DN DB 0.01373f
C18 DI D 0.54045f
C19 X3 G 0.23991f
C20 DN G 0.18124f
C21 X2 D 0.00227f
C22 X1 D 0
C23 X3 X0 0.78333f
C24 DI VDD 0.23627f
C25 DN X0 0.00517f
C26 DB Q 0
C27 X2 VDD 0.27682f
C28 DN X3 0.20339f
C29 X1 VDD 0.659f
C30 G Q 0.00291f
C31 X0 Q 0.01146f
C32 DI DB 0.42162f
C33 D VDD 0.23661f
C34 X3 Q 0
C35 DI G 1.32358f
C36 X2 DB 1.18166f
C37 DN Q 0
C38 X1 DB 0.04807f
C39 DI X0 0.07097f
C40 X2 G 0.12613f
C41 X1 G 0.19058f
C42 D DB 0
C43 DI X3 0.01906f
C44 X2 X0 0.2684f
C45 X1 X0 0.60545f
C46 DI DN 0.94818f
C47 D G 0.01758f
C48 X2 X3 0.27621f
C49 X1 X3 0.00413f
C50 DB VDD 0.14053f
C51 DN X2 0.5465f
C52 X1 DN 0.04112f
C53 D X0 0
C54 G VSS 0.65424f
C55 Q VSS 0.23633f
C56 D VSS 0.3094f
C57 VDD VSS 0.46485f
C58 DB VSS 0.13726f $ **FLOATING
C59 DN VSS 0.23545f $ **FLOATING
C60 X1 VSS 0.4256f $ **FLOATING
C61 DI VSS 0.46391f $ **FLOATING
C62 X0 VSS 0.22728f $ **FLOATING
C63 X3 VSS 0.23255f $ **FLOATING
C64 X2 VSS 0.58098f $ **FLOATING
.ends
