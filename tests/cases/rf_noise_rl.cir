* NF case falling across the band
* ============================================================================
* rf_noise_rl.cir  Known answer for NF: a series RL shunt at in
* ============================================================================
* The shunt loss falls with frequency, so the noise figure falls across
* every band and its worst is at the lower edge.
.subckt lna_core in out tank tune1 tune2 lg vdd vss
rseries in out 10
rshunt in mid 20
lshunt mid vss 3n
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
