* ITSEL test case: the same inverter with exactly one parasitic capacitor
* (just inside the parasitic gate: accepted).
.subckt inv_case A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 Y VSS 0.1f
.ends inv_case
