* spiral.lib  Model of the tank spiral, written by biarx spiral from design/lna.toml
*
* inductor2 w={{ '%g' % m.spiral.w }}u s={{ '%g' % m.spiral.s }}u d={{ '%g' % m.spiral.d }}u nr_r={{ m.spiral.nr }}, {{ '%.1f' % m.outer }} um across
* L from the current-sheet expression of Mohan et al.   {{ '%.4g' % (m.inductance * 1e9) }} nH
* drawn metal: TopMetal2 {{ '%.0f' % m.metal.tm2[0] }} um2 and {{ '%.0f' % m.metal.tm2[1] }} um of edge, TopMetal1 {{ '%.0f' % m.metal.tm1[0] }} um2
* to substrate {{ '%.4g' % (m.to_substrate * 1e15) }} fF, half at each end; between turns {{ '%.4g' % (m.between * 1e15) }} fF
*
* The series R is the larger of 2 pi fband L / 8 (Q = 8 at the band's
* centre) and the drawn track's own R with skin effect at fband and the
* circuit temperature. fband is the deck's parameter, set to f0 before each
* band's analyses.
{%- macro track(name) %}
{%- set sheet, thickness = m.sheets[name] %}
{%- set rho = '(%.6e * (1 + %.6e * (temper - 27)))' % (sheet * thickness, m.tc1) %}
{%- set depth = 'sqrt(%s / (3.141592653589793 * fband * %.6e))' % (rho, m.mu0) %}
{{- '%s * %.6e / (%.6e * %s * (1 - exp(-%.6e / %s)))' % (rho, m.tracks[name], m.spiral.w * 1e-6, depth, thickness, depth) }}
{%- endmacro %}

.param spiral_l={{ '%.6e' % m.inductance }}
.param spiral_csub={{ '%.6e' % m.to_substrate }}
.param spiral_cturn={{ '%.6e' % m.between }}

* the inductor2 device of lna's netlist, a model of this drawn spiral only; its
* substrate pin carries no element, the capacitance stands beside the device
.subckt inductor2 plus minus sub w={{ '%g' % m.spiral.w }}u s={{ '%g' % m.spiral.s }}u d={{ '%g' % m.spiral.d }}u nr_r={{ m.spiral.nr }}
lspiral plus mid {spiral_l}
rspiral mid minus r={max(2 * 3.141592653589793 * fband * spiral_l / 8, {{ track('tm2') }} + {{ track('tm1') }})}
.ends inductor2

* the spiral as every bench places it, between vdd and tank
.subckt lna_spiral plus minus
xl plus minus 0 inductor2 w={{ '%g' % m.spiral.w }}u s={{ '%g' % m.spiral.s }}u d={{ '%g' % m.spiral.d }}u nr_r={{ m.spiral.nr }}
cplus plus 0 {spiral_csub / 2}
cminus minus 0 {spiral_csub / 2}
cturn plus minus {spiral_cturn}
.ends lna_spiral
