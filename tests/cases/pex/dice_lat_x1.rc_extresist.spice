* dice_lat_x1: Magic 8.3 R+C extraction with extresist (extract do resistance, extresist all,
* ext2spice extresist on) of build/dice_lat_x1/dice_lat_x1.gds at ba3054b: each net's coupling is
* also in its grounded C (Magic issue #550). Kept as the case the parasitic gate must refuse.

.subckt dice_lat_x1 VDD VSS D Q G
X0 X3.t0 G.t3 DN.t0 VSS.t7 sg13_lv_nmos ad=0.21097p pd=1.35u as=0.2257p ps=1.35u w=0.74u l=0.13u
X1 VDD.t4 X0.t3 X1.t1 VDD.t0 sg13_lv_pmos ad=0.28735p pd=1.73u as=0.1911p ps=1.75u w=0.42u l=0.13u
X2 VDD.t7 D.t3 DI.t1 VDD.t0 sg13_lv_pmos ad=0.3416p pd=1.73u as=0.5096p ps=3.15u w=1.12u l=0.13u
X3 VDD.t1 X2.t3 X3.t1 VDD.t0 sg13_lv_pmos ad=0.1281p pd=1.03u as=0.1911p ps=1.75u w=0.42u l=0.13u
X4 X0.t0 X3.t3 VDD.t1 VDD.t0 sg13_lv_pmos ad=0.1911p pd=1.75u as=0.1281p ps=1.03u w=0.42u l=0.13u
X5 VSS.t6 X0.t2 X3.t0 VSS.t5 sg13_lv_nmos ad=0.16775p pd=1.16u as=0.21097p ps=1.35u w=0.55u l=0.13u
X6 VSS.t1 X2.t2 X1.t0 VSS.t0 sg13_lv_nmos ad=0.21097p pd=1.35u as=0.21097p ps=1.35u w=0.55u l=0.13u
X7 DN.t0 D.t0 VSS.t14 VSS.t13 sg13_lv_nmos ad=0.2257p pd=1.35u as=0.2257p ps=1.35u w=0.74u l=0.13u
X8 Q.t0 X1.t4 VDD.t2 VDD.t0 sg13_lv_pmos ad=0.5096p pd=3.15u as=0.28735p ps=1.73u w=1.12u l=0.13u
X9 DN.t2 D.t2 VDD.t7 VDD.t0 sg13_lv_pmos ad=0.5096p pd=3.15u as=0.3416p ps=1.73u w=1.12u l=0.13u
X10 X1.t0 G.t1 DN.t1 VSS.t9 sg13_lv_nmos ad=0.21097p pd=1.35u as=0.3367p ps=2.39u w=0.74u l=0.13u
X11 DB.t2 G.t2 X2.t1 VSS.t8 sg13_lv_nmos ad=0.3367p pd=2.39u as=0.21097p ps=1.35u w=0.74u l=0.13u
X12 X0.t1 G.t0 DB.t0 VSS.t10 sg13_lv_nmos ad=0.21097p pd=1.35u as=0.2257p ps=1.35u w=0.74u l=0.13u
X13 VDD.t2 X1.t5 X2.t0 VDD.t0 sg13_lv_pmos ad=0.28735p pd=1.73u as=0.1911p ps=1.75u w=0.42u l=0.13u
X14 Q.t1 X1.t2 VSS.t4 VSS.t11 sg13_lv_nmos ad=0.3367p pd=2.39u as=0.21097p ps=1.35u w=0.74u l=0.13u
X15 VSS.t14 D.t1 DI.t0 VSS.t15 sg13_lv_nmos ad=0.2257p pd=1.35u as=0.3367p ps=2.39u w=0.74u l=0.13u
X16 VSS.t4 X1.t3 X0.t1 VSS.t3 sg13_lv_nmos ad=0.21097p pd=1.35u as=0.21097p ps=1.35u w=0.55u l=0.13u
X17 X2.t1 X3.t2 VSS.t6 VSS.t12 sg13_lv_nmos ad=0.21097p pd=1.35u as=0.16775p ps=1.16u w=0.55u l=0.13u
X18 DB.t0 DI.t2 VSS.t1 VSS.t2 sg13_lv_nmos ad=0.2257p pd=1.35u as=0.21097p ps=1.35u w=0.74u l=0.13u
X19 DB.t1 DI.t3 VDD.t4 VDD.t0 sg13_lv_pmos ad=0.5096p pd=3.15u as=0.28735p ps=1.73u w=1.12u l=0.13u
C0 X3 Q 0
C1 X1 X2 0.65307f
C2 G X1 0.19058f
C3 DN DB 0.01373f
C4 DN VDD 0.12409f
C5 D X2 0.00227f
C6 X2 DI 0.13196f
C7 G DI 1.32358f
C8 G D 0.01758f
C9 DN X0 0.00517f
C10 DB X3 0.02272f
C11 VDD X3 0.36083f
C12 X3 X0 0.78333f
C13 DN X1 0.04112f
C14 DB Q 0
C15 X3 X1 0.00413f
C16 DN D 0.39496f
C17 DN DI 0.94818f
C18 VDD Q 0.08083f
C19 Q X0 0.01146f
C20 D X3 0.00178f
C21 X3 DI 0.01906f
C22 X1 Q 0.60832f
C23 DB VDD 0.14053f
C24 G X2 0.12613f
C25 DB X0 0.95134f
C26 VDD X0 0.25231f
C27 Q DI 0
C28 DB X1 0.04807f
C29 VDD X1 0.659f
C30 X1 X0 0.60545f
C31 DB D 0
C32 DB DI 0.42162f
C33 DN X2 0.5465f
C34 DN G 0.18124f
C35 VDD DI 0.23627f
C36 VDD D 0.23661f
C37 DI X0 0.07097f
C38 D X0 0
C39 X3 X2 0.27621f
C40 G X3 0.23991f
C41 X1 DI 0.05193f
C42 D X1 0
C43 X2 Q 0.00143f
C44 G Q 0.00291f
C45 D DI 0.54045f
C46 DN X3 0.20339f
C47 DB X2 1.18166f
C48 DB G 0.34756f
C49 VDD X2 0.27682f
C50 VDD G 0.11792f
C51 X2 X0 0.2684f
C52 G X0 0.59643f
C53 DN Q 0
R0 G.n1 G.t3 25.2629
R1 G.n0 G.t0 25.2629
R2 G.n1 G.t2 24.2861
R3 G.n0 G.t1 24.2861
R4 G G.n2 9.7859
R5 G.n2 G.n1 0.5989
R6 G.n2 G.n0 0.1765
R7 Q.n0 Q.t1 10.5091
R8 Q Q.n0 9.13449
R9 Q.n0 Q.t0 5.64886
R10 D.n1 D.t3 15.6024
R11 D.n0 D.t2 15.6024
R12 D.n1 D.t1 15.5749
R13 D.n0 D.t0 15.5749
R14 D.n2 D.n0 9.3261
R15 D.n2 D.n1 9.0005
R16 D D.n2 0.4141
R17 VDD.n5 VDD.t2 17.4787
R18 VDD.n2 VDD.t1 17.3236
R19 VDD.n4 VDD.t4 17.3236
R20 VDD.n0 VDD.t7 6.12682
R21 VDD.n7 VDD.n6 5.61485
R22 VDD.n6 VDD.n1 4.17719
R23 VDD.n6 VDD.n5 2.3583
R24 VDD.n6 VDD.n3 1.72397
R25 VDD.n6 VDD.t0 0.73963
R26 VDD.n4 VDD.n3 0.479463
R27 VDD.n3 VDD.n2 0.47614
R28 VDD.n5 VDD.n4 0.393036
R29 VDD.n2 VDD.n1 0.28278
R30 VDD.n1 VDD.n0 0.272011
R31 VDD VDD.n7 0.180486
R32 VDD.n7 VDD.n0 0.148325
R33 VSS.t3 VSS.n1 522.933
R34 VSS.n13 VSS.t13 514.287
R35 VSS.n5 VSS.t2 471.43
R36 VSS.n15 VSS.t5 471.43
R37 VSS.t8 VSS.n9 445.029
R38 VSS.n9 VSS.t9 445.029
R39 VSS.t0 VSS.n5 321.43
R40 VSS.t12 VSS.n15 321.43
R41 VSS.t10 VSS.n3 294.519
R42 VSS.t7 VSS.n13 278.572
R43 VSS.n4 VSS.t10 251.661
R44 VSS.n14 VSS.t7 251.661
R45 VSS.n8 VSS.t0 208.804
R46 VSS.n16 VSS.t12 208.804
R47 VSS.n10 VSS.t15 135.727
R48 VSS.n1 VSS.t11 128.256
R49 VSS.t9 VSS.n8 101.662
R50 VSS.n16 VSS.t8 101.662
R51 VSS.t2 VSS.n4 58.8039
R52 VSS.t5 VSS.n14 58.8039
R53 VSS.n2 VSS.t4 17.5226
R54 VSS.n6 VSS.t1 17.3683
R55 VSS.n11 VSS.t6 17.3683
R56 VSS.n17 VSS.n13 17.0005
R57 VSS.n17 VSS.n15 17.0005
R58 VSS.n17 VSS.n5 17.0005
R59 VSS.t13 VSS.n10 16.2313
R60 VSS.n3 VSS.t3 15.9468
R61 VSS.n0 VSS.t14 8.87579
R62 VSS.n17 VSS.n1 7.82779
R63 VSS.n18 VSS.n17 5.61485
R64 VSS.n17 VSS.n12 4.17712
R65 VSS.n17 VSS.n2 2.35787
R66 VSS.n17 VSS.n7 1.72305
R67 VSS.n17 VSS.n14 0.528097
R68 VSS.n17 VSS.n16 0.528097
R69 VSS.n17 VSS.n8 0.528097
R70 VSS.n17 VSS.n4 0.528097
R71 VSS.n17 VSS.n3 0.528097
R72 VSS.n11 VSS.n7 0.47821
R73 VSS.n7 VSS.n6 0.47722
R74 VSS.n6 VSS.n2 0.393741
R75 VSS.n12 VSS.n11 0.282261
R76 VSS.n12 VSS.n0 0.272523
R77 VSS.n17 VSS.n10 0.244139
R78 VSS VSS.n18 0.180825
R79 VSS.n18 VSS.n0 0.147986
R80 VSS.n17 VSS.n9 0.0173743
R81 DB.t0 DB 10.0002
R82 DB DB.t1 6.12371
R83 DB DB.t2 29.4258
R84 DN.t0 DN 8.56961
R85 DN DN.t2 7.56746
R86 DN DN.t1 28.3208
R87 X1.t1 X1.n3 17.0005
R88 X1 X1.n3 0.0319286
R89 X1.n3 X1.t0 19.4581
R90 X1 X1.n1 10.1401
R91 X1.n2 X1.t4 15.0005
R92 X1.n2 X1.t2 16.2242
R93 X1.n1 X1.n2 10.1205
R94 X1.n0 X1.t5 15.0005
R95 X1.n0 X1.t3 16.7055
R96 X1.n1 X1.n0 9.31364
R97 DI.t0 DI 8.84518
R98 DI DI.t1 7.27871
R99 DI DI.n0 21.2169
R100 DI.n0 DI.t2 15.0162
R101 DI.n0 DI.t3 16.1799
R102 X0.n1 X0.t0 27.0905
R103 X0.n0 X0.n1 1.2633
R104 X0 X0.n0 9.8145
R105 X0 X0.t1 18.3346
R106 X0.n1 X0.t2 25.352
R107 X0.n0 X0.t3 24.7949
R108 X3.t1 X3.n1 17.0005
R109 X3 X3.n1 0.0319286
R110 X3.n1 X3.t0 19.4581
R111 X3.n0 X3.t3 15.0005
R112 X3.n0 X3.t2 16.7055
R113 X3 X3.n0 18.802
R114 X2.n1 X2.t0 28.0398
R115 X2.n0 X2.n1 19.9743
R116 X2 X2.n0 9.5505
R117 X2.n0 X2.t2 25.2464
R118 X2 X2.t1 17.066
R119 X2.n1 X2.t3 25.2558
C54 G VSS 1.48436f
C55 Q VSS 0.30675f
C56 D VSS 0.37399f
C57 VDD VSS 0.47638f
C58 DB VSS 1.36886f $ **FLOATING
C59 DN VSS 1.21532f $ **FLOATING
C60 X1 VSS 0.48516f $ **FLOATING
C61 DI VSS 1.80994f $ **FLOATING
C62 X0 VSS 0.63662f $ **FLOATING
C63 X3 VSS 0.38218f $ **FLOATING
C64 X2 VSS 0.61065f $ **FLOATING
C65 X2.t0 VSS 0.25565f $ **FLOATING
C66 X2.t3 VSS 0.16971f $ **FLOATING
C67 X2.t1 VSS 0.3826f $ **FLOATING
C68 X2.t2 VSS 0.22804f $ **FLOATING
C69 X2.n0 VSS 0.91113f $ **FLOATING
C70 X2.n1 VSS 1.49385f $ **FLOATING
C71 X3.t1 VSS 0.15398f $ **FLOATING
C72 X3.t3 VSS 0.10499f $ **FLOATING
C73 X3.n0 VSS 0.52188f $ **FLOATING
C74 X3.t2 VSS 0.15653f $ **FLOATING
C75 X3.t0 VSS 0.37121f $ **FLOATING
C76 X3.n1 VSS 0.45749f $ **FLOATING
C77 X0.t0 VSS 0.32075f $ **FLOATING
C78 X0.t3 VSS 0.23774f $ **FLOATING
C79 X0.n0 VSS 0.8725f $ **FLOATING
C80 X0.t2 VSS 0.29455f $ **FLOATING
C81 X0.t1 VSS 0.46085f $ **FLOATING
C82 X0.n1 VSS 0.95724f $ **FLOATING
C83 DI.t0 VSS 0.34152f $ **FLOATING
C84 DI.t2 VSS 0.17225f $ **FLOATING
C85 DI.t3 VSS 0.23328f $ **FLOATING
C86 DI.n0 VSS 1.08654f $ **FLOATING
C87 DI.t1 VSS 0.57491f $ **FLOATING
C88 X1.t1 VSS 0.1461f $ **FLOATING
C89 X1.t5 VSS 0.09962f $ **FLOATING
C90 X1.n0 VSS 0.38891f $ **FLOATING
C91 X1.t3 VSS 0.14853f $ **FLOATING
C92 X1.n1 VSS 0.53635f $ **FLOATING
C93 X1.t4 VSS 0.16919f $ **FLOATING
C94 X1.n2 VSS 0.39304f $ **FLOATING
C95 X1.t2 VSS 0.14083f $ **FLOATING
C96 X1.t0 VSS 0.35222f $ **FLOATING
C97 X1.n3 VSS 0.43409f $ **FLOATING
C98 DN.t0 VSS 0.38186f $ **FLOATING
C99 DN.t1 VSS 0.60538f $ **FLOATING
C100 DN.t2 VSS 0.49894f $ **FLOATING
C101 DB.t0 VSS 0.49161f $ **FLOATING
C102 DB.t2 VSS 0.88971f $ **FLOATING
C103 DB.t1 VSS 0.52676f $ **FLOATING
C104 VDD.t7 VSS 0.03903f $ **FLOATING
C105 VDD.n0 VSS 0.0381f $ **FLOATING
C106 VDD.n1 VSS 0.02106f $ **FLOATING
C107 VDD.t1 VSS 0.01444f $ **FLOATING
C108 VDD.n2 VSS 0.05602f $ **FLOATING
C109 VDD.n3 VSS 0.03117f $ **FLOATING
C110 VDD.t2 VSS 0.0328f $ **FLOATING
C111 VDD.t4 VSS 0.03232f $ **FLOATING
C112 VDD.n4 VSS 0.06191f $ **FLOATING
C113 VDD.n5 VSS 0.0684f $ **FLOATING
C114 VDD.t0 VSS 1.88166f $ **FLOATING
C115 VDD.n6 VSS 0.18646f $ **FLOATING
C116 VDD.n7 VSS 0.01033f $ **FLOATING
C117 D.t2 VSS 0.1466f $ **FLOATING
C118 D.t0 VSS 0.11421f $ **FLOATING
C119 D.n0 VSS 0.22018f $ **FLOATING
C120 D.t3 VSS 0.1466f $ **FLOATING
C121 D.t1 VSS 0.11421f $ **FLOATING
C122 D.n1 VSS 0.21784f $ **FLOATING
C123 D.n2 VSS 0.17435f $ **FLOATING
C124 Q.t0 VSS 0.22075f $ **FLOATING
C125 Q.t1 VSS 0.1702f $ **FLOATING
C126 Q.n0 VSS 0.25284f $ **FLOATING
C127 G.t0 VSS 0.21158f $ **FLOATING
C128 G.t1 VSS 0.19994f $ **FLOATING
C129 G.n0 VSS 0.60016f $ **FLOATING
C130 G.t3 VSS 0.21158f $ **FLOATING
C131 G.t2 VSS 0.19994f $ **FLOATING
C132 G.n1 VSS 0.68704f $ **FLOATING
C133 G.n2 VSS 0.2165f $ **FLOATING
.ends
