* Hand-written cells for the switch-level and stack tests

.subckt zero_capacitor A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
C0 Y VGND 0
.ends

.subckt pull_down_only A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt fighting A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt middle_of_three A B C VGND VNB VPB VPWR Y
X0 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1# B a_2# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 a_2# C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt swapped_stacks A B VGND VNB VPB VPWR Y
X0 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y B a_2# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_2# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt three_stages A VGND VNB VPB VPWR Y
X0 a_1# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 a_2# a_1# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_2# a_1# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y a_2# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y a_2# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt counted_fingers A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 mult=1
.ends

.subckt mismatch_mult A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=2
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
.ends

.subckt buffer A VGND VNB VPB VPWR Y
X0 a_1# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y a_1# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y a_1# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt and_or A1 A2 B1 VGND VNB VPB VPWR X
X0 a_y# A1 a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 a_y# B1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_y# B1 a_2# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 a_2# A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 a_2# A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 X a_y# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 X a_y# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* A NAND2 whose pull-down has a third device, always on, between A's and B's
.subckt nand_three_in_series A B VGND VNB VPB VPWR Y
X0 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1# VPWR a_2# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 a_2# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* A NAND2 with two pull-down stacks in parallel, the one on a_2# written first
.subckt parallel_stacks A B VGND VNB VPB VPWR Y
X0 Y A a_2# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_2# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_1# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* Two parallel pull-down stacks of three devices, the middle one always on
.subckt parallel_three_in_series A B VGND VNB VPB VPWR Y
X0 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1# VPWR a_2# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 a_2# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y A a_3# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 a_3# VPWR a_4# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 a_4# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
* A over B, or over C and D, to the supply: with B, C and D low the fall of
* Y is held back by paths of two and three devices
.subckt uneven_hold A B C D VGND VNB VPB VPWR Y
X0 Y A a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_1# B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 a_1# C a_2# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 a_2# D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y B a_3# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 a_3# C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 a_3# D VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* !(A&(B|C)): A over B and A over C pull down, B over C pulls up. A's nMOS
* joins the unused one of a_1# and a_3# to Y, and B's pMOS joins a_2# to Y
* when C is off.
.subckt spare_branch A B C VGND VNB VPB VPWR Y
X0 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y A a_3# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_3# C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y B a_2# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 a_2# C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* A NAND2 whose stack node stays on Y through A after B falls, as the node
* of the opposing path, so nothing hangs
.subckt nand_held_node A B VGND VNB VPB VPWR Y
X0 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* A NAND2 with a dead-end chain a_2#, a_4#, a_5# behind C on its stack node,
* so a_2# hangs from a_1# and not from Y. C changes nothing at the output.
* The line towards Y comes first for a_2# and last for a_4#.
.subckt hanging_chain A B C VGND VNB VPB VPWR Y
X0 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 a_1# C a_2# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 a_4# C a_5# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 a_2# C a_4# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* !(B1|A2) with a_1# joined to Y through A1 and through a_3# by devices that
* are always on: with A1 high a_1# hangs along two routes
.subckt two_routes B1 A1 A2 VGND VNB VPB VPWR Y
X0 Y A1 a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y VPWR a_3# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 a_3# VPWR a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y B1 a_2# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 a_2# A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* A NAND2 with a dead-end device on Y whose gate Ax is a misspelt net that
* nothing drives
.subckt misspelt_gate A B VGND VNB VPB VPWR Y
X0 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y Ax a_3# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* An inverter on A with a second pull-down, A's nMOS over a pMOS gated by B:
* with B low a_1# is off both networks' paths and still reaches VGND
.subckt mixed_path A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_1# B VGND VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
