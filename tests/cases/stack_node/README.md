# Stack node test cases

`stack_cells.spice` holds small cells written for the finger tests, and `both_ways_op.out` a log with one distinct value on each side of every finger of `both_ways`.

`nand2_1_b_fall_charge.out` is the log of the charge run of sky130_fd_sc_hd__nand2_1 B-Y-fall, written by `decks/stack_charge.sp` through `measure_stack_node` at tt_025C_1v80 with the plain kit netlist, ngspice-45 and one thread. It is copied unchanged from the run folder of `StackNode.Nand2FingersAddUp`.
