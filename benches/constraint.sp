* ITSEL separate setup/hold trial (a template of its own).  Bench nets: d (data pin),
* g (enable pin), q (output pin).  g high, d at $DOLD V; the source of g falls
* at ${TG0} ns and that of d switches to $DNEW V at ${TD0} ns, each through the
* fixed two-inverter chain (output node loaded by $CHAIN_PF pF).  q loaded by
* $LOAD_PF pF.
$MODELS
.include $NETLIST
.subckt bchain in out vdrv
XP1 mid in vdrv vdrv sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN1 mid in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 out mid vdrv vdrv sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN2 out mid 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends bchain
Vvdd vdd 0 $VDD
Vdrv vdrv 0 $VDD
Vsg sg 0 PWL(0 $VDD ${TG0}n $VDD ${TG1}n 0)
Xgc sg g vdrv bchain
Cgp g 0 ${CHAIN_PF}p
Vsd sd 0 PWL(0 $DOLD ${TD0}n $DOLD ${TD1}n $DNEW)
Xdc sd d vdrv bchain
Cdp d 0 ${CHAIN_PF}p
Xdut $DUT_NETS $WRAPPER
Cq q 0 ${LOAD_PF}p
.tran 1p ${TEND}n 0 ${TMAX}p
.meas tran tg50 when v(g)=$VH fall=1
.meas tran td50 when v(d)=$VH $DDIR=1
.meas tran tq50 when v(q)=$VH $DDIR=1
.meas tran qend find v(q) at=${TQ}n
.meas tran qmax max v(q) from=${TW}n to=${TEND}n
.meas tran qmin min v(q) from=${TW}n to=${TEND}n
.meas tran g_slew trig v(g) val=$VU fall=1 targ v(g) val=$VL fall=1
.meas tran d_slew trig v(d) val=$DA $DDIR=1 targ v(d) val=$DB $DDIR=1
.control
set num_threads=1
run
quit
.endc
.end
