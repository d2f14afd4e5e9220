# biarx

biarx is an equation-first sizing tool and the low-noise amplifier that it signs off. The amplifier is a negative-feedback common-gate LNA for IHP SG13G2 with 1.2 V sg13_lv devices. It has no input inductor, a spiral with a switched MIM bank tunes its output to 1.8, 2.1 or 2.4 GHz, and a capacitive divider gives a low-gain step. The sizing in design/lna.toml drives the schematics (Jinja2 templates), the spiral model, the layout (klayout.db with the SG13_dev PCells) and the extracted netlist of the top cell, and the ngspice benches under benches/ measure the block at the locked corners.

## 1. State of the project

The block is a hand first cut. It is drawn, clean in DRC and LVS, and simulated after extraction with wire resistance (`parasitics = "rc"`), with mcg in the kit's RF model and with a spiral model whose series resistor makes thermal noise. Measured that way it does not yet meet its specification. The rows that fail are listed, each with its figure and the run that made it, in signoff/pending, which CI prints. doc/noise_split.rst gives the split of the output noise by device, doc/paths.rst the wire resistance of each RF path, doc/model.rst the network model's figures and the closed form's noise budget beside ngspice's, and doc/noise_floor.rst the NF floor that the model finds over bias variants.

The pins tune1 and tune2 select the band, with tune2 tune1 = 00 for 2.4 GHz, 01 for 2.1 GHz and 11 for 1.8 GHz, and lg selects low gain. All three take static full-swing CMOS levels. Every figure of the block is measured with each control pin held at RF ground, as the benches' ideal sources hold it. The lg pin must be held at RF ground right at the pin, for example by a decoupling capacitor to vss, because the gate capacitance of mhg hangs on the tank through its channel. A small logic buffer alone on lg fails the gain row of the 2.4 GHz band at ss_hot, and a high-impedance drive on lg fails S11 of the 2.1 GHz band at ff_cold.

The parts of the flow are listed below.

