# zulu-crossings

zulu-crossings characterises sky130_fd_sc_hd cells for the threshold crossing points (TCPs) of their output edges. For every timing arc it runs a few ngspice transients, fits an analytical TCP model to them, finds the region of the input transition and load plane (TR, Cl) where the fit holds, and answers queries inside that region only. From the fitted models it writes an NLDM Liberty whose transition groups carry ECSM waveforms.

## Quick start

On a fresh machine of the project's image, these two commands do all set-up (apt packages, build) and then their job:

```
make characterise   # characterise the default library (inv_2, nand2_1, nand2_8, nor2_4 and a21oi_2, tt_025C_1v80, plain netlist)
make test           # unit tests, the default characterisation, checks on its results and the flow cases
```

The library is written to `build/lib/plain/tt_025C_1v80/zulu_tt_025C_1v80.lib`, with a small sample of it beside it, and the run's report and misses list to `build/work/plain/tt_025C_1v80/`, with the models, regions and measurements of each cell in a folder of its own there (`inv_2/`, `nand2_1/`, `nand2_8/`, `nor2_4/`, `a21oi_2/`). An arc whose held-out check or coverage misses is left out of the Liberty, with its figures in `misses.txt`. A cell is written only when every arc of its netlist, with every pin and side state, was modelled and passed on both output edges. Otherwise it is left out whole and `misses.txt` names it as `plain:liberty:CELL/CORNER/present` with the arcs that missed, because OpenSTA would time a cell written without one of its arcs as if that input had no path, and Yosys would still map logic onto it.

## Requirements

| Tool | Use |
|---|---|
| ngspice | every measurement, one single-threaded process per worker |
| OpenSTA (`sta`) | reads the written Liberty in signoff's liberty check |
| Yosys | reads the written Liberty in signoff's liberty check |
| `signoff` | the project's sign-off, configured in `signoff/plain.toml` |
| sky130A in `$PDK_ROOT` | kit Liberty headers, SPICE netlists, LEF and device models |
| cmake, g++, ccache, Eigen 3, GoogleTest, CLI11 | the build, installed by `scripts/setup.sh` from Debian's packages |

CI (`.ci/run`) installs the packages, runs `make test` on the five default cells and then `signoff run signoff/plain.toml` on what it built. It characterises all five cells rather than a sample, because no smaller set keeps every stage kind, the fixed ramp-end case of nand2_8 and the arcs that the faults name on nand2_1. On 2 cores it took 17.3 minutes at commit 6a419c5, whose grids are refined on every TCP of the ECSM set, against 16.6 minutes at commit 126d61d in the same conditions, inside the 25 minutes that the run budget allows today's content, and `doc/budget.rst` gives each stage's minutes.

`signoff` is the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which CI prints, and no release is cut while that list holds a row.

Every compile goes through ccache, and CMake stops when ccache is missing. Each `[[fault]]` patch of `signoff/plain.toml` is applied by signoff to its own copy of the project, where the fault's build configures a fresh `build-fault/` folder at the same depth as `build/`. Each tree is its own ccache base directory, so every file that the patch leaves alone is taken from the cache of the main build. Only the patched file and the two files that are given the source folder's path (`src/flow/corner.cpp` and `tests/support.cpp`) are compiled again. The cache is ccache's default folder under `$HOME`, so you must run `make build` and `signoff run` with the same `$HOME`.

## Commands

The binary is `build/zulu`, which `make characterise` and `make test` build. It takes one of six commands:

| Command | Does |
|---|---|
| `characterise` | runs the steps header, netlist, plan, simulate, fit, region, held-out, tables and liberty |
| `refit` | reruns the fit step alone on the fit runs of the last good results and replaces only their model files |
| `query` | prints every TCP, the slew and the overshoot time of one arc at one point, or exits with status 3 outside the validity region |
| `heldout` | reruns the held-out points and prints the worst error ratio and coverage of each arc and edge, and the case difference of each stack arc; with `--points`, runs one arc at the points of a file instead; with `--table`, judges one arc's written Liberty table between its entries |
| `laws` | fits the device law of every device kind of the cells to an ngspice sweep and prints each role of every arc with its conducting fingers and law |
| `solve` | runs one arc at one point in the own transient solver and prints every TCP, the slew and the overshoot time, also at the far end of a pi load; with `--check`, runs the solver's fixed check against ngspice; with `--benchmark`, times the solver against ngspice |

