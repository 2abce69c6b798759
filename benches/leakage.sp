* ITSEL separate leakage bench (a template of its own).  A DC sweep of the control
* voltage s walks the latch through six states; each DC point starts from the
* previous one, so the latch keeps its value while the enable is low (steps of
* $STEP of s).  DC, not a transient: stacked internal nodes that float in a state
* settle through leakage over microseconds.  Bench nets: d (data pin), g
* (enable pin), q (output pin).  Leakage of a state = VDD x (supply current +
* the current drawn from every input source that is high), as the kit's
* Liberty counts it (the gate leakage fed by high inputs included).
*   s=0.9: g=1 d=0 (q=0)   s=1.9: g=0 d=0 (q=0)   s=2.9: g=0 d=1 (q=0)
*   s=3.9: g=1 d=1 (q=1)   s=4.9: g=0 d=1 (q=1)   s=5.9: g=0 d=0 (q=1)
$MODELS
.include $NETLIST
Vvdd vdd 0 $VDD
Vs s 0 0
Bg gs 0 V=pwl(v(s), 0,$VDD, 1,$VDD, 1.2,0, 3,0, 3.2,$VDD, 4,$VDD, 4.2,0, 6,0)
Bd ds 0 V=pwl(v(s), 0,0, 2,0, 2.2,$VDD, 5,$VDD, 5.2,0, 6,0)
Vgm gs g 0
Vdm ds d 0
Xdut $DUT_NETS $WRAPPER
.dc vs 0 6 $STEP
.meas dc i1 find i(vvdd) at=0.9
.meas dc i2 find i(vvdd) at=1.9
.meas dc i3 find i(vvdd) at=2.9
.meas dc i4 find i(vvdd) at=3.9
.meas dc i5 find i(vvdd) at=4.9
.meas dc i6 find i(vvdd) at=5.9
.meas dc ig1 find i(vgm) at=0.9
.meas dc ig4 find i(vgm) at=3.9
.meas dc id3 find i(vdm) at=2.9
.meas dc id4 find i(vdm) at=3.9
.meas dc id5 find i(vdm) at=4.9
.meas dc q1 find v(q) at=0.9
.meas dc q2 find v(q) at=1.9
.meas dc q3 find v(q) at=2.9
.meas dc q4 find v(q) at=3.9
.meas dc q5 find v(q) at=4.9
.meas dc q6 find v(q) at=5.9
.control
set num_threads=1
run
quit
.endc
.end
