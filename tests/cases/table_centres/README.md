# Table centres

Each file is one fixed point of an arc's written Liberty tables, in a folder named after the cell, with the arc as the file name. The first line is `transition_s,load_f`, and each point is in seconds and farads. The points are the centres, in log TR and log Cl, of cells of the tables written by the build of commit 126d61d, where the ECSM TCP at 0.9 of VDD missed the bound between four direct entries:

| File | Point | Entries around it |
|---|---|---|
| `nand2_8/B-Y-fall.csv` | 1,217 ps, 55.4 fF | TR 988 and 1,500 ps, Cl 40.5 and 75.8 fF |
| `nand2_1/B-Y-fall.csv` | 1,217 ps, 11.6 fF | TR 988 and 1,500 ps, Cl 9.13 and 14.8 fF |
| `inv_2/A-Y-fall.csv` | 1,351 ps, 49.8 fF | TR 1,217 and 1,500 ps, Cl 38.0 and 65.3 fF |

The points stay where they are when the grid changes. `tests/flow/run.sh` runs each after `make characterise` with

```sh
build/zulu heldout --cell sky130_fd_sc_hd__nand2_8 --arc B-Y-fall --table --points tests/cases/table_centres/nand2_8/B-Y-fall.csv
```

which runs the point in ngspice and compares the bilinear interpolation of the delay, the slew and every TCP of the ECSM set with the run. `tests/flow/table_case.sh` then requires every run to succeed and every point to be within the bound, or the miss to stand on `signoff/pending` as `zulu:case:CELL/ARC/ecsm_table`. Its own cases are in `tests/cases/table_case_judge/`.
