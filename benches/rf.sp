* rf bench of lna_core
* ============================================================================
* rf.sp  Gain, NF, S11, gain step and IDD of lna_core
* ============================================================================
.include rf_bench.inc
