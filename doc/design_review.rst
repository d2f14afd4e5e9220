.. ===========================================================================
.. design_review.rst  Review findings and their covering tests
.. ===========================================================================

Design review
=============

1. Runs
-------

Every figure below names one of the runs in this table. A figure without a run name is quoted from the failing case of the plan review's own probes.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Run
     - What was run
   * - CUT
     - `.ci/run` on a clean clone of 9164ed6, the first cut's landing run, with capacitance-only extraction, mcg in the plain model and a spiral resistor without noise.
   * - RUN_A
     - `.ci/run` on a clean clone of 19e065b: `signoff run signoff/lna.toml` with wire resistance, mcg in the RF model and the noisy spiral resistor, at tt, ss_hot and ff_cold, with 20 mismatch samples at each.
   * - NOISE_A
     - `biarx noise` on the rf runs of RUN_A, written to doc/noise_split.rst.
   * - GATE_A
     - `biarx gate` on the schematic and the extraction of RUN_A.
   * - RUN_B
     - `.ci/run` on a clean clone of 69f449b, the low-resistance redraw of the RF paths, with rb at 6.2 um and the tank trimmed again, otherwise run as RUN_A.
   * - NOISE_B
     - `biarx noise` on the rf runs of RUN_B, written to doc/noise_split.rst.
   * - RUN_D
     - `.ci/run` on a clean clone of 40e2a04, whose proof bench judges the closed form, run as RUN_B. It took 2148 s under taskset -c 0,1.
   * - MODEL_D
     - `biarx model` on the signoff run of RUN_D, written to doc/model.rst.
   * - RUN_E
     - `.ci/run` on a clean clone of 56c00ac, whose model holds at schematic level, run as RUN_B, with the rf bench also run on the schematic at tt (`signoff sim signoff/lna.toml rf --corner tt --schematic --samples 0`). Its tables stage took 253 s and its signoff run 2245 s under taskset -c 0,1.
   * - MODEL_E
     - `biarx model` on the signoff run and the schematic run of RUN_E, written to doc/model.rst.
   * - RUN_F
     - `.ci/run` on a clean clone of dbd4524, with cdec in two rows, run as RUN_E with the rf bench on the schematic at every corner.
   * - SUPPLY_F
     - `biarx supply` on signoff's rf run at tt of RUN_F, written to doc/paths.rst.
   * - PATHS_B
     - `biarx paths` on the extraction of RUN_B, written to doc/paths.rst, and on the extraction of 1e41e58, the first cut's layout.

2. Findings of the plan review
------------------------------

