* supply study case cells
* ============================================================================
* cells.spice  A transconductor into an LC tank hung from vdd
* ============================================================================
* 20 mS from in drives out, where 5 nH from vdd meets 1 pF and 500 ohm, so
* the gain peaks at 20 dB where 5 nH, plus any supply inductance, resonates
* with 1 pF and the bench's 100 fF load.
.subckt lna_core in out tank tune1 tune2 lg vdd vss
rin in vss 50
gdrive vss out in vss 20m
lres vdd out 5n
cres out vss 1p
rres out vss 500
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
