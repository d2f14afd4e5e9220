* spiral model with temper
* ============================================================================
* spiral_temper.lib  Known answer: temper in the resistor's value
* ============================================================================
*
* The committed sizing's model in its earlier form, in which ngspice makes
* rspiral a behavioural source without thermal noise.
*
* inductor2 w=5u s=2.1u d=110u nr_r=5, 176.9 um across
* L from the current-sheet expression of Mohan et al.   5.533 nH
* drawn metal: TopMetal2 11605 um2 and 4689 um of edge, TopMetal1 1122 um2
* to substrate 209.1 fF, half at each end; between turns 7.133 fF
*
* The series R is the larger of 2 pi fband L / 8 (Q = 8 at the band's
* centre) and the drawn track's own R with skin effect at fband and the
* circuit temperature. fband is the deck's parameter, set to f0 before each
* band's analyses.

.param spiral_l=5.533050e-09
.param spiral_csub=2.090533e-13
.param spiral_cturn=7.132570e-15

* the inductor2 device of lna's netlist, a model of this drawn spiral only; its
* substrate pin carries no element, the capacitance stands beside the device
.subckt inductor2 plus minus sub w=5u s=2.1u d=110u nr_r=5
lspiral plus mid {spiral_l}
rspiral mid minus r={max(2 * 3.141592653589793 * fband * spiral_l / 8, (3.300000e-08 * (1 + 3.900000e-03 * (temper - 27))) * 2.321004e-03 / (5.000000e-06 * sqrt((3.300000e-08 * (1 + 3.900000e-03 * (temper - 27))) / (3.141592653589793 * fband * 1.256637e-06)) * (1 - exp(-3.000000e-06 / sqrt((3.300000e-08 * (1 + 3.900000e-03 * (temper - 27))) / (3.141592653589793 * fband * 1.256637e-06))))) + (3.600000e-08 * (1 + 3.900000e-03 * (temper - 27))) * 2.243656e-04 / (5.000000e-06 * sqrt((3.600000e-08 * (1 + 3.900000e-03 * (temper - 27))) / (3.141592653589793 * fband * 1.256637e-06)) * (1 - exp(-2.000000e-06 / sqrt((3.600000e-08 * (1 + 3.900000e-03 * (temper - 27))) / (3.141592653589793 * fband * 1.256637e-06))))))}
.ends inductor2

* the spiral as every bench places it, between vdd and tank
.subckt lna_spiral plus minus
xl plus minus 0 inductor2 w=5u s=2.1u d=110u nr_r=5
cplus plus 0 {spiral_csub / 2}
cminus minus 0 {spiral_csub / 2}
cturn plus minus {spiral_cturn}
.ends lna_spiral
