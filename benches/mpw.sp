* ITSEL separate minimum-pulse-width trial (a template of its own; not itsel.char).
* Bench nets: d (data pin), g (enable pin), q (output pin); the storage nodes of
* the cell data are extra wrapper ports ($STORE_NETS).  g is high at DC with d
* at $DOLD V, so the cell holds the old value; g falls; d switches to $DNEW V
* while g is low (the cell must hold); then one g high pulse: the ideal source
* in front of the fixed g chain rises at ${TP0} ns and falls back $W_NS ns
* later (ramps of $RAMP_NS ns, a triangle when narrower).  The storage nodes
* and q are read just before the pulse and 20 ps before the end.  q loaded by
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
Vsg sg 0 $GPWL
Xgc sg g vdrv bchain
Cgp g 0 ${CHAIN_PF}p
Vsd sd 0 PWL(0 $DOLD ${TD0}n $DOLD ${TD1}n $DNEW)
Xdc sd d vdrv bchain
Cdp d 0 ${CHAIN_PF}p
Xdut $DUT_NETS $WRAPPER
Cq q 0 ${LOAD_PF}p
.tran 1p ${TEND}n 0 ${TMAX}p
* the pulse at the pin: 50 % of its rise (first rise of g) to 50 % of its fall
* (second fall of g), the 20-80 % time of its rise, and its peak
.meas tran tgr when v(g)=$VH rise=1
.meas tran tgf when v(g)=$VH fall=2
.meas tran g_slew trig v(g) val=$VL rise=1 targ v(g) val=$VU rise=1
.meas tran g_peak max v(g) from=${TP0}n to=${TEND}n
.meas tran q_pre find v(q) at=${TPRE}n
* q's 50 % crossing to the new value after the pulse starts (its delay from tgr)
.meas tran tq50 when v(q)=$VH $QDIR=1 td=${TPRE}n
.meas tran q_end find v(q) at=${TQ}n
$STORE_MEAS
.control
set num_threads=1
run
quit
.endc
.end
