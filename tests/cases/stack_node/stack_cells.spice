* Hand-written cells for the stack node tests

* Each input has one finger with the stack node as its drain and one with it as its source
.subckt both_ways A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 x_mid A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y A
+ x_mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 x_mid B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 VGND B x_mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* The lower finger's gate is an inner node driven from A
.subckt inner_gate A B VGND VNB VPB VPWR Y
X0 a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 x_mid B Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 VGND a_n x_mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
