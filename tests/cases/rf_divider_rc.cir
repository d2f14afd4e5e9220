* Gain case falling with frequency
* ============================================================================
* rf_divider_rc.cir  Known answer for gain: divider with a shunt capacitor
* ============================================================================
.subckt lna_core in out tank tune1 tune2 lg vdd vss
rtop in out 100
rbottom out vss 100
cshunt out vss 2p
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
