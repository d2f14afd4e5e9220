* ip3 bench of lna_core
* ============================================================================
* ip3.sp  Two-tone waveforms of lna_core for the IIP3 post script
* ============================================================================
* Two tones at f0 and f0 + 2 MHz, each of the level's available power from
* 50 ohm, so the EMF of each is sqrt(8 * 50 * P). After 100 ns of settling
* the 500 ns window holds a whole number of periods of every tone and
* product. biarx/ip3.py reads the files ip3_b<band>_<level>.dat.
*
* The step is held at 10 ps by tmax, and trtol 1e6 keeps step control from
* shortening it. At tt a 5 ps step moved each band's intercept by less than
* 0.02 dB, and a 20 ps step moved the 2.1 GHz one by about 0.1 dB. reltol is
* 1e-4, because at the default 1e-3 the Newton tolerance moved the upper
* product of the 2.4 GHz band at -36 dBm by 0.3 dB. linearize puts the
* window on an even 10 ps grid for the FFT. KLU is about twice as fast as
* the default solver here and gave the same intercepts.

.param fband=2.4e9 t1=0 t2=0 amp=0

* supply and controls, high gain
vdd vdd 0 {vdd}
vt1 tune1 0 {vdd * t1}
vt2 tune2 0 {vdd * t2}
vlg lg 0 0

* two tones from 50 ohm
vtone1 src mid dc 0 sin(0 {amp} {fband})
vtone2 mid 0 dc 0 sin(0 {amp} {fband + 2e6})
rs src in 50

* block, spiral and load
xdut in out tank tune1 tune2 lg vdd 0 lna_core
xspiral vdd tank lna_spiral
cload out 0 100f

.control
set noaskquit
set wr_vecnames
set wr_singlescale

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

  * dBm per tone, about 35 dB under the intercept, where the products of
  * the 2.1 GHz band rose 3.04 dB per dB at tt; -24 dBm read 0.4 dB low
  foreach level -36 -30
    let volts = sqrt(8 * 50 * 1e-3 * 10 ^ ($level / 10))
    set volts = "$&volts"
    alterparam amp=$volts
    reset
    option trtol=1e6 reltol=1e-4 klu noinit

    * settling and window
    destroy all
    save out
    tran 10p 600n 100n 10p
    let points = 0
    let points = length(out)
    if points < 2
      echo "Error: no transient in band $band at $level dBm"
      quit 1
    end
    linearize out
    let points = 0
    let points = length(out)
    if not (points = 50001)
      echo "Error: the window of band $band at $level dBm holds $&points points, not 50001"
      quit 1
    end
    wrdata ip3_b{$band}_{$level}.dat out
  end
end
.endc
