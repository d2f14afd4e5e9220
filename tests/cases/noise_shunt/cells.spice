* cells.spice  lna_core of the noise split's known answer, a shunt resistor and a buffer
.subckt lna_core in out tank tune1 tune2 lg vdd vss
rshunt in vss 100
ebuffer out vss in vss 1
rload out vss 1k noisy=0
.ends lna_core
