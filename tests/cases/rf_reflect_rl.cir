* S11 case rising with frequency
* ============================================================================
* rf_reflect_rl.cir  Known answer for S11: 50 ohm behind 1 nH
* ============================================================================
.subckt lna_core in out tank tune1 tune2 lg vdd vss
lin in mid 1n
rin mid vss 50
rweak in out 1meg
rout out vss 1meg
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