Each command takes only the options it uses, and `build/zulu COMMAND --help` lists them with their defaults:

| Option | Default | Commands |
|---|---|---|
| `--cell` | `sky130_fd_sc_hd__inv_2`, `sky130_fd_sc_hd__nand2_1`, `sky130_fd_sc_hd__nand2_8`, `sky130_fd_sc_hd__nor2_4` and `sky130_fd_sc_hd__a21oi_2` (`query` and `solve`: `sky130_fd_sc_hd__inv_2`; `solve --check`: inv_2, nand2_1 and nor2_4) | all, repeatable except in `query` and `solve` without `--check` |
| `--corner` | `tt_025C_1v80` | all |
| `--variant` | `plain` | all |
| `--kit` | `sky130A` | all |
| `--pdk-root` | `$PDK_ROOT` | all |
| `--build` | `build` | all |
| `--jobs` | one a core | `characterise`, `refit`, `heldout`, `laws` |
| `--seed` | 1 | `characterise`, `heldout` |
| `--arc` | none, required | `query`, `solve` without `--check`, and `heldout` with `--points` or `--table` |
| `--points` | none | `heldout`, with one `--cell` and `--arc` |
| `--table` | off | `heldout`, with one `--cell` and `--arc` |
| `--transition` | none, required | `query`, `solve` without `--check` |
| `--load` | none, required unless `--pi` | `query`, `solve` without `--check` |
| `--pi` | none | `solve`: pi load `Cnear,R,Cfar` in farads, ohms and farads |
| `--check`, `--benchmark` | off | `solve` |
| `--spice-header` | the kit models | `heldout`, `solve --check` |
| `--netlist` | the kit netlist | `heldout`, `solve --check` |
| `--temperature` | 25 | `heldout` and `solve --check`, only with `--spice-header` |

A cell is given by its full name, and a cell named twice is run once. The transition and load are numbers in seconds and farads, with an optional suffix f, p, n or u (`--transition 50p --load 10f`), and must be greater than zero. Without `--spice-header` the held-out runs use the kit models at the temperature of the corner. Bad input is refused before any run with exit status 2 and a message that names the option.

`zulu heldout --points FILE` reads a CSV whose first line is `transition_s,load_f`, with one point a line in seconds and farads. It runs the arc at every point in ngspice and prints, for each point, whether it lies inside the region and its worst error ratio over every TCP, the slew and the overshoot time, then `ARC_points_inside`, `ARC_points_outside` and `ARC_points_worst_ratio` over the points inside. `tests/cases/ramp_end/` holds such a line.

`zulu heldout --table` reads the arc's delay and transition tables, with the `ecsm_waveform_set` of the transition table, from the written Liberty (`BUILD/lib/VARIANT/CORNER/zulu_CORNER.lib`) and its region, and runs ngspice at the centre, in log TR and log Cl, of every table cell, or at the points of `--points` when it is given. For each point it prints the cell's source (`model`, `mixed` when some entries come from the model, `direct` when none do), the ratios to the bound of the table's bilinear interpolation of the delay, the slew and the worst TCP of the ECSM set with its threshold, as STA reads the tables, the model's own interpolation miss there, which refinement saw, and how far the two signed misses differ, each over every figure. It ends with `ARC_table_SOURCE_worst_ratio` for each source and `ARC_table_over_bound`, the count of points over the bound. `tests/cases/table_centres/` holds fixed points of this kind.

A run with `--seed` other than 1 draws a new held-out set. Its result is a score and gates nothing.

`zulu refit` fits fresh models on the fit rows of `measurements/ARC.csv` and takes the stack node capacitances from the old model files, so it starts no ngspice run. Regions, held-out runs, misses and the Liberty are left as they are, and `zulu heldout` then judges the refitted models at the held-out points of the old regions. An arc without a model file is named on stderr and not refitted. For an arc of a two-device stack whose cell has a characterised arc of the same output edge with the other case on the same stack node, the bench also prints `ARC_case_difference`. It is the largest difference between the two models at the arc's held-out runs, over every TCP, the slew and the overshoot time where both have one, divided by the bound of the arc's measured figure. The bench also runs the other-case arc in ngspice at the same points and prints the same figure between the two sets of runs as `ARC_measured_case_difference`.