The plan review raised nine findings, DR1 to DR9. Each row below gives the case that fails without the fix, its severity, the fix as built and the test or run that covers it. A row whose covering test does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - DR1
     - rb adds about (T/T0) Rs ID / Vs to F, an NF floor that no sizing of mcg removes.
     - High
     - Measured, not yet mended. In the 1.8 GHz band at ss_hot rb carries 9.8 % of the output noise, and NF reads 5.10 dB with rb noiseless against 5.54 dB at f0 (NOISE_B). mcg (22.8 %), the spiral (17.9 %) and mhg (14.8 %) each carry more. The NF rows are listed in signoff/pending. The floor study per bias variant is not built yet.
     - None yet. The floor report of the equation model is not built.
   * - DR2
     - The noise equation held at T0 and without the (1 + Rs/rb)^2 loading reads up to 0.6 dB low.
     - High
     - Not built yet. The equation model comes with the proof bench.
     - None yet.
   * - DR3
     - The 50 ohm source follows the corner temperature, so NF reads 0.5 dB high at ss_hot and 0.45 dB low at ff_cold.
     - High
     - benches/rf_bench.inc sets the source resistor's dtemp to 16.85 C less the circuit temperature read from rs after every reset, and ends the run when it reads none. It drives .noise from a plain source. biarx noise does the same. The absolute NF error printer comes with the proof bench.
     - tests/test_rf_bench.py, matched attenuator at 27, 85 and -40 C within 0.005 dB. With the dtemp line left out (tests/faults/rf_bench/source_at_circuit_temperature.patch) the attenuator fails at all three. tests/test_noise.py, a shunt resistor at 85 C against 1 + (Rs/R) T/T0 within 0.005 dB. The error printer in both signs has no test yet.
   * - DR4
     - With the benches on lna's own netlist, a layout fault ends as an error, which is no catch.
     - High
     - Every bench instantiates lna_core, which signoff extracts itself, and lna_spiral from build/models/spiral.lib.
     - The feedback_open faults of signoff/lna.toml.
   * - DR5
     - A fault build that rebuilds part of the views, or re-runs sizing, simulates the clean design.
     - Medium
     - Every fault build runs make, which re-runs the generators and never the sizing.
     - None yet. The reach test per fault patch is not written.
   * - DR6
     - The spiral's capacitance and the MIM corners detune the tank after extraction.
     - High
     - lna_spiral holds the spiral's capacitance from the drawn metal. The tank of the first cut was trimmed again on the extraction with wire resistance and the RF model, at tt only.
     - None yet. The trim log on the extracted netlist is not built.
   * - DR7
     - The fixed parasitics can exceed the 2.4 GHz tank capacitance, so ct0 would go negative.
     - High
     - Not built yet. The tank model comes with the optimiser. After the redraw ct0 ends at 5.25 um (about 41 fF), about 5 % of the 2.4 GHz tank capacitance against the 10 % a trim range needs, so the case is real here.
     - None yet.
   * - DR8
     - gds Zload supplies most of the match, so opening cf1 or halving mcg can leave S11 inside its limit.
     - Medium
     - The design is kept as sized, and a fault that does not catch is listed as a lna:faults row with its figures. In the clean-clone CI run of 2f4c19d s11_b21 read -10.15 dB at ff_cold with mcg halved and -11.82 dB with cf1 open.
     - The faults check of signoff/lna.toml. The predictions beside the sizing are not built.
   * - DR9
     - With nothing feasible, design/lna.toml has no defined content.
     - Medium
     - Not built yet. The optimiser writes the least-violating point.
     - None yet.

3. Cases of the second review
-----------------------------

The second review of the plan raised four cases. Each was run or checked as the table below states.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Finding
     - Result
     - Covering test
   * - SR1
     - R = 2 pi fband L / 8 ignores the drawn track, so a narrow, lossy spiral passes every row.
     - Held. lna_spiral takes the larger of the Q = 8 figure and the drawn TopMetal2 and TopMetal1 track with skin effect and temperature, plus its TopVia2 cuts. The model reads 16.26 ohm at 1.8 GHz and 85 C against 7.82 ohm for Q = 8, as build/models/spiral.lib of RUN_A gives it.
     - tests/test_spiral.py, the resistance against the sheet figure, in both orders of the larger pick, and in ngspice against Python.
   * - SR2
     - lna's netlist for lvs is composed, not extracted, so an open or swapped wire between lna_core and the spiral can pass.
     - Wrong for the built flow. signoff extracts lna from the drawn GDS with the kit's KLayout deck, which knows inductor2, and compares that with the schematic. The composed build/pex/lna.spice serves only the pex item. With the spiral's tank feed left out of a scratch copy of the generator, lna's lvs failed with the tank net split in two.
     - The lvs item of signoff for lna. No planted fault covers the spiral feeds yet.
   * - SR3
     - A closed guard ring is a shorted turn around the spiral and lowers its Q.
     - Held for the plan. The ring around the spiral is drawn 2 um wide with one 4 um gap through metal and diffusion, and tied to vss at one point beside the gap.
     - None yet. The own spiral check that requires exactly one gap is not built.
   * - SR4
     - The highest supply current, fast devices at 85 C and 1.26 V with best-case passives, is never simulated.
     - The mechanism holds, the figure does not fail on this design. The locked row idd_range now runs both ends of the supply and temperature ranges at every corner. Its worst point is ff_cold at 85 C and 1.26 V, 5.39 mA against 6.5 mA (RUN_A).
     - The locked row idd_range and the own row idd_hot. The crossing study is not built yet.

