* Supply case, worst in the 1.8 GHz band
* ============================================================================
* rf_supply_b18.cir  Known answer for IDD: largest in the 1.8 GHz band
* ============================================================================
.subckt lna_core in out tank tune1 tune2 lg vdd vss
bsupply vdd vss i = v(tune2) * 2m + 1m
rin in out 100
rout out vss 100
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