`zulu laws` finds, for every arc and side state, the fingers that conduct in each device role: the pulling network after the edge and the opposing network before it, each as `pull` and `oppose` for one device in series or `_upper` and `_lower` for a series pair, counted from the output. It sweeps one finger of each device kind in ngspice, with its source and bulk at the rail and Vgs and Vds from 0 to the corner's VDD in 72 steps each, and fits the stage's own law (softplus, DIBL, λ and VDSAT terms) to BSIM4's channel current, weighted in log current. The drain junction's current, which holds ngspice's gmin of 1 pS, is left out because it is no part of the channel. A role's law is its kind's law with the gain times its finger count. The command prints a CSV row a role of an arc, with the residual of the kind's fit as the root mean square and the largest of ln(I_law / I), and keeps no file of its runs.

`zulu solve` builds the arc's stage from the cell's transistor netlist, looks every MOSFET up in the device tables of the corner, which the first run sweeps into `BUILD/device_tables/` with ngspice, and integrates it as the ngspice decks drive it. It needs no characterised model. `zulu solve --check` runs inv_2, nand2_1 and nor2_4 (or the cells of `--cell`) at fixed points with a capacitor and a pi load through the solver and through ngspice, prints a row a point and ends with `ARC_c_worst_ratio` and `ARC_pi_worst_ratio` for every arc, and for stack arcs the bump figures. It exits with status 1 when a run failed. `doc/solver.rst` describes the solver, its check and its speed.

## Side states in the Liberty

A pin whose arcs are characterised in several states of the other inputs, such as B1 of sky130_fd_sc_hd__a21oi_2 with (A1, A2) at 00, 01 and 10, is written with one timing group per state. Each of these groups carries `when` and `sdf_cond`, for example `!A1&A2` and `A1 == 1'b0 && A2 == 1'b1`. A pin in a single state keeps one group without them.

Such a pin also gets a default group without `when`, which STA uses when the state is not known. For each output edge it takes the delay, transition and ECSM tables of the state whose delay is the slowest at the most points of the union of the states' grids. Where another state is slower, the picked state may fall short of it by at most 0.2 of the bound max(5 %, 2 ps), the share that table interpolation leaves free. When the pick falls short by more, the default group is left out and the pin is named in `misses.txt` with the figure. When a state of the pin missed an output edge, no group of the pin is written, because STA would otherwise time the missing state with the other states' tables.

## Runs that stop or fail

A characterisation writes its models, regions, measurements, report, misses list and Liberty into `BUILD/staging-PID/` and moves them into place only when it has finished, one cell folder and one file at a time. The results of the last good run therefore stay as they were when a run is interrupted, fails, or characterises no cell at all. A Liberty replaces the old one only when every arc left out of it is written to `misses.txt`, and `zulu query` refuses an arc that the last run left out, with its reason.

A refit stages its model files in the same way, so an interrupted or failed refit leaves every old file in place.

Before the first ngspice run, `zulu` checks that ngspice starts and that every output folder can be written. A characterisation or a refit holds the build folder alone (`BUILD/zulu.lock`), so a second run on the same folder is refused, while held-out benches may share it. Long steps print the runs done out of the runs planned and the failed runs so far.

| Exit status | Meaning |
|---|---|
| 0 | done |
| 1 | `heldout` had failed runs, `--table` found a point over the bound, or a run of `solve --check` failed |
| 2 | bad input, a missing tool or folder, a damaged model or measurements file, no cell characterised, a refit of a cell never characterised, or a failed refit fit; nothing was replaced |
| 3 | `query` outside the validity region |
| 130 | stopped by SIGINT or SIGTERM; the ngspice runs were killed and nothing was replaced (a refit starts none) |

## Documents

The method, its point sets and figures are described in `doc/method.rst`, the own solver in `doc/solver.rst`, and the design review of the plan in `doc/design_review.rst`. `scripts/stack_table.sh BUILD` writes `doc/stack_cases.rst`, the held-out ratios of the NAND2 arcs with CX dropped and with the stack cases swapped, from the clean results in the build folder BUILD. `scripts/stage_table.sh BEFORE AFTER COMMIT_BEFORE COMMIT_AFTER` writes `doc/stage_figures.rst`, every stage figure of every arc as ngspice measured it and as the fit kept it in the build folder AFTER, with the coverage and held-out worst ratio of both builds, each named by the commit that made it.
