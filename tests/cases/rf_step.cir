* Gain step case, flat
* ============================================================================
* rf_step.cir  Known answer for the gain step: 10 ohm on out
* ============================================================================
* The shunt is a conductance of v(lg) / 12 siemens, so 0.1 S at lg = 1.2 V and none at 0 V.
.subckt lna_core in out tank tune1 tune2 lg vdd vss
rtop in out 100
rbottom out vss 100
bstep out vss i = v(out, vss) * v(lg, vss) / 12
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
