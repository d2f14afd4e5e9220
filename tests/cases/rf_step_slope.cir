* Gain step case, sloped across the band
* ============================================================================
* rf_step_slope.cir  Known answer for the gain step: lg adds 2 pF on out
* ============================================================================
* lg closes a 1 ohm conductance of v(lg) / 1.2 siemens from clow to vss, so
* the low-gain response falls with frequency and the step at f0 differs from
* the step at either band edge. rfloat gives mid a DC path when lg is low.
.subckt lna_core in out tank tune1 tune2 lg vdd vss
rtop in out 100
rbottom out vss 100
clow out mid 2p
bswitch mid vss i = v(mid, vss) * v(lg, vss) / 1.2
rfloat mid vss 1e9
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
