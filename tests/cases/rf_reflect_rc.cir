* S11 case falling with frequency
* ============================================================================
* rf_reflect_rc.cir  Known answer for S11: 60 ohm behind 5 pF
* ============================================================================
.subckt lna_core in out tank tune1 tune2 lg vdd vss
cin in mid 5p
rin mid vss 60
rweak in out 1meg
rout out vss 1meg
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
