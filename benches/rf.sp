* rf.sp  Gain, NF, S11, gain step and IDD of lna_core with its spiral
.include rf_bench.inc
