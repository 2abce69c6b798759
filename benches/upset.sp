* ITSEL separate single-node upset bench (a template of its own; not itsel.sim.upset).
* Ideal D and G sources write D=$STORED while G is high (0..2 ns), G falls at
* 2 ns (hold).  At 4 ns a double-exponential current pulse of $CHARGE_FC fC
* (tau_r $TAU_R_PS ps, tau_f $TAU_F_PS ps) enters node $NODE: out of it when
* the node holds 1, into it when it holds 0 ($FROM -> $TO).  The storage
* nodes (from the cell's data) and Q are read before the pulse and 6 ns after it.
$MODELS
.option rshunt=1e12
.include $NETLIST
Vvdd vdd 0 $VDD
Vd d 0 $D_LEVEL
Vg g 0 PWL(0 $VDD 2n $VDD 2.03n 0)
Xdut $DUT_NETS $WRAPPER
Cq q 0 5f
Ihit $FROM $TO EXP(0 $I0 4n $TAU_R 4n $TAU_F)
.tran 2p 10n 0 2p
$MEAS
.meas tran qhit integ @ihit[current] from=4n to=10n
.save all @ihit[current]
.control
set num_threads=1
run
quit
.endc
.end
