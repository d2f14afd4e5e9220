* rf_reflect_rl.cir  Known answer for S11: 50 ohm with 1 nH in series, reflection rising with frequency
.subckt lna_core in out tank tune1 tune2 lg vdd vss
lin in mid 1n
rin mid vss 50
rweak in out 1meg
rout out vss 1meg
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
