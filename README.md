# furrow-bias

furrow-bias sizes self-biased Widlar current references on SKY130 for supplies of 1.2 to 1.8 V, and proves each sizing with a block that is laid out and signed off. The sizing tool, `furrow`, is written in Tcl. It fits device parameters from the kit's models at every corner, solves the reference loop with channel-length modulation at each device's real drain voltage, keeps the nonzero root, sizes the devices and a 5-bit res_xhigh_po trim, and writes the netlist that the layout script and the benches read.

The first block, `wmf_ref`, is a 100 nA multiplicity-factor reference with start-up, trim and a bank of two sourced and two sunk outputs. The second, `wtv_ref`, takes its loop voltage from the threshold difference of nfet_03v3_nvt and nfet_01v8_lvt. Both follow "Low Current References with Supply Insensitive Biasing", sections 3 and 4.

## State

The first parts of the tool are built. `furrow fit` fits device parameters from the kit at every corner into `fits/sky130/CORNER.tcl` (see `doc/fitter.rst`), `furrow solve` solves the reference loop on them (see `doc/solver.rst`), and `furrow size` sizes plain cores and the core and trim units of `wmf_ref` (see `doc/sizer.rst`). `cells/wmf_ref/design.tcl` is written by `furrow size` from `cells/wmf_ref/spec.tcl`, and `furrow netlist` and the layout script both read it. `furrow calibrate` picks the trim code from one simulated current per corner (see `doc/calibration.rst`), and the sign-off benches run it before they measure. `wmf_ref` is laid out whole on a shared layout library (see `doc/layout.rst`): the top level places `wmf_core` (core, cascode bias and start-up, see `doc/startup.rst`), `wmf_trim` (the trim resistor and its switches) and `wmf_sink` (the sink bank), and signoff runs every bench on the extracted block. Magic writes its LEF, committed as `lef/wmf_ref.lef`. `tools/layout_check` checks the centroids, dummies and guard rings of the block's matched arrays on the GDS (see `doc/layout.rst`). `make datasheet` writes the datasheet of `wmf_ref`, `doc/wmf_ref_datasheet.rst` with its plots in `doc/datasheet/`, from the figures of a sign-off run and from simulations of its extracted netlist, and the datasheet names the run that it comes from. `cells/wmf_ref/wmf_ref.sym` is the block's xschem symbol, and `cells/wmf_ref/wmf_ref_tb.sch` a testbench that places it with its loads. Everything not met or not built is listed, with its reason, in `signoff/pending`.

## Commands

| command | does |
|---|---|
| `make` | sizes `wmf_ref` from `cells/wmf_ref/spec.tcl` (writing `design.tcl` and printing the report), writes the netlists and draws the layouts of the three cells and the top level into `build/` |
| `make lef` | copies the LEF that the top layout wrote to `lef/wmf_ref.lef`, after a change to the layout |
| `make test` | runs the tests of benches, tools and every part of `furrow`, the check of the trim's unit lengths on its extraction, the layout check on each cell's GDS and its tests, then `signoff run signoff/wmf_ref.toml`, and prints the time of each stage |
| `make fits` or `bin/furrow fit` | sweeps the kit's devices at tt, ss, ff, sf and fs (one ngspice launch per corner, in parallel) and writes `fits/sky130/CORNER.tcl` |
| `bin/furrow solve DESIGN --corner C --vdd FROM:TO:STEP` | solves the reference loop of a design file on one corner's fits and prints I_OUT, S, regions and the kept root, and for `wmf_ref` the current and S of each output |
| `make test-solver` | runs the solver's own tests |
| `bin/furrow size SPEC` | sizes a core from a spec file and writes `cells/NAME/design.tcl` (or `--out DIR`) with a report of each row's margin at each corner |
| `tclsh tools/size_benchmark.tcl` | times a sizing run against ngspice sweeps of the same predictions (a benchmark, not a test) |
| `make datasheet [RUN=FOLDER] [CONFIG=TOML] [JOBS=N]` | writes `doc/wmf_ref_datasheet.rst` and its plots from the sign-off run in `build/signoff/wmf_ref` (or FOLDER, read with the configuration that it used), simulating the curves on that run's extracted netlist |
| `make crossings` | runs the dc, startup and startup_long benches on the extracted block at the crossings of `signoff/crossings.toml` and the tempco bench at the binding corners, one run folder each under `build/crossings/`, outside CI, and writes their table (see `doc/crossings.rst`) |
| `make startup-code31` | runs the startup_long bench once at code 31 on the extracted block at every corner of `signoff/wmf_ref.toml`, from copies of the bench and configuration under `build/code31`, outside CI (see `doc/startup.rst`) |
| `make model` | compiles the Verilog-A model `models/wmf_ref.va` to `build/models/wmf_ref.osdi` |
| `make characterise` or `tclsh tools/characterise.tcl` | extracts `wmf_ref`, runs it at every corner of `signoff/wmf_ref.toml` (one ngspice launch per corner, in parallel, and one mismatch launch) and writes the model's cards to `models/wmf_ref_params.spice` (see `doc/model.rst`) |
| `make budget` or `tclsh tools/ci_budget.tcl` | prints the time of each stage of the last `make test` and of each check of the last sign-off against the CI budget on two cores (a benchmark, not a test) |
| `bin/furrow netlist DESIGN` | writes the netlists of a design file (the four cells of `wmf_ref`, or a plain core) with repeated unit instances |
| `bin/furrow calibrate DESIGN [--corner C ...]` | simulates the reference at code 16 and 1.5 V at each corner (also `tt_res_high` and the like), picks the trim code by the trim law and prints it with the predicted and simulated current |
| `bin/furrow calibrate DESIGN --signoff BENCH [--measure off]` | the same as a signoff command bench at one corner; with `--measure off` the calibration alone (the `calibration` bench) |
| `$PYTHON_EXE tools/layout_check GDS DESIGN NETLISTS` | checks the arrays of a design file on a GDS: centroids of matched groups within 0.01 um, a dummy at each end of every row and column, a closed tap ring; prints PASS or FAIL per cell |
| `bin/furrow help` | lists the tool's commands and options |

