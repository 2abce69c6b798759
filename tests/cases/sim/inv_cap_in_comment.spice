* ITSEL test case: capacitors only in comments and outside any subcircuit
* do not count (refused).
C9 Y VSS 1f
.subckt inv_case A Y VDD VSS
* C0 Y VSS 0.1f
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends inv_case
