* NF case rising across the band
* ============================================================================
* rf_noise_rc.cir  Known answer for NF: a series RC shunt at in
* ============================================================================
* The shunt loss grows with frequency, so the noise figure rises across
* every band and its worst is at the upper edge.
.subckt lna_core in out tank tune1 tune2 lg vdd vss
rseries in out 10
rshunt in mid 20
cshunt mid vss 2p
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
