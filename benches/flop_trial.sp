* ITSEL separate trial deck of a flip-flop with an active-low clear
* (a template of its own; not itsel.char): one constraint trial (setup/hold of the data
* pin, recovery/removal of the clear pin against the clock's capturing edge)
* or one minimum-pulse-width trial (a clock or clear pulse), as $WHAT.
* Bench nets: c (clock pin), d (data pin), r (clear pin), q (output pin), qn
* (the complementary output when the cell has one); the storage nodes of the
* cell data are extra wrapper ports when the trial reads them ($STORE_NETS).
* Each input is driven by the fixed chain: ideal source (the PWLs below, ramps
* of $RAMP_NS ns) -> kit x1 inverter (m=$M1) -> 0.84u/0.42u inverter (m=$M2)
* whose output node (the pin) carries $CHAIN_PF pF; m=1 but for the pulses of
* the fast point (bench_flop_timing.FAST_CHAIN_M).  q loaded by $LOAD_PF pF.
* The timeline (source times, ns): $TIMELINE
$MODELS
.include $NETLIST
.subckt bchain in out vdrv
XP1 mid in vdrv vdrv sg13_lv_pmos w=1.12u l=0.13u ng=1 m=$M1
XN1 mid in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=$M1
XP2 out mid vdrv vdrv sg13_lv_pmos w=0.84u l=0.13u ng=1 m=$M2
XN2 out mid 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 m=$M2
.ends bchain
Vvdd vdd 0 $VDD
Vdrv vdrv 0 $VDD
Vsc sc 0 $C_PWL
Xcc sc c vdrv bchain
Ccp c 0 ${CHAIN_PF}p
Vsd sd 0 $D_PWL
Xdc sd d vdrv bchain
Cdp d 0 ${CHAIN_PF}p
Vsr sr 0 $R_PWL
Xrc sr r vdrv bchain
Crp r 0 ${CHAIN_PF}p
Xdut $DUT_NETS $WRAPPER
Cq q 0 ${LOAD_PF}p
$QN_LOAD
.tran 1p ${TEND}n 0 ${TMAX}p
$MEAS
.control
set num_threads=1
run
quit
.endc
.end
