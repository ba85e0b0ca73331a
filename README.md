# zulu-crossings

zulu-crossings characterises sky130_fd_sc_hd cells for the threshold crossing points (TCPs) of their output edges. For every timing arc it runs a few ngspice transients, fits an analytical TCP model to them, finds the region of the input transition and load plane (TR, Cl) where the fit holds, and answers queries inside that region only. From the fitted models it writes an NLDM Liberty whose transition groups carry ECSM waveforms.

## Quick start

On a fresh machine of the project's image, these two commands do all set-up (apt packages, build) and then their job:

```
make characterise   # characterise the default library (inv_2, tt_025C_1v80, plain netlist)
make test           # unit tests, the default characterisation and the checks on its Liberty
```

The library is written to `build/lib/plain/tt_025C_1v80/zulu_tt_025C_1v80.lib`, and the run's models, regions, measurements and report to `build/work/plain/tt_025C_1v80/`.

## Requirements

| Tool | Use |
|---|---|
| ngspice | every measurement, one single-threaded process per worker |
| OpenSTA (`sta`) | reads every Liberty written |
| Yosys | reads every Liberty written |
| `signoff` | the project's sign-off, configured in `signoff/plain.toml` |
| sky130A in `$PDK_ROOT` | kit Liberty headers, SPICE netlists, LEF and device models |
| cmake, g++, Eigen 3, GoogleTest, CLI11 | the build, installed by `scripts/setup.sh` from Debian's packages |

`signoff` is the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which CI prints, and no release is cut while that list holds a row.

## Commands

| Command | Does |
|---|---|
| `zulu characterise [--cell C]... [--corner K] [--jobs N]` | runs the steps header, netlist, plan, simulate, fit, region, held-out, tables and liberty |
| `zulu query --cell C --arc A-Y-fall --transition 50p --load 10f` | prints every TCP, the slew and the overshoot time; exit status 3 outside the validity region |
| `zulu heldout [--seed N] [--spice-header F --netlist F --temperature T]` | reruns held-out points and prints the worst error ratio and coverage of each arc and edge |

A run with `--seed` other than 1 draws a new held-out set. Its result is a score and gates nothing.

## Documents

The method, its point sets and figures are described in `doc/method.rst`, and the design review of the plan in `doc/design_review.rst`.
