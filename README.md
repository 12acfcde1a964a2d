# gurnard-sizer

## 1 What it is

gurnard-sizer sizes bipolar translinear analog blocks on the IHP SG13G2 kit. It models a block from its design equations, sizes it by batch ngspice runs, draws it with klayout.db and the kit's SG13_dev PCells, and signs it off after extraction. A block counts as done only when it meets its specification over corners and mismatch, is clean in DRC and LVS, and still works after extraction.

The first block is the current-mode universal biquad of three MO-CCCCTAs and two grounded 10 pF capacitors. A translinear VGA ahead of it follows. Release 0.1 holds the design-equation model of the biquad (doc/model.md), the MO-CCCCTA reference cell (doc/ccccta.md), the batch ngspice driver and the cell's characterisation against bias (doc/characterisation-0.1.md). Release 0.2 is under way: the biquad core stands on the schematic, with its three CCCCTA variants, the damper of its input cell, its capacitors, a bench bias stand-in and the ac, tune, supply, thd, noise, swing, settle, offset and caps benches (doc/biquad.md), and the optimiser that sized it, with SciPy, Optuna and pymoo as its backends (doc/optimisation.md). Its bias cell and layout are not built yet.

## 2 Set-up on a fresh machine

Two commands are needed, from the project's root.

| command | what it does |
|---|---|
| `make` | builds every netlist and layout and signs off every block |
| `make test` | runs the tests, in two pytest processes at once, one a core on a 2-core host; their outputs follow one another |

Both make a Python environment in .venv on first use and install the package into it with its Python packages. CI runs `.ci/run`, which also installs the Debian packages that it needs where they are missing, runs `make test` and `signoff run` for each block (signoff/ccccta.toml, then signoff/biquad.toml), prints the time of each step, and prints the open items.

## 3 Tools the project needs

The tools below must be on PATH, with the IHP SG13G2 kit under $PDK_ROOT.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, every specification row over corners, faults |
| ngspice | benches and characterisation, with the kit's OSDI models |
| KLayout | layout through klayout.db and the kit's PCells; the kit's DRC deck |
| Magic, Netgen | extraction and LVS inside `signoff` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which CI prints; no release is cut while that list holds a row.

## 4 Packages

The Python packages come from PyPI: Jinja2 renders the netlists, NumPy finds the model's poles, klayout draws the layouts, psutil is imported by the kit's PCell library and names the optimiser's processes, spicelib reads the driver's raw files, Matplotlib draws the plots, SciPy, Optuna and pymoo are the optimiser's three backends, Dask and its distributed scheduler carry the driver's batches past one machine, and pytest runs the tests. All twelve are served there, so none is replaced.

## 5 Layout of the repository

The repository is laid out by concern, and every block has files of the same name in each folder.

| path | contents |
|---|---|
| sizes/ | sized parameters of each cell, and the optimiser's search space (sizes/search.toml) |
| templates/ | Jinja2 netlist templates |
| netlist/ | generated netlists, committed; `make update-netlists` renews them |
| benches/ | ngspice decks that `signoff` runs |
| src/gurnard_sizer/ | design-equation model, netlist rendering, bench runs, batch driver, optimiser and its backends, characterisation, layout generator |
| benchmarks/ | timing scripts, run by hand |
| signoff/ | configurations, copies of the locked limits, the open items |
| tests/ | pytest, with tests/cases/ (own inputs) and tests/faults/ (planted faults) |
| doc/ | datasheets, the design (doc/design.md), the design review and the generated pictures |

## 6 Working on a cell

`make model` (or `python -m gurnard_sizer model` in .venv) prints the design-equation model at the reference paper's published points. `make build` renders the netlists to build/netlist/ and draws the layouts to build/gds/. GDS files, waveforms and extraction output are never committed.

### 6.1 One bench: make sim

`make sim` runs one bench of one block on the schematic through `signoff sim`. Its settings are given in the following table.

| setting | default | meaning |
|---|---|---|
| BLOCK | ccccta | block, as signoff/BLOCK.toml |
| BENCH | rx | bench of that block's configuration |
| CORNER | tt | corners of the block's limits file, with commas between them |
| SAMPLES | 0 | mismatch samples on top of each corner's run; 0 leaves the mismatch rows out |
| JOBS | cores of the host | cores that signoff sim uses |

For example, `make sim BLOCK=biquad BENCH=ac CORNER=tt,slow_hot` runs the biquad's ac bench at two corners, and `make sim BLOCK=biquad BENCH=ac SAMPLES=10` adds the ten mismatch samples of q_4_mismatch at tt.

`make sim` renders the netlists first and simulates the committed netlist/ only when it equals that fresh render. When a sizes file or a template has changed, it refuses with one line that names `make update-netlists`, which copies the fresh render into netlist/ and benches/. It also refuses a corner or bench that the block's files do not hold. Each refusal comes before `signoff sim` empties its run folder, so the last run's results stay.

