* rf_reflect_r97.cir  Known answer for S11: a 97 ohm resistor at the input
.subckt lna_core in out tank tune1 tune2 lg vdd vss
rin in vss 97
rweak in out 1meg
rout out vss 1meg
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
