.. ===========================================================================
.. design_review.rst  Review findings and their covering tests
.. ===========================================================================

Design review
=============

1. Findings of the plan review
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
     - rb adds about (T/T0) Rs ID / Vs to F, an NF floor near 3 dB at ss_hot before any other source.
     - High
     - The nf rows that miss are listed in signoff/pending with their figures. The floor study per bias variant is not built yet.
     - None yet. The floor report of the equation model is not built.
   * - DR2
     - The noise equation held at T0 and without the (1 + Rs/rb)^2 loading reads up to 0.6 dB low.
     - High
     - Not built yet. The equation model comes with the proof bench.
     - None yet.
   * - DR3
     - The 50 ohm source follows the corner temperature, so NF reads 0.5 dB high at ss_hot and 0.45 dB low at ff_cold.
     - High
     - benches/rf_bench.inc sets the source resistor's dtemp to 16.85 - temper after every reset and drives .noise from a plain source. The absolute NF error printer comes with the proof bench.
     - tests/test_rf_bench.py, matched attenuator at 27, 85 and -40 C within 0.05 dB. The error printer in both signs has no test yet.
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
     - lna_spiral holds the spiral's capacitance from the drawn metal. The trim on the extracted netlist is done by hand for the first cut.
     - None yet. The trim log on the extracted netlist is not built.
   * - DR7
     - The fixed parasitics can exceed the 2.4 GHz tank capacitance, so ct0 would go negative.
     - High
     - Not built yet. The tank model comes with the optimiser. On the first cut ct0 ended at 4.25 um (27 fF, about 3 % of the 2.4 GHz tank capacitance), so the case is real here.
     - None yet.
   * - DR8
     - gds Zload supplies most of the match, so opening cf1 or halving mcg can leave S11 inside its limit.
     - Medium
     - The design is kept as sized, and a fault that does not catch is listed as a lna:faults row with its figures.
     - The faults check of signoff/lna.toml. The predictions beside the sizing are not built.
   * - DR9
     - With nothing feasible, design/lna.toml has no defined content.
     - Medium
     - Not built yet. The optimiser writes the least-violating point.
     - None yet.

2. Cases of the second review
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
     - Held. The drawn spiral reads 12.4 ohm at 1.8 GHz and 85 C against 7.8 ohm for Q = 8. lna_spiral now takes the larger of the two, from the drawn TopMetal2 and TopMetal1 track with skin effect and temperature.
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
     - The mechanism holds, the figure does not fail on this design. The extracted block read 5.47 mA at ff, 1.26 V and 85 C with best-case passives, against 5.14 mA at ff_cold.
     - The own row idd_hot in signoff/lna.toml, IDD at 85 C in every corner. The crossing study that must also run this point is not built yet.

3. Findings of the first layout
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
     - mcg and mhg now take source and drain out on opposite sides, and each finger's Metal1 strip runs only along the half of the finger next to its own band. The tank wiring fell to about 42 fF, with 4.8 fF from src. The tank was then trimmed on the extracted netlist.
   * - LR2
     - The half-length strips leave about half of each finger contacted only through diffusion, which adds an estimated 1 ohm at the source and at the drain of mcg. Magic's extraction holds no such resistance, so the extracted NF may read about 0.1 dB low.
     - Not measured. No covering test exists yet.
   * - LR3
     - signoff judges the gain, S11 and step rows, which carry 20 mismatch samples, at tt only. The same signoff run read gain_b18 at 14.81 dB at ss_hot and s11_b18 at -9.85 dB at ff_cold, both outside their limits, and no item fails for them.
     - Not mended in the first cut. The optimiser must hold these rows at all three corners with margin. No covering test exists yet.
