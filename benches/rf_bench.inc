* rf bench measurements
* ============================================================================
* rf_bench.inc  Sources, load and measurements of the rf bench
* ============================================================================
* The plain source vs with rs drives .ac and .noise. The .sp port vp reaches
* in through rport, which is opened (1e12 ohm) except during .sp, when rs is
* opened instead. rs is held at 290 K by dtemp after every reset.
*
* Every analysis starts from destroy all, so a failed one leaves no vector of
* an earlier one to read. Every figure starts as 1e30 and the run quits with
* an error unless the measure replaced it with a finite value.

.param fband=2.4e9 t1=0 t2=0 low=0

* supply and controls
vdd vdd 0 {vdd}
vt1 tune1 0 {vdd * t1}
vt2 tune2 0 {vdd * t2}
vlg lg 0 {vdd * low}

* sources
vs src 0 dc 0 ac 1
rs src in 50
vp port 0 dc 0 ac 1 portnum 1 z0 50
rport port in 1e12
* ngspice 45 runs .sp only with two ports, so a second one hangs off out
* through 1e12 ohm, where it neither loads the output nor is read.
vp2 port2 0 dc 0 ac 0 portnum 2 z0 50
rport2 port2 out 1e12

* block, spiral and load
xdut in out tank tune1 tune2 lg vdd 0 lna_core
xspiral vdd tank lna_spiral
cload out 0 100f

.control
set noaskquit

* source temperature
* rs reads -273.15 C until an analysis has set the circuit up.
op
let tsource = 1e30
let tsource = 16.85 - @rs[temp]
if not (abs(tsource) < 100)
  echo "Error: no circuit temperature read from rs"
  quit 1
end
set dtemp_source = "$&tsource"

set idd_worst = -1e30
foreach band 18 21 24
  if $band = 18
    alterparam t1=1
    alterparam t2=1
    alterparam fband=1.8e9
  end
  if $band = 21
    alterparam t1=1
    alterparam t2=0
    alterparam fband=2.1e9
  end
  if $band = 24
    alterparam t1=0
    alterparam t2=0
    alterparam fband=2.4e9
  end
  let f0 = $band * 1e8
  let flo = f0 - 25e6
  let fhi = f0 + 25e6
  set f0 = "$&f0"
  set flo = "$&flo"
  set fhi = "$&fhi"

  foreach lowgain 0 1
    alterparam low=$lowgain
    reset
    alter rs dtemp = $dtemp_source

    * operating point and supply current
    destroy all
    op
    let idd = 1e30
    let idd = -i(vdd) * 1000
    if not (abs(idd) < 1e30)
      echo "Error: no operating point in band $band, low gain $lowgain"
      quit 1
    end
    if $lowgain = 0
      if idd > $idd_worst
        set idd_worst = "$&idd"
      end
    end

    * gain over the band, and at f0 for the step
    destroy all
    ac lin 11 $flo $fhi
    let gain = db(v(out) / v(in))
    let gain_at_f0 = 1e30
    meas ac gain_at_f0 find gain at=$f0
    if not (abs(gain_at_f0) < 1e30)
      echo "Error: no gain at f0 in band $band, low gain $lowgain"
      quit 1
    end
    if $lowgain = 0
      let gain_b$band = 1e30
      meas ac gain_b$band min gain
      if not (abs(gain_b$band) < 1e30)
        echo "Error: no gain over band $band"
        quit 1
      end
      set gain_high = "$&gain_at_f0"
    else
      let step_b$band = $gain_high - gain_at_f0
      print step_b$band
    end

    * noise figure from the plain source, high gain only
    if $lowgain = 0
      destroy all
      noise v(out) vs lin 11 $flo $fhi
      setplot previous
      let nf = 10 * log10(inoise_spectrum ^ 2 / (4 * 1.380649e-23 * 290 * 50))
      let nf_b$band = 1e30
      let nf_b$band = vecmax(nf)
      if not (abs(nf_b$band) < 1e30)
        echo "Error: no noise figure in band $band"
        quit 1
      end
      print nf_b$band
    end

    * input reflection at the port
    if $lowgain = 0
      set s11_name = s11_b$band
    else
      set s11_name = s11_low_b$band
    end
    alter rs resistance = 1e12
    alter rport resistance = 1e-3
    destroy all
    sp lin 11 $flo $fhi
    let s11 = db(s_1_1)
    let $s11_name = 1e30
    meas sp $s11_name max s11
    if not (abs($s11_name) < 1e30)
      echo "Error: no input reflection in band $band, low gain $lowgain"
      quit 1
    end
  end
end

let idd_ma = $idd_worst
print idd_ma
.endc
