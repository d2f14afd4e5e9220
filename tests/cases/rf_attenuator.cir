* NF case, a matched pad
* ============================================================================
* rf_attenuator.cir  Known answer for NF: a matched 6 dB T pad
* ============================================================================
.subckt lna_core in out tank tune1 tune2 lg vdd vss
rseries1 in mid 16.61
rshunt mid vss 66.93
rseries2 mid out 16.61
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
