* ITSEL independent leakage bench (hand-written).  Ideal D and G sources walk
* the cell through six states; each state's cell-supply current is averaged
* over the last 0.5 ns of its 3 ns slot (times in ns below).
*   slot 1: G=1 D=0 (Q=0)   slot 2: G=0 D=0 (Q=0)   slot 3: G=0 D=1 (Q=0)
*   slot 4: G=1 D=1 (Q=1)   slot 5: G=0 D=1 (Q=1)   slot 6: G=0 D=0 (Q=1)
$MODELS
.include $NETLIST
Vvdd vdd 0 $VDD
Vg g 0 PWL(0 $VDD 3n $VDD 3.05n 0 9n 0 9.05n $VDD 12n $VDD 12.05n 0)
Vd d 0 PWL(0 0 6n 0 6.05n $VDD 15n $VDD 15.05n 0)
Xdut $DUT_NETS $WRAPPER
Cq q 0 1f
.tran 5p 18n 0 5p
.meas tran i1 avg i(vvdd) from=2.4n to=2.9n
.meas tran i2 avg i(vvdd) from=5.4n to=5.9n
.meas tran i3 avg i(vvdd) from=8.4n to=8.9n
.meas tran i4 avg i(vvdd) from=11.4n to=11.9n
.meas tran i5 avg i(vvdd) from=14.4n to=14.9n
.meas tran i6 avg i(vvdd) from=17.4n to=17.9n
.meas tran q1 find v(q) at=2.9n
.meas tran q3 find v(q) at=8.9n
.meas tran q4 find v(q) at=11.9n
.meas tran q6 find v(q) at=17.9n
.control
set num_threads=1
run
quit
.endc
.end