It prints one line saying what runs and where the results land, then signoff's lines, then a verdict line: `met`, `missed` with the rows named, or `no value` when a run failed. A missed row is a result, and `make sim` exits with 0; a run that failed, or a refusal, exits with a status above 0.

`make settle-grid` runs outside CI: benches/settle_grid.sp, the settle bench over every fo code 1 to 21 and Q code 0 to 3, at the five corners through `make sim`, then prints the swing of P at every pair, the worst pair at each corner and the pairs above 1 uV as markdown, which lands in build/signoff/biquad.sim.settle_grid/settle_grid.md. Its last run took 38 minutes with three jobs, beside other runs on 8 cores (doc/biquad.md, section 5.12).

### 6.2 Rerunning a deck by hand

Each run of `signoff sim` leaves its deck in its own folder, build/signoff/BLOCK.sim.BENCH/spec/BENCH/CORNER/run.sp, with the corner's models, the cells and the project's root written in. ngspice reruns it there once the kit's settings sit beside it:

    cd build/signoff/biquad.sim.ac/spec/ac/tt
    cp ../../../spice/.spiceinit .
    PDK=ihp-sg13g2 ngspice -b run.sp

The decks in benches/ do not run by hand as they stand. Their .lib and .include lines serve the project's own runs through gurnard_sizer.spice (the tests), which copy benches/ and netlist/ into a run folder with the kit's .spiceinit and set ROOT there. The runner also writes the simulator options of signoff/biquad.toml there. The biquad decks source three shared ngspice scripts from $ROOT/benches: biquad_fo_q.ctl (fo and Q from the BP -3 dB points), biquad_hf_peak.ctl (the out-of-band peak) and biquad_settle.ctl (the settle check).

### 6.3 Pictures: make plots

`make plots` runs the biquad's ac bench at the five corners through `make sim`'s checks and `signoff sim` into build/signoff/biquad.sim.ac, draws the Bode plots of doc/biquad.md from its raw files, and draws the ccccta layout picture of doc/ccccta.md from build/gds/ccccta.gds with KLayout. Each picture names its generator, its run and its commit.

### 6.4 Batch driver and timing

The batch driver (src/gurnard_sizer/driver.py) runs many parameter sets of one bench at the corners of a limits file. It writes one deck for each corner and worker, with the corner's .lib lines once and a loop of alterparam and reset, and runs as many ngspice processes at a time as the host has cores. A set that fails raises by its corner and index when it is read; the other sets keep their own values. The commands that use it are given in the following table.

| command | what it does |
|---|---|
| `make characterise` | Rx and gm of the ccccta against bias at every corner, on the schematic and the extracted netlist; writes doc/characterisation-0.1.md and its plot |
| `make benchmark` | times a 100-set batch through the driver against one ngspice process a set |
| `.venv/bin/python benchmarks/full_forms.py` | runs the full forms of the biquad's tune and THD benches once at tt, beside their short forms |
| `.venv/bin/python -m gurnard_sizer.samples FOLDER BENCH FIGURE --samples N` | one figure at each mismatch sample of a run's spec folder, with its mean, sigma and 3-sigma bounds, as markdown |

### 6.5 Optimiser

`python -m gurnard_sizer optimise --backend NAME --evaluations N --seed S` sizes the biquad core for the least LP output noise over the LP amplitude at 1 % THD, at a supply current of at most 0.70 mA (doc/design.md, section 9). NAME is scipy (differential evolution), optuna (TPE, through ask and tell) or pymoo (a genetic algorithm). The search space and its constraints are sizes/search.toml. Candidates run in batches through the batch driver at tt, one ngspice thread a run, and each run prints one progress line a batch. The best candidates are confirmed by benches/thd.sp. The command writes the best one into sizes/*.toml, and nothing else of the design; then `make update-netlists` renders the netlists. It also writes its history to doc/optimisation/NAME.csv and the generated record doc/optimisation.md. The options are given in the following table.

| option | default | meaning |
|---|---|---|
| --backend | scipy | scipy, optuna or pymoo |
| --evaluations | 48 | candidates in all, exactly |
| --seed | 1 | seed of the backend |
| --confirm | 3 | best feasible candidates run through benches/thd.sp; 0 takes the best estimate |
| --workers | cores of the host | ngspice processes at a time |
| --storage | sqlite:///build/optimise/optuna.db | Optuna study; the same URL lets several processes or machines share one study, and a stopped run resumes |
| --throughput K | 0 | only times K candidates through the driver against one ngspice process a candidate |
| --record-only | | only writes doc/optimisation.md again from the histories |

The driver takes any concurrent.futures executor. A Dask distributed client's `get_executor(pure=False)` carries the batches to the machines of a Dask cluster; tests/test_driver.py runs a batch on a local cluster of two workers.