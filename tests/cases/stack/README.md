# Stack test cases

The files here come from one run of `zulu characterise` on sky130_fd_sc_hd__nand2_1 at tt_025C_1v80 with the plain kit netlist, ngspice-45 and one thread a run:

```sh
build/zulu characterise --cell sky130_fd_sc_hd__nand2_1 --jobs 3 --build /tmp/stacktests_build
```

The run was made at commit f111d29.

| file | what it holds |
| --- | --- |
| `nand2_1_tt_plain_ARC.csv` | the header and the 9 fit rows of the arc's measurement file, copied unchanged from `work/plain/tt_025C_1v80/nand2_1/measurements/ARC.csv` |
| `nand2_1/models/ARC.model` | the model file of a later run, unchanged (below) |
| `nand2_1/regions/ARC.region` | the region file of the same later run, unchanged |

ARC is one of A-Y-fall, A-Y-rise, B-Y-fall and B-Y-rise. A drives the nMOS next to Y (case 1) and B the one next to VGND (case 2). The stack node capacitances that the tests give to their own fits (`stack_cap_netlist` and `stack_coupling_netlist`) are read from the model files of the same run.

The nand2_1 model and region files and `nor2_4/models/A-Y-rise.model` come from one run of `zulu characterise --cell sky130_fd_sc_hd__nand2_1 --cell sky130_fd_sc_hd__nor2_4 --jobs 6` at tt_025C_1v80 on the plain kit netlist, made on the code of commit 903a6a0, the first whose model files carry the measured stage (`output_cap_netlist` and the other `_netlist` figures).

The nor2_4 region row comes from one run of `make characterise` on the code of commit 00729f6:

| file | what it holds |
| --- | --- |
| `nor2_4/models/A-Y-rise.model` | the model file of nor2_4 A-Y-rise (the pMOS stack, A next to VPWR, case 2) from the run of commit 4ef290e, unchanged |
| `nor2_4_tt_plain_A-Y-rise_region.csv` | the header and the region row at TR 21.09 ps and Cl 3.978 fF of the arc's measurement file, copied unchanged |

`Duality.NorStackFitAgainstItsReflectionAndNgspice` reads both.
