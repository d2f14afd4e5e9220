* Supply case, worst in the 2.1 GHz band
* ============================================================================
* rf_supply_b21.cir  Known answer for IDD: largest in the 2.1 GHz band
* ============================================================================
* The current is 3 mA with tune1 high and tune2 low, which only the
* 2.1 GHz band sets, and 1 mA otherwise.
.subckt lna_core in out tank tune1 tune2 lg vdd vss
bsupply vdd vss i = 1m + 2m * v(tune1, vss) / 1.2 * (1.2 - v(tune2, vss)) / 1.2
rin in out 100
rout out vss 100
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
