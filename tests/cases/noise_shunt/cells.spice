* noise split case cells
* ============================================================================
* cells.spice  Shunt resistor and buffer as lna_core
* ============================================================================
.subckt lna_core in out tank tune1 tune2 lg vdd vss
rshunt in vss 100
ebuffer out vss in vss 1
rload out vss 1k noisy=0
.ends lna_core
