* an extraction-style netlist written for the wiring-capacitance check:
* X1 (pieces X1, X1.t0, X1.n1) carries 2.5f + 1500a + 0.7f + 0.3f = 5.000 fF,
* X0 1.5f + 0.7f = 2.200 fF; the X1.t0-X1.n1 capacitor is inside one net.
.subckt wirecap_case VDD VSS D Q G
X0 X1.t0 X0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
R0 X1 X1.t0 10.5
R1 X1 X1.n1 12.0
C0 X1 VSS 2.5f
C1 X1.n1 VSS 1500a
C2 X0 X1.t0 0.7f
C3 X1.n1 Q 0.3f
C4 X0 VSS 1.5f $ **FLOATING
C5 X1.t0 X1.n1 9f
.ends wirecap_case
