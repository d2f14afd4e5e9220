* noise split case
* ============================================================================
* run.sp  Known answer for the noise split, 100 ohm shunt
* ============================================================================
* A 100 ohm shunt at the input gives F = 1 + (Rs / R) T / T0.
.temp 85
.include cells.spice
.param fband=2.4e9 t1=0 t2=0 low=0
vs src 0 dc 0 ac 1
rs src in 50
xdut in out tank tune1 tune2 lg vdd 0 lna_core
.control
op
.endc
.end
