* Supply case, worst in the 2.4 GHz band
* ============================================================================
* rf_supply_b24.cir  Known answer for IDD: largest in the 2.4 GHz band
* ============================================================================
.subckt lna_core in out tank tune1 tune2 lg vdd vss
bsupply vdd vss i = (1.2 - v(tune1)) * 2m + 1m
rin in out 100
rout out vss 100
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
