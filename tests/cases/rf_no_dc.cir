* Case without a DC solution
* ============================================================================
* rf_no_dc.cir  A second supply of 1 V across vdd
* ============================================================================
* Two ideal sources of different voltage in parallel leave the operating
* point without a solution, so the run must fail and print no figure.
.subckt lna_core in out tank tune1 tune2 lg vdd vss
vclash vdd vss 1.0
rin in out 100
rout out vss 100
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
