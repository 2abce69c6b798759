* ITSEL separate leakage bench of a flip-flop with an active-low clear
* (a template of its own).  A DC sweep of the control voltage s walks the cell through
* the twelve states of its Liberty's leakage_power groups; each DC point starts
* from the previous one, so the cell keeps its value (steps of $STEP of s).  The
* clock only falls with d equal to q (a DC clock edge opens both latches at
* once).  DC, not a transient: stacked internal nodes that float in a state
* settle through leakage over microseconds.  Bench nets: c (clock pin), d (data
* pin), r (clear pin), q, qn (the complementary output when the cell has one).
* Leakage of a state = VDD x (supply current + the current drawn from every
* input source that is high), as the kit's Liberty counts it.  States (read at
* s = k - 0.1 for state k): $STATES
$MODELS
.include $NETLIST
Vvdd vdd 0 $VDD
Vs s 0 0
Bc cs 0 V=pwl(v(s), $C_PWL)
Bd ds 0 V=pwl(v(s), $D_PWL)
Br rs 0 V=pwl(v(s), $R_PWL)
Vcm cs c 0
Vdm ds d 0
Vrm rs r 0
Xdut $DUT_NETS $WRAPPER
.dc vs 0 $SEND $STEP
$MEAS
.control
set num_threads=1
run
quit
.endc
.end
