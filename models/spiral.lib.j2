* tank spiral model
* ============================================================================
* spiral.lib  Model of the tank spiral, from biarx spiral
* ============================================================================
* Written by biarx spiral from design/lna.toml and models/spiral.lib.j2.
*
* inductor2 w={{ '%g' % m.spiral.w }}u s={{ '%g' % m.spiral.s }}u d={{ '%g' % m.spiral.d }}u nr_r={{ m.spiral.nr }}, {{ '%.1f' % m.outer }} um across
* L from the current-sheet expression of Mohan et al.   {{ '%.4g' % (m.inductance * 1e9) }} nH
* drawn metal: TopMetal2 {{ '%.0f' % m.metal.tm2[0] }} um2 and {{ '%.0f' % m.metal.tm2[1] }} um of edge, TopMetal1 {{ '%.0f' % m.metal.tm1[0] }} um2
* {{ '%-40s %6s %6s   %s' % ('TopVia2 at %g ohm per cut, in series' % m.cut_ohm, 'arrays', 'cuts', 'ohm at 27 C') }}
* {{ '%-40s %6d %6d   %.4g' % ('  inductor2 PCell', m.metal.vias | length, m.metal.vias | sum, m.pcell_vias) }}
* {{ '%-40s %6d %6d   %.4g' % ("  lna's feeds, outside the PCell", m.metal.feeds | length, m.metal.feeds | sum, m.feed_vias) }}
* {{ '%-40s %6d %6d   %.4g' % ('  total', (m.metal.vias | length) + (m.metal.feeds | length), (m.metal.vias | sum) + (m.metal.feeds | sum), m.via_resistance) }}
* to substrate {{ '%.4g' % (m.to_substrate * 1e15) }} fF, half at each end; between turns {{ '%.4g' % (m.between * 1e15) }} fF
*
* The series R is the larger of 2 pi fband L / 8 (Q = 8 at the band's
* centre) and the drawn R, which is the track with skin effect at fband and
* the circuit temperature plus the TopVia2 cuts. fband is the deck's
* parameter, set to f0 before each band's analyses.
*
* rspiral must stay a plain resistor, because ngspice makes any element whose
* value uses temper a behavioural source, and that source has no thermal
* noise. So its value is R at {{ '%g' % m.tnom }} C from fband alone, and tc1 and tc2 are
* fitted so that R(T) meets the model exactly at {{ m.fit | map('int') | join(', ') }} C.
* The fit holds only for tnom = {{ '%g' % m.tnom }} C, which the resistor's model card pins
* against any option tnom.
{%- macro track(name) %}
{%- set sheet, thickness = m.sheets[name] %}
{%- set rho = '(%.6e * (1 + %.6e * (celsius - 27)))' % (sheet * thickness, m.tc1) %}
{%- set depth = 'sqrt(%s / (3.141592653589793 * hz * %.6e))' % (rho, m.mu0) %}
{{- '%s * %.6e / (%.6e * %s * (1 - exp(-%.6e / %s)))' % (rho, m.tracks[name], m.spiral.w * 1e-6, depth, thickness, depth) }}
{%- endmacro %}
{%- set below = m.fit[0] - m.tnom %}
{%- set above = m.fit[2] - m.tnom %}
{%- set determinant = below * above * (above - below) %}

.param spiral_l={{ '%.6e' % m.inductance }}
.param spiral_csub={{ '%.6e' % m.to_substrate }}
.param spiral_cturn={{ '%.6e' % m.between }}

* series R (ohm) at hz and celsius
.func spiral_track(hz, celsius) = {{ track('tm2') }} + {{ track('tm1') }}
.func spiral_vias(celsius) = {{ '%.6e' % m.via_resistance }} * (1 + {{ '%.6e' % m.tc1 }} * (celsius - 27))
.func spiral_r(hz, celsius) = max(2 * 3.141592653589793 * hz * spiral_l / 8, spiral_track(hz, celsius) + spiral_vias(celsius))

* tc1 and tc2 through the three temperatures
.func spiral_rise(hz, celsius) = spiral_r(hz, celsius) / spiral_r(hz, {{ '%g' % m.tnom }}) - 1
.func spiral_tc1(hz) = (spiral_rise(hz, {{ '%g' % m.fit[0] }}) * {{ '%g' % (above * above) }} - spiral_rise(hz, {{ '%g' % m.fit[2] }}) * {{ '%g' % (below * below) }}) / ({{ '%g' % determinant }})
.func spiral_tc2(hz) = ({{ '%g' % below }} * spiral_rise(hz, {{ '%g' % m.fit[2] }}) - {{ '%g' % above }} * spiral_rise(hz, {{ '%g' % m.fit[0] }})) / ({{ '%g' % determinant }})

* the inductor2 device of lna's netlist, a model of this drawn spiral only; its
* substrate pin carries no element, the capacitance stands beside the device
.subckt inductor2 plus minus sub w={{ '%g' % m.spiral.w }}u s={{ '%g' % m.spiral.s }}u d={{ '%g' % m.spiral.d }}u nr_r={{ m.spiral.nr }}
lspiral plus mid {spiral_l}
rspiral mid minus spiral_metal r={spiral_r(fband, {{ '%g' % m.tnom }})} tc1={spiral_tc1(fband)} tc2={spiral_tc2(fband)}
.model spiral_metal r tnom={{ '%g' % m.tnom }}
.ends inductor2

* the spiral as every bench places it, between vdd and tank
.subckt lna_spiral plus minus
xl plus minus 0 inductor2 w={{ '%g' % m.spiral.w }}u s={{ '%g' % m.spiral.s }}u d={{ '%g' % m.spiral.d }}u nr_r={{ m.spiral.nr }}
cplus plus 0 {spiral_csub / 2}
cminus minus 0 {spiral_csub / 2}
cturn plus minus {spiral_cturn}
.ends lna_spiral
