* paths ladder case
* ============================================================================
* ladder.spice  Resistor ladder between cf2 and the vss pin
* ============================================================================
.subckt lna_core in out tank tune1 tune2 lg vdd vss
X0 gate vss__t0 cap_cmim l=61.25u w=61.25u
Rw0 vss__t0 vss__n1 1.5
Rw1 vss__n1 vss 4.0
Rw2 vss__n1 vss__n2 2.2
Rw3 vss__n2 vss 3.3
Rw4 vss__n2 vss__n3 0.47
Rw5 vss__n3 vss 6.8
Rfloat0 net_1 0 1e15
C0 vss__n3 tank 2.0f
.ends lna_core
