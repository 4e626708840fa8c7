# ignis-cml

## 1 Overview

ignis-cml is a library of MOS current-mode logic (CML) cells for the IHP SG13G2 process at a 1.2 V supply. Each cell is described by an Hdl21 schematic and a layout generator, from which its SPICE netlist, GDS and LEF views are built. The project's characteriser simulates the extracted netlists with ngspice and writes the Liberty files at tt and ss, from which the Verilog models with specify blocks are written. doc/datasheet.rst sets the cells beside the kit's. The cells are cml_buf_x1, a differential buffer with an NMOS pair, an NMOS tail current source and rppd polysilicon loads, cml_and2_x1, a two-input AND gate that stacks its A pair on its B pair over one tail, cml_dlat_x1, a latch that stacks its data pair and cross-coupled hold pair on a clock pair over one tail, and cml_bias_x1, the replica bias cell that sets the tail current of every cell on its row's VBN line.

## 2 Building and testing

Two commands are run from the top of the repository.

| Command     | Action                                                            |
|-------------|-------------------------------------------------------------------|
| `make`      | builds the venvs and every view of every cell, then runs sign-off |
| `make test`         | builds as `make` does, runs the tests, then runs sign-off                                |

Each stage prints its time as a line `stage NAME: N s`, and characterisation
prints a line as each cell finishes at a corner, with its runs and those of
the whole run. The results are found in the places below.

| Place                           | Contents                                                        |
|---------------------------------|-----------------------------------------------------------------|
| build/gds, build/lef            | layout and abstract of each cell                                |
| build/extracted                 | RC netlists of `signoff extract`, which are characterised       |
| build/lib/ignis_cml_CORNER.lib  | Liberty of each corner                                          |
| build/lib/ignis_cml_CORNER.json | figures of each cell (swing, tail current, delays, toggle rate) |
| build/signoff/cml/report.json   | sign-off verdict, every check with its items, and the figures   |
| signoff/pending                 | every item not met yet, with its reason                         |
| doc/datasheet.rst               | the cells beside the kit's, rewritten only by `make datasheet`  |

In runs of .ci/run on 21 December 2026 at commit 79b0bf4, a fresh `make test`
(venvs, views, characterisation, tests and sign-off) took 14.8 min on six
cores (`taskset -c 2-7`), of which characterisation took 4.7 min and
sign-off 4.9 min. On two cores (`taskset -c 0,1`) the same run took 23.4 min,
with 7.6 min of characterisation and 10.6 min of sign-off. The venvs take
739 MB and build/ 45 MB.

Sign-off ends today with SIGNOFF OPEN: every failing item stands on
signoff/pending, and the run exits 0. Only a last line of SIGNOFF PASS signs
the library off. `make datasheet` is a separate step. It runs the chain bench
at tt and ss and rewrites doc/datasheet.rst from the Liberty files and the
reports, so it is run after a deliberate change and its result committed.

PDK_ROOT must be set in the environment, and the build stops if it is not. PDK is set to ihp-sg13g2 by the Makefile, because the kit's ngspice start-up file reads it and the environment may name another kit.

Views are written under build/. The build runs the steps below in this order, and `make test` runs all of them before the tests and sign-off.

| Command             | Writes                                                                                   |
|---------------------|------------------------------------------------------------------------------------------|
| `make spice`        | build/spice/NAME.spice from each cell's Hdl21 schematic                                  |
| `make layout`       | build/gds/NAME.gds and build/lef/NAME.lef from each cell's stick source                  |
| `make extract`      | build/extracted/NAME.spice, the RC netlists of `signoff extract` that are characterised  |
| `make kpex`         | build/kpex/cml_buf_x1.spice, a second extraction by the 2.5D engine of klayout-pex       |
| `make verilog`      | build/verilog/NAME.v with specify blocks, from the committed Liberty at tt               |
| `make characterise` | build/lib/ignis_cml_CORNER.lib and a figure report ignis_cml_CORNER.json at tt and ss    |
| `make datasheet`    | doc/datasheet.rst from the reports, Liberty and views at tt and ss and the kit's Liberty |

