* two inverters; net n1 between them carries 0.02 fF in all (below the 0.05 fF floor),
* net Y 1.0 fF: the floor case of the parasitic gate (tests/test_pex.py scales one capacitor)
.subckt tiny A Y VDD VSS
X0 n1 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
X1 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X2 Y n1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
X3 Y n1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
C0 n1 VSS 0.015f
C1 n1 A 0.005f
C2 Y VSS 0.8f
C3 Y VDD 0.2f
C4 A VSS 0.5f
C5 VDD VSS 1f
.ends tiny
