* ITSEL independent setup/hold trial (hand-written).  G high, D at $DOLD V,
* G falls at ${TG0} ns and D switches to $DNEW V at ${TD0} ns, both through the same
* two-inverter drivers as arc.sp.  Q loaded by $LOAD_PF pF.
$MODELS
.include $NETLIST
Vvdd vdd 0 $VDD
Vdrv vdrv 0 $VDD
Vsg sg 0 PWL(0 $VDD ${TG0}n $VDD ${TG1}n 0)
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
.meas tran tg50 when v(g)=$VH fall=1
.meas tran td50 when v(d)=$VH $DDIR=1
.meas tran tq50 when v(q)=$VH $DDIR=1
.meas tran qend find v(q) at=${TQ}n
.meas tran qmax max v(q) from=${TW}n to=${TEND}n
.meas tran qmin min v(q) from=${TW}n to=${TEND}n
.meas tran g_slew trig v(g) val=$VU fall=1 targ v(g) val=$VL fall=1
.meas tran d_slew trig v(d) val=$VL rise=1 targ v(d) val=$VU rise=1
.meas tran d_slew_f trig v(d) val=$VU fall=1 targ v(d) val=$VL fall=1
.control
set num_threads=1
run
quit
.endc
.end
