# biarx

biarx is an equation-first sizing tool and the low-noise amplifier that it signs off. The amplifier is a negative-feedback common-gate LNA for IHP SG13G2 with 1.2 V sg13_lv devices. It has no input inductor, a spiral with a switched MIM bank tunes its output to 1.8, 2.1 or 2.4 GHz, and a capacitive divider gives a low-gain step. The sizing in design/lna.toml drives the schematics (Jinja2 templates), the spiral model, the layout (klayout.db with the SG13_dev PCells) and the extracted netlist of the top cell, and the ngspice benches under benches/ measure the block at the locked corners.

## 1. Use

Two commands are run from the project's root.

| command     | what it does |
|-------------|--------------|
| `make`      | builds every netlist, the spiral model, both layouts and lna's extracted netlist from the committed sizing, into build/ |
| `make test` | the test command: builds as `make` does, runs `signoff run signoff/lna.toml` whole, and then pytest |

The project needs the tools below on the PATH, with the IHP SG13G2 kit under $PDK_ROOT.

| tool | use |
|------|-----|
| signoff | the sign-off command: DRC, LVS, extraction, the benches at every corner and the planted faults |
| ngspice 45 | every simulation, in batch mode with one thread |
| KLayout 0.30 | the klayout Python module of $PYTHON_EXE draws the layouts |
| Magic, Netgen | used by signoff for extraction and LVS |

The Python packages are listed in pyproject.toml (numpy, scipy, sympy, optuna, jinja2, spicelib and pytest), and every one of them is served by the package index as named. `.ci/run` makes a fresh virtual environment from $PYTHON_EXE, installs the package, checks the tools and runs `make test` with an empty HOME.

## 2. Sign-off

`signoff run signoff/lna.toml` judges the built views against the locked specification in signoff/lna.limits.toml. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every unmet row with its reason and figure, and no release is cut while it holds a row.

## 3. Layout of the repository

The folders are listed below.

| path | contents |
|------|----------|
| biarx/ | sizing file reader, netlists, spiral model, layout generators, extraction |
| templates/ | netlist templates |
| models/ | the spiral model's template |
| benches/ | ngspice decks for signoff |
| design/ | the committed sizing |
| signoff/ | configuration, the locked limits, pending |
| doc/ | design review table |
| tests/ | pytest tests, known-answer cases and planted-fault patches |