| part | state |
|------|-------|
| schematics, spiral model, layout of lna_core and lna, lna's extracted netlist | built |
| rf bench (gain, NF, S11, gain step, IDD) with known-answer cases and planted breaks | built |
| gate resistance of mcg against the extraction (`biarx gate`) | built |
| noise split by device from signoff's rf runs (`biarx noise`) | built |
| two-tone ip3 bench (benches/ip3.sp, post script biarx/ip3.py) with known-answer cases | built |
| equations (1) to (3) and their closed form with every source of the block (biarx/equations.py, biarx/closed.py), gm/ID tables with the finger width and count as axes and the kit's passive values, both from ngspice (`biarx tables`), network model against ngspice on the extraction and on the schematic (`biarx model`, doc/model.rst) | built |
| proof bench (signoff's bench proof, `biarx proof`): the closed form's NF with mcg's finger simulated at the extracted circuit's bias, against .noise | built |
| NF floor study over bias variants and spiral track widths (`biarx floor`, doc/noise_floor.rst) | built, run outside CI |
| optimiser for least active area: equation stage (`biarx size`, design/sizing.toml) and area estimate (biarx/area.py) | built; it finds no feasible point on the locked limits and writes the least-violating one to build/sizing/ |
| ngspice verification of the candidates, tank trim on the extraction, the optimised design/lna.toml and doc/sizing.rst | not built; design/lna.toml is still the hand first cut |
| RF path report (`biarx paths`) and the low-resistance redraw of the RF paths | built |
| cdec under cf2, the supply study (`biarx supply`), committed path resistances checked by `make test` | built; cdec holds the peak gain but not the peak frequency within 1 % |
| every pin of lna_core and lna at its cell's edge on metal 2 um wide or more, with a pin shape (`biarx pins`, run by `make test`) | built |
| every part of N+Activ of lna_core and lna within 20 um of a substrate tie, the kit's rule LU.b as its text reads (`biarx ties`, run by `make test`) | built |
| own spiral and guard-ring check | not built |
| LEF, Verilog-A model, datasheet | not built |
| corner crossings and the 200-sample mismatch score | not built |

## 2. Use

Two commands are run from the project's root, and they do all of the set-up on a fresh machine.

| command     | what it does |
|-------------|--------------|
| `make`      | makes the virtual environment .venv from $PYTHON_EXE where it is missing, with the package installed editable, then builds every netlist, the spiral model, both layouts, lna_core's extraction, lna's extracted netlist and the path report from the committed sizing, into build/ |
| `make test` | the test command: builds as `make` does, checks the path resistances against design/lna.toml, the pins of both cells, the reach of their substrate ties and the device tables, runs `signoff run signoff/lna.toml` whole and stops when it fails, runs the rf bench on the schematic at every corner (`signoff sim signoff/lna.toml rf --corner tt,ss_hot,ff_cold --schematic --samples 0`, which ends with 1 where a row misses on the schematic, so its status is printed and its figures are judged by the next step), holds the extended model to signoff's figures on the extraction and on the schematic at every corner (`biarx model --check`), and then runs pytest |

`make` writes the files below and nothing else. Every one of them is hidden by .gitignore, so a fresh clone stays clean after `make` and `make test`.

| path | written by |
|------|------------|
| .venv/ | `make python`, where .venv is missing or imports biarx from another tree: a virtual environment of $PYTHON_EXE with its site packages, and biarx installed editable from this tree |
| biarx.egg-info/ | pip, as the metadata of the editable install |
| build/netlist/lna_core.spice, build/netlist/lna.spice | `biarx netlist` |
| build/models/spiral.lib | `biarx spiral` |
| build/gds/lna_core.gds, build/gds/lna.gds | `biarx layout` |
| build/extracted/lna_core.spice, build/signoff/lna.extract.lna_core/ | `signoff extract signoff/lna.toml lna_core`, with its logs |
| build/pex/lna.spice | `biarx pex` |
| build/report/paths.rst | `biarx paths`, the path report of this build |

`make test` adds build/tables/ (the fresh sweep of the device tables and the passives), build/signoff/lna/ (signoff's report.json, scripts and logs), build/signoff/lna.sim.rf/ (the rf bench on the schematic), build/model/ (the report of `biarx model --check` and its ngspice runs) and pytest's .pytest_cache/. The committed reports are rewritten only by their own targets and commands: `make paths` writes doc/paths.rst from the build and keeps the supply study below it, `make supply` (after `make test`) writes the supply study into doc/paths.rst, and `biarx noise`, `biarx model`, `biarx floor` and `biarx tables` write doc/noise_split.rst, doc/model.rst, doc/noise_floor.rst and tables/.

`make PYTHON=/path/to/python` uses another Python, which must already hold the packages and import biarx from this tree. The project needs the tools below on the PATH, with the IHP SG13G2 kit under $PDK_ROOT.

| tool | use |
|------|-----|
| signoff | the sign-off command: DRC, LVS, extraction, the benches at every corner and the planted faults |
| ngspice 45 | every simulation, in batch mode with one thread |
| KLayout 0.30 | the klayout Python module of $PYTHON_EXE (Python 3.11) draws the layouts |
| Magic, Netgen | used by signoff for extraction and LVS |

The Python packages are listed in pyproject.toml (numpy, scipy, sympy, optuna, jinja2, spicelib and pytest), and every one of them is served by the package index as named. `.ci/run` installs make, patch and git from Debian where they are missing, checks the tools, runs `make python` and `make test` on a fresh tree with an empty HOME, and fails when `make test` has left `git status` unclean, printing what changed. It prints signoff/pending and the time of each stage.

After `make`, every command of biarx is run from the project's root, in either of two equal forms:

    .venv/bin/biarx COMMAND [OPTIONS]
    .venv/bin/python -m biarx.cli COMMAND [OPTIONS]

`COMMAND --help` lists a command's options, and their defaults are paths relative to the root. The ip3 bench's post script is run as `.venv/bin/python -m biarx.ip3`. Every command stops with one line on stderr that names the kit when $PDK_ROOT does not hold ihp-sg13g2, and with one line that names the file when an input is missing, binary or garbled; both exit with status 1 (the ip3 script prints its line, which starts with "Error:", on stdout). The commands are listed below. `make` runs netlist, spiral, layout, pex and paths.

| command | what it does |
|---------|--------------|
| `biarx netlist` | writes build/netlist/lna_core.spice and lna.spice, with mcg as one RF-model instance per finger |
| `biarx spiral` | writes build/models/spiral.lib, the spiral subcircuits lna_spiral and inductor2 |
| `biarx layout` | draws build/gds/lna_core.gds and lna.gds |
| `biarx pex` | composes build/pex/lna.spice from signoff's extraction of lna_core and the spiral |
| `biarx paths` | the wire resistance of each RF path of lna_core from signoff's extraction, into the report named by `--out` (doc/paths.rst by default, build/report/paths.rst from `make`); with `--check FILE` it writes nothing and fails where a path strays from FILE's [paths] or a committed resistance is not a finite number above 0 ohm |
| `biarx pins` | fails unless every pin of lna_core and lna is a label over a pin shape on drawn metal, 2 um wide or more, at its cell's edge; it checks build/gds/lna_core.gds and build/gds/lna.gds, or the layouts named after it |
| `biarx ties` | fails unless every part of N+Activ outside NWell in lna_core and lna lies within 20 um of a substrate tie (LU.b), and prints each cell's farthest distance. The kit's deck, which signoff's drc runs, flags an N+Activ shape only when no part of it comes within 20 um of a tie, so it passes a large device whose middle is out of reach. The check grows each tie by a 256-corner polygon inside the 20 um circle, which falls short of the circle by up to 3 nm, so it never passes a part out of reach. It checks build/gds/lna_core.gds and build/gds/lna.gds, or the layouts named after it |
| `biarx supply` | `make supply`, after `make test`: the rf figures at tt with vdd, and then also vss, through 1 nH, added to doc/paths.rst |
| `biarx tables` | writes tables/sg13_lv_nmos_rf.csv (the RF model, as mcg is drawn), tables/sg13_lv_nmos.csv and tables/sg13_lv_pmos.csv (the switches), one finger of 2, 5 and 10 um in a device of 1 finger (RF model) or of 2 and 64 fingers, over L 0.13, 0.15, 0.2 and 0.35 um, vds 0.005, 0.3, 0.6 and 0.9 V and vsb 0, 0.45 and 0.9 V, with the capacitances of pre_layout=0 and 1 and the source- and drain-node capacitances of the Y matrix, at every corner swept in ngspice; tables/sg13_lv_nmos_off.csv and tables/sg13_lv_pmos_off.csv, the switches off (gate and bulk on the source) with the drain from 0 to 1.26 V; tables/crossings.csv, mcg's finger current at the supply and temperature crossings of idd_range and idd_hot; and tables/passives.csv, the kit's cap_cmim, rppd, rhigh and MOS capacitor from ngspice runs at every corner, with the resistors also at the crossings' temperatures. A table is read monotone cubic in vgs, vsb and log L, cubic Hermite in vds for id with gds as its slope, with id, gm and gds as logarithms and across widths per um in log w. With `--check` (run by `make test`) it fails unless a fresh generation equals them. About 6 minutes on 2 cores |
| `biarx model` | the network model's figures at every corner beside signoff's, its noise split and rb's loading of mcg's noise against ngspice, and the closed form's noise budget from the proof's output beside ngspice's split at each corner in the 1.8 GHz band, with one point worked by hand, into doc/model.rst (biarx/comparison.py). `--corners` takes any of tt, ss_hot and ff_cold, and the noise split, the point by hand and the peaks are taken at tt, or at the first corner given without tt. With `--check` (run by `make test` after sign-off) it writes only under build/ (build/model/model.rst by default) and fails where a gain is off by more than 0.5 dB or an S11 by more than 2 dB at any corner, on the extraction or on the schematic (the model with the schematic's devices, pre_layout=1, no paths and no wiring, against signoff's rf bench on the schematic, `--schematic`, build/signoff/lna.sim.rf/spec by default), where the model's gain peak on the schematic at tt lies more than 0.3 % from ngspice's (an AC sweep of the rf deck over f0 +- 6 % on a 1 MHz grid, refined by a parabola), or where a noise share is off by more than 5 points or the rb loading by more than 5 % |
| `biarx size` | run outside CI, about 100 s on 2 cores: optuna's TPE sampler over the extended model at every corner, with IDD also at every supply and temperature crossing of idd_range and idd_hot, for least area with the margins of design/sizing.toml; writes build/sizing/lna.toml and exits 3 when it writes the least-violating point. With `--check FILE` it writes nothing, exits 0 when the re-run lands on FILE's [equation] point and 1 when it does not, and prints whether the point is feasible |
| `biarx floor` | run outside CI, about a minute on 2 cores: the lowest NF that the extended model finds for each bias variant and spiral track width with gain, S11 and IDD held at every corner, into doc/noise_floor.rst |
| `python -m biarx.ip3` | the ip3 bench's post script: IIP3 per band from the FFT of each level's window, failing when the two levels differ by more than 1 dB; `--estimate` gives the model's IIP3 from gm3 at tt in the 2.1 GHz band |
| `biarx proof` | signoff's proof bench, run by `signoff run` at each corner: reads mcg's bias from the extracted lna_core, simulates one finger there, and prints nf_error_b18, nf_error_b21 and nf_error_b24, the closed form's NF against .noise, with the network model's NF beside it (nf_network_bXX, which judges nothing) and the closed form's inputs and terms at each band's f0 |
| `biarx gate` | prints the gate resistance of mcg in the schematic and in the extraction at 2 GHz |
| `biarx noise` | splits the output noise of signoff's rf runs by device into doc/noise_split.rst |

## 3. Sign-off

`signoff run signoff/lna.toml` judges the built views against the locked specification in signoff/lna.limits.toml, a copy of the lock that the project does not edit. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every unmet row and unbuilt part with its reason and figure. No release is cut while it holds a row.

## 4. Layout of the repository

The folders are listed below.

| path | contents |
|------|----------|
| biarx/ | sizing file reader, netlists, spiral model, layout generators, extraction, gate resistance, noise split, path resistance, pin check, substrate-tie reach check, equations (1) to (3) and their closed form, device tables, kit passives, network model, the model's comparison with ngspice and its report |
| tables/ | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos fingers and the kit's passive values, generated by `biarx tables` |
| templates/ | netlist templates |
| models/ | the spiral model's template |
| benches/ | ngspice decks for signoff |
| design/ | the committed sizing |
| signoff/ | configuration, the locked limits, pending |
| doc/ | design review table, noise split, RF path report, network model and closed-form noise budget against ngspice, NF floor |
| tests/ | pytest tests, known-answer cases (tests/cases/), the design's planted faults (tests/faults/), the rf bench's planted breaks (tests/faults/rf_bench/) and the planted bugs of the project's own checks (tests/faults/checks/) |
