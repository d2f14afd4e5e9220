* rf_no_block.cir  A deck whose block is missing, which must give no figure
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