`make views` copies the SPICE, LEF and Liberty views into views/ and writes the Verilog from them, where they are committed after a deliberate change. The characteriser runs one ngspice process a worker, in a folder of its own under build/characterise/, with as many workers as the machine has cores, and stops past 2,000 runs a corner.

`make check` runs the tests and the scan of every written GDS for forbidden layers (`make layerscan`). The design review's studies and the sizing study are run apart from the build, as listed below. Their results are kept in doc/design_review.rst and doc/sizing_study.rst.

| Command                               | Needs first                                    |
|---------------------------------------|------------------------------------------------|
| `sh benches/review/run_review.sh`     | nothing                                        |
| `sh benches/review/run_first_cell.sh` | nothing                                        |
| `sh benches/review/run_bias_review.sh` | nothing                                       |
| `sh benches/review/run_chain.sh`      | `signoff extract signoff/cml.toml cml_buf_x1` |
| `sh benches/study/run_buffer_study.sh` | `make venvs`                                  |
| `sh benches/study/run_stack_study.sh`  | `make venvs extract`                          |
| `PYTHONPATH=. .venv/main/bin/python benches/study/and2_tall.py` | `make venvs extract` |
| `sh benches/review/run_ff_review.sh`   | `make venvs extract`                          |
| `sh benches/study/run_set_point.sh`    | `make venvs extract`                          |
| `PYTHONPATH=. .venv/main/bin/python benches/study/and2_tall.py --cut second` | `make venvs extract` |
| `sh benches/study/run_second_stack.sh` | `make venvs`                                  |
| `sh benches/review/run_dlat_review.sh` | `make venvs extract`                          |

The ff review bench, the set-point study, the and2's second sizing and the
second-cut stacked study run at the second cut's 0.40·VDD. The other scripts
belong to the first cut at 0.28·VDD. run_review.sh, run_first_cell.sh and
run_buffer_study.sh carry their own devices and print their recorded figures
again. run_chain.sh, run_stack_study.sh and and2_tall.py without `--cut
second` read the extracted cells of build/extracted, which are now the second
cut's, so they no longer print the figures that doc/design_review.rst and
doc/sizing_study.rst give for them, which were made on the first cut's cells.
run_bias_review.sh reads the committed views and runs at 0.40·VDD. run_dlat_review.sh runs the extracted cml_dlat_x1 at 0.40·VDD: its hold under a toggling input, the load of two latches' clock pins on one cml_buf_x1, the clock pins' capacitance and a hand sweep of the setup time.

## 3 Tools from the machine

The following tools are expected on the machine and are not installed by the project.

| Tool                  | Found as                                   |
|-----------------------|--------------------------------------------|
| signoff               | `signoff` on PATH (the project's sign-off) |
| ngspice               | `ngspice` on PATH                          |
| KLayout               | `klayout` on PATH                          |
| Magic                 | `magic` on PATH                            |
| netgen                | `netgen` on PATH                           |
| OpenROAD flow scripts | `openroad` on PATH, flow in $FLOW_HOME     |
| IHP SG13G2 kit        | $PDK_ROOT/ihp-sg13g2                       |
| Python 3.11 and 3.12  | on PATH or under $PYENV_ROOT/versions      |

## 4 Python environments

The Makefile builds three venvs under .venv/ from pinned requirement files, and rebuilds one only when its file changes.

| Venv        | Python | Requirements           | Used for                                                           |
|-------------|--------|------------------------|--------------------------------------------------------------------|
| .venv/hdl21 | 3.11   | requirements/hdl21.txt | schematics (Hdl21 7.0.0, ihp-hdl21 7.0.0)                          |
| .venv/main  | 3.11   | requirements/main.txt  | layout generator and tests (KLayout 0.30.12, gdstk, NumPy, pytest) |
| .venv/kpex  | 3.12   | requirements/kpex.txt  | parasitic extraction (KLayout-PEX 0.6.12)                          |

The interpreters are set by PYTHON311 and PYTHON312. By default each is the interpreter of that version on PATH if it runs, and otherwise the one under $PYENV_ROOT/versions.
