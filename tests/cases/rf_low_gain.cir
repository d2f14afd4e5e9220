* Low-gain case
* ============================================================================
* rf_low_gain.cir  Known answer for S11, NF and IDD against lg
* ============================================================================
* lg adds a noiseless 75 ohm shunt at in, a conductance of v(lg) / 90
* siemens, and raises the supply current from 1 mA to 3 mA. ngspice's
* voltage-controlled switch keeps its off state in .ac here, so the case
* uses behavioural sources.
.subckt lna_core in out tank tune1 tune2 lg vdd vss
rseries in out 10
rhigh in vss 75
blow in vss i = v(in, vss) * v(lg, vss) / 90
bsupply vdd vss i = 1m + v(lg, vss) * 2m / 1.2
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
