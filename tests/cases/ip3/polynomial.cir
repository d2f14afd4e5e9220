* Polynomial case for IIP3
* ============================================================================
* polynomial.cir  Known answer for IIP3: y = 4 x - 16 x^3 into 1 kohm
* ============================================================================
* in is matched by 50 ohm, so each tone's amplitude at in is half its EMF.
* The cube is written as a product, because ngspice 45 takes x ^ 3 of a
* negative x as |x| ^ 3.
.subckt lna_core in out tank tune1 tune2 lg vdd vss
rin in vss 50
bout out vss v = 4 * v(in, vss) - 16 * v(in, vss) * v(in, vss) * v(in, vss)
rload out vss 1k
.ends lna_core
.subckt lna_spiral plus minus
rbias plus minus 1meg
.ends lna_spiral
