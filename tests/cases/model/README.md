# Model test cases

`inv2_tt_plain_fall.csv` and `inv2_tt_plain_rise.csv` are measurement files written by `zulu characterise` (the default run of `make characterise`: sky130_fd_sc_hd__inv_2, tt_025C_1v80, plain kit netlist, ngspice-45, one thread a run). They hold the 9 fit runs and 16 region runs of each output edge. The files are copied unchanged from `build/work/plain/tt_025C_1v80/measurements/inv_2/`.

The model tests fit the fit runs and judge the region runs whose transition is at most 178 ps, which is where the fitted model holds.
