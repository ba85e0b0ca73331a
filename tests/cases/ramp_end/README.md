# Ramp-end lines

`nand2_8_A-Y-fall.csv` is the line of 36 points on which the model of sky130_fd_sc_hd__nand2_8 A-Y-fall of commit 3147793 turned back as TR grew past the end of the input ramp: Cl 0.5 fF, TR 30 ps to 65 ps in steps of 1 ps. The first line is `transition_s,load_f`, and each point is in seconds and farads.

`tests/flow/run.sh` runs it after `make characterise` with

```sh
build/zulu heldout --cell sky130_fd_sc_hd__nand2_8 --arc A-Y-fall --points tests/cases/ramp_end/nand2_8_A-Y-fall.csv
```

which runs every point in ngspice and compares every TCP, the slew and the overshoot time with the characterised model. `tests/flow/ramp_end.sh` then requires every run to succeed, at least one point to lie inside the region and every point inside it to be within the bound, or the miss to stand on `signoff/pending` as `zulu:case:nand2_8/A-Y-fall/ramp_end`. Its own cases are in `tests/cases/ramp_end_judge/`.
