* Case with a dead output in one band
* ============================================================================
* rf_dead_b24.cir  Output held at zero in the 2.4 GHz band
* ============================================================================
* out follows in scaled by v(tune1) / 1.2, so it carries no signal when
* tune1 is low. The gain in dB then has no value and its measures fail.
.subckt lna_core in out tank tune1 tune2 lg vdd vss
rin in vss 50
bout out vss v = v(in, vss) * v(tune1, vss) / 1.2
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
