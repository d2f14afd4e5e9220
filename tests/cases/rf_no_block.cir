* Case without the block
* ============================================================================
* rf_no_block.cir  A case whose lna_core is missing
* ============================================================================
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