4. Findings of the first layout
-------------------------------

Three findings came from the first extraction of lna_core. They are listed below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Row
     - Finding
     - Result
   * - LR1
     - The tank node carried about 109 fF of wiring after extraction, 60 fF of it between src and tank inside mcg, and the 2.4 GHz band could not be reached with any ct0.
     - mcg and mhg take source and drain out on opposite sides, and each finger's Metal1 strip runs only along the half of the finger next to its own band.
   * - LR2
     - The half-length strips leave about half of each finger contacted only through diffusion, which adds an estimated 1 ohm at the source and at the drain of mcg. Magic's extraction holds no such resistance, so the extracted NF may read low.
     - Not measured. No covering test exists yet.
   * - LR3
     - signoff judged the gain and S11 rows, which carried 20 mismatch samples, at tt only.
     - Mended by the lock. Every binding row holds at every corner, and gain and S11 hold again over 20 samples at each corner (DR10).

5. Findings of the second round
-------------------------------

The first cut was measured again with wire resistance, the RF device model and a noisy spiral, and the plan was changed. The findings are listed below with what is built so far.

.. list-table::
   :header-rows: 1
   :widths: 6 30 38 26

   * - Row
     - Failing case
     - Result
     - Covering test
   * - DR10
     - Gain and S11 were judged at tt only.
     - Mended by the lock. In RUN_B gain_b18, gain_b21, s11_b18 and their mismatch rows fail, and signoff/pending lists each with its figure and corner.
     - signoff's spec check on the lock.
   * - DR11
     - Capacitance-only extraction hid the wiring resistance.
     - lna_core is extracted with `parasitics = "rc"`, and `biarx paths` reports the RF paths in doc/paths.rst. The redraw contacts every finger of mcg at both ends in a Metal2 and Metal3 frame, takes the gate on TopMetal1 to cf2 and the source on Metal4 and Metal5 to cin, puts a vss bus over the top and right of the ring, and widens out's TopVia1 array. The gate path fell from 6.09 to 0.71 ohm, the source path from 1.95 to 0.43 ohm, the mt1 and mt2 returns from 2.34 to 1.50 ohm and out from 3.60 to 1.39 ohm (PATHS_B). In the 1.8 GHz band at ss_hot the wire resistors carry 3.3 % of the output noise against 9.0 % (NOISE_B, NOISE_A), and NF at ss_hot fell by 0.36 to 0.39 dB (RUN_B).
     - tests/test_paths.py, a ladder and an unbalanced bridge against hand calculation, the worst switch return in both orders, and a missing file, a garbled line, a missing group and an open path that must fail. tests/test_layout.py, every finger of mcg between two contacted poly straps.
   * - DR12
     - The spiral's resistor made no noise.
     - rspiral is a plain resistor whose value, tc1 and tc2 follow fband alone, with tc1 and tc2 fitted through -40, 27 and 85 C. Its model card pins tnom at 27 C. The spiral carries 17.9 % of the output noise at ss_hot in the 1.8 GHz band (NOISE_B).
     - tests/test_spiral.py, the output noise into 10 pF against 4kTR|H|^2 within 1 % at 27 and 85 C, a model written with temper that must fail it, and a missing and a cut-off model that must raise.
   * - DR13
     - The RF model's gate resistance depends on how mcg is written.
     - The schematic writes mcg as one single-finger instance per finger with rfmode=1, and signoff carries rfmode into the extraction. The gate resistance at 2 GHz reads 2.47 ohm in the schematic and 2.53 ohm in the extraction (GATE_A), against 41.2 ohm for one instance with ng = 32 (tests/test_gate.py). The model assumes gates contacted on both sides. The layout of RUN_A contacted each finger at one end, so that run's NF read low. From RUN_B on, every finger is contacted at both ends.
     - tests/test_gate.py, the schematic against the extraction within 20 %, the single instance that must read ten times higher, and a known series R and C.
   * - DR14
     - The locked rows take CI past its budget on a small machine.
     - Measured for each change. RUN_A took 70 s on 8 cores, and the same clone took 159 s under taskset -c 0,1. RUN_B took 100 s on six cores while a second clone of 69f449b ran in 202 s under taskset -c 0,1.
     - Each issue's CI duration on 2 cores.
   * - DR15
     - A decoupling rule of 0.2 dB with bond wires cannot be met.
     - cdec is an sg13_lv_nmos of 1300 by 4 um in 52 fingers, about 65 pF, drawn in two rows under the cf2 bank so it costs no area (DR24), with its gate reached from the vdd pad by TopMetal2. With vdd through 1 nH the peak gain stays within 0.47 dB of the ideal supply, but the peaks move up by 1.34 to 2.01 %, against 1 % (SUPPLY_F). About twice the capacitance would be needed, and it does not fit under cf2. With the input's return also through 1 nH the peaks move down by up to 1.5 % and the gain falls by up to 1.7 dB (SUPPLY_F), which the package must hold.
     - tests/test_supply.py, a transconductor into an LC tank whose peak moves with the bond by hand calculation, each limit of the judgement just inside and just past, and a missing run, a missing supply line, an unknown case and a missing or repeated figure that must fail.
   * - DR16
     - The paths report and the sizing form a loop with no fixed point.
     - The path resistances of the layout are committed in design/lna.toml, and `make test` fails where the built report strays by more than the larger of 25 % and 0.3 ohm. The sizing that would read them comes with the optimiser.
     - tests/test_paths.py, a path just inside and just past the tolerance in each direction, and missing, extra and garbled committed figures that must fail.
   * - DR17
     - cf1 at zero makes the feedback fault uncatchable.
     - The hand first cut keeps cf1 at one 5 by 5 um unit. The optimiser's bound is not built yet.
     - The faults check of signoff/lna.toml.
   * - DR18
     - The spiral model left out its vias, and its L differs from the drawn metal.
     - The vias are counted: 10 arrays of 4 TopVia2 cuts in the PCell and 2 arrays of 6 in lna's feeds, 3.12 ohm at 27 C, with the metal's temperature coefficient because the kit gives none. The drawn track reads 5.91 ohm at DC. The Greenhouse sum is not built yet.
     - tests/test_spiral.py, the via count and resistance of the committed sizing.
   * - DR19
     - The proof rows judged the nodal solution of the whole network, fed with an mcg finger simulated in ngspice, so their 0.06 to 0.15 dB compared one circuit solution with another. The coded closed form had no tank term and read 0.97 to 2.54 dB below .noise.
     - The proof rows judge the closed form of biarx/equations.py, assembled from the sizing by biarx/closed.py, with mcg from one finger at the extracted bias. It reads 0.05 to 0.20 dB below .noise over the three corners and bands, the most at ss_hot in the 1.8 GHz band (5.385 against 5.587 dB), and the network model is printed beside it as nf_network_bXX (RUN_D). doc/model.rst gives the budget term by term at each corner in the 1.8 GHz band beside ngspice's split and works the point at tt step by step (MODEL_D). The closed form's F at f0 of that band is 0.054 to 0.164 below ngspice's, and ngspice's paths and MIM plates make 0.066 to 0.115 of F there, which the closed form holds only as the committed path resistances (MODEL_D).
     - tests/test_closed.py, four small networks where the closed form is exact within 0.01 dB of the nodal solution, lna_core at cf1 of 5 and 12 um and mhg of 32 and 128 um within 0.1 dB of the network model at tt and ss_hot, each term dropped in turn, the worst point in either order, and a missing input, a negative resistance and a NaN that must fail with one line. The proof rows on every design.
   * - DR20
     - The plan's tank term referred drain noise through Zdev, which grows with Zload while the true referral does not, counted gds as a thermal source and put mhg, a series element at out, on the tank.
     - A current at the drains refers to the input as Zs (1 + Ysrc/gt), and Rp = 1/Re(Ytank) sums the external branches only: the spiral, each bank branch with its switch and pull-up, the spiral's capacitance and out's load through c1 and mhg. mhg with its paths and c1's plate is a series source at out, referred through the gain from the source to out and through the current that it drives back into the drains. gds belongs to gt. In the 1.8 GHz band the tank term reads 0.476, 0.757 and 0.267 of F at tt, ss_hot and ff_cold against 0.482, 0.769 and 0.270 for ngspice's spiral, switches and out's load devices, and the series source 0.252, 0.482 and 0.123 against 0.264, 0.528 and 0.121 for mhg (MODEL_D).
     - As DR19. The exact small network with feedback and a series source at out checks the referral and the gain to out against the nodal solution.
   * - DR22
     - Without the extraction's wiring the network model read the hand cut's gain 0.6 to 0.84 dB above ngspice on the schematic, with its peaks 3 to 4 % high, and it scaled a finger's gate resistance by the width ratio, so a narrower finger read less of it.
     - The missing element is the overlap and fringe capacitance that the kit's model adds with pre_layout=1, the default of a schematic's device: 1.7 fF more between mcg's gate and drain per 10 um finger, 55 fF between the tank and the gate in all, which raises the feedback through cf1 and loads the tank. The extraction gives its devices pre_layout=0 and the wiring in its place, so the tables hold both sets of capacitances. They also hold the finger width (2, 5 and 10 um) and, for the switches, the finger count (2 and 64), because a multi-finger switch shares its diffusions and the kit divides its fringe by ng, both linear in 1/ng. A scaled device keeps each finger's own gate resistance, interpolated in 1/w. On the schematic the model reads gain +0.07, +0.12 and +0.17 dB and S11 +0.15, +0.25 and +0.19 dB off ngspice in the 1.8, 2.1 and 2.4 GHz bands, and on the extraction gain +0.20, +0.19 and +0.22 dB and S11 +0.05, -0.35 and -1.27 dB (MODEL_E).
     - `biarx model --check` at schematic level and on the extraction in `make test`. tests/test_model.py, the schematic agreement just inside and just past each tolerance in both signs, a width and a finger count outside the tables. tests/test_devices.py, rg of 3 and 10 um fingers against the kit's RF model within 10 %, a 3.29 um finger against a fresh run and against a scaled 10 um finger, an 8-finger switch and its schematic capacitances against fresh runs, and a table missing a width.
   * - DR23
     - The high-gain figures hold only with lg at RF ground, because mhg's gate capacitance hangs on the tank.
     - The README names the drive of the control pins.
     - None. The benches drive every control pin from an ideal source.
   * - DR24
     - The kit's deck judges LU.b per N+Activ shape, so signoff's drc passes a device of which any part lies within 20 um of a tie. cdec's fingers fill the height of cf2.
     - cdec is drawn in two rows of 26 fingers of 25 um, with a ptap strip across its ring between the rows, and `biarx ties` judges every part of N+Activ as the rule's text reads. The farthest N+Activ of lna_core and of lna lies 14.93 um from a tie (RUN_F).
     - `biarx ties` in `make test`. tests/test_ties.py, a part at 20 um that passes and one 5 nm past it that fails, the reach round a corner, a ring's middle by hand, the farthest part and the parts out of reach in either order, the layers of the kit's deck, and a cell without a tie and a missing, garbled, empty or cell-less GDS that must fail. cdec in one row of 26 fingers of 50 um must fail.
