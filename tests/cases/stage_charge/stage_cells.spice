* Hand-written cells for the stage charge tests

* The pMOS of A sits between two inner nodes, away from Y and from VPWR
.subckt far_lone A B VGND VNB VPB VPWR Y
X0 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VPWR B a_2# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 a_2# A a_3# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 a_3# B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* B gates an nMOS alone, so B has no pMOS finger
.subckt no_lone A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
