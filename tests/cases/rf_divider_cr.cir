* Gain case rising with frequency
* ============================================================================
* rf_divider_cr.cir  Known answer for gain: series capacitor into a resistor
* ============================================================================
.subckt lna_core in out tank tune1 tune2 lg vdd vss
cseries in out 1p
rbottom out vss 100
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
