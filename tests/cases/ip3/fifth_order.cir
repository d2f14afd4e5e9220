* Fifth-order case for IIP3
* ============================================================================
* fifth_order.cir  y = 4 x - 16 x^3 + 19200 x^5, levels that disagree
* ============================================================================
* The fifth-order term cancels half of the third-order product at -30 dBm
* per tone and an eighth at -36 dBm, so the two intercepts lie about 2.4 dB
* apart and the post script must fail.
.subckt lna_core in out tank tune1 tune2 lg vdd vss
rin in vss 50
bout out vss v = 4 * v(in, vss) - 16 * v(in, vss) * v(in, vss) * v(in, vss)
+ + 19200 * v(in, vss) * v(in, vss) * v(in, vss) * v(in, vss) * v(in, vss)
rload out vss 1k
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
