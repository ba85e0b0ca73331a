# Stage charge test cases

`stage_cells.spice` holds small cells written for the lone finger tests: `far_lone`, whose pMOS of A sits between two inner nodes, and `no_lone`, whose B has no pMOS.

`nand2_1_b_fall_charge.out` is the log of the stage charge run of sky130_fd_sc_hd__nand2_1 B-Y-fall, written by `decks/stage_charge.sp` through `measure_stage_charges` at tt_025C_1v80 with the plain kit netlist, ngspice-45 and one thread. It is copied unchanged from the run folder of `StageCharge.DoubledWindowKeepsCapacitances` (its single window).
