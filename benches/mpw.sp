* ITSEL independent minimum-pulse-width trial (hand-written; not itsel.char).
* G is high at DC with D at $DOLD V, so the cell holds the old value; G falls at
* ${TG0} ns; D switches to $DNEW V at ${TD0} ns (G low: the cell must hold); then
* one G high pulse: the ideal source before the two-inverter G driver rises at
* ${TP0} ns and falls back $W_NS ns later (ramps of $RAMP_NS ns, a triangle when
* narrower).  The storage nodes X0..X3 (wrapper ports) and Q are read just
* before the pulse and 20 ps before the end.  Q loaded by $LOAD_PF pF.
$MODELS
.include $NETLIST
Vvdd vdd 0 $VDD
Vdrv vdrv 0 $VDD
Vsg sg 0 $GPWL
XPga ga sg vdrv vdrv sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNga ga sg 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPgb g ga vdrv vdrv sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XNgb g ga 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
Cgp g 0 ${CPIN_PF}p
Vsd sd 0 PWL(0 $DOLD ${TD0}n $DOLD ${TD1}n $DNEW)
XPda da sd vdrv vdrv sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNda da sd 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPdb d da vdrv vdrv sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XNdb d da 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
Cdp d 0 ${CPIN_PF}p
Xdut $DUT_NETS $WRAPPER
Cq q 0 ${LOAD_PF}p
.tran 1p ${TEND}n 0 3p
* the pulse at the pin: 50 % of its rise (first rise of G) to 50 % of its fall
* (second fall of G), and the 20-80 % time of its rise
.meas tran tgr when v(g)=$VH rise=1
.meas tran tgf when v(g)=$VH fall=2
.meas tran g_slew trig v(g) val=$VL rise=1 targ v(g) val=$VU rise=1
.meas tran q_pre find v(q) at=${TPRE}n
.meas tran x0_pre find v(x0) at=${TPRE}n
.meas tran x1_pre find v(x1) at=${TPRE}n
.meas tran x2_pre find v(x2) at=${TPRE}n
.meas tran x3_pre find v(x3) at=${TPRE}n
.meas tran q_end find v(q) at=${TQ}n
.meas tran x0_end find v(x0) at=${TQ}n
.meas tran x1_end find v(x1) at=${TQ}n
.meas tran x2_end find v(x2) at=${TQ}n
.meas tran x3_end find v(x3) at=${TQ}n
.control
set num_threads=1
run
quit
.endc
.end
