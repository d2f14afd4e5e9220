* lna schematic
* ============================================================================
* lna.spice  Schematic of the LNA with its spiral
* ============================================================================
* Written by biarx netlist from design/lna.toml and templates/lna.spice.j2.
.include lna_core.spice

.subckt lna in out tune1 tune2 lg vdd vss
xcore in out tank tune1 tune2 lg vdd vss lna_core
xl1 vdd tank vss inductor2 w={{ '%g' % d.l1.w }}u s={{ '%g' % d.l1.s }}u d={{ '%g' % d.l1.d }}u nr_r={{ d.l1.nr }}
.ends lna