`bash .ci/run` installs what CI needs, runs `make test`, prints `signoff/pending` and ends with a line `N passed, N failed`. In the clean-clone CI run of 43b5156 on 2026-12-26, pinned to two cores (taskset -c 0,1) with an empty HOME and nothing else running on the machine, the whole run took 2380 s (39.7 minutes) and ended 430 passed, 0 failed with SIGNOFF PASS. Its stages took 5 s (build), 304 s (bench tests, the test files in parallel), 3 s (trim lengths), 10 s (layout check on the four GDS and its tests), 8 s (datasheet tests) and 2048 s (signoff: 69 s for DRC, LVS, extraction and the lock, 1752 s for the rows on the extracted block at eleven corners, 296 s for the six faults). Two more clean-clone runs on the same two cores took 3316 s (b77a1aa, with other simulations on the other six cores: bench tests 289 s, rows 2609 s, faults 390 s) and 2962 s (1726674, nothing else running: bench tests 268 s, rows 2348 s, faults 314 s), so the time on two cores of this host spreads from 40 to 55 minutes. The 22 runs of the `startup_long` bench add up to about 3200 s of the rows in that run (about 145 s each, most of it the 10 ms ramp and the chain of nine dips, read from the run folders' file times). The 60 minutes that CI may take are met, and the 30 minutes aimed at are missed (`furrow:ci_time` in `signoff/pending`).

## Sign-off

`signoff` is the project's sign-off command, installed on the machine. `signoff run signoff/wmf_ref.toml` judges DRC, LVS and extraction of the laid-out cells and every row of the specification over corners and mismatch, and plants the faults of `tests/faults/`. Besides the five binding corners it runs six resistor corners (resistors and capacitors high or low), where the trim has the most to do. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, so the block is not signed off yet.

The limits files `signoff/wmf_ref.limits.toml` and `signoff/wtv_ref.limits.toml` are copies of the specification's and are never edited here.

## Tools

| tool | used for |
|---|---|
| signoff | sign-off of layouts and specification rows |
| ngspice 45 | benches and tests |
| Magic 8.3 with the sky130A tech files | layout, DRC and extraction |
| Netgen 1.5 | LVS, called by signoff |
| xschem 3.4 | the symbol of wmf_ref and its testbench |
| OpenVAF | compiles the Verilog-A model for ngspice |
| matplotlib (in `$PYTHON_EXE`) | the plots of the datasheet |
| KLayout 0.30 | the kit's DRC deck, called by signoff; its Python module (in `$PYTHON_EXE`) reads the GDS for `tools/layout_check` |
| tclsh 8.6 | the tool `furrow` and the tests |
| sky130A under `$PDK_ROOT` | models, device generators and rules |
| Python 3 with sympy | the independent evaluation of eq. (13) in the solver's tests |

## Layout of the repository

| path | holds |
|---|---|
| `bin/furrow`, `lib/furrow/` | the sizing tool and its Tcl package |
| `fit/` | the ngspice deck that `furrow fit` runs at each corner |
| `fits/sky130/` | fitted device parameters per corner, written by `furrow fit` |
| `cells/NAME/` | spec, design file, sizing report, netlists and layout scripts |
| `cells/lib/` | the layout library that every cell's layout script sources |
| `lef/` | the LEF of `wmf_ref`, written by Magic from the top layout |
| `benches/wmf_ref/` | ngspice decks that signoff runs |
| `signoff/` | sign-off configuration, limits and the pending list |
| `tools/` | our own checks (the layout check, the trim unit lengths) and the sizing benchmark |
| `tests/` | tests of our own measurements, stand-in cells in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes and the design review table |
