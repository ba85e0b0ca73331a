* Inverter in the form Magic writes after extraction: bare sizes under
* .option scale=1.0u, diffusion geometry, continuation lines and parasitic
* capacitors. Written for the reader tests, not taken from an extraction run.

.subckt extracted_inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27
+ w=1 l=0.15
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.091 pd=0.93 as=0.08775 ps=0.92 w=0.65 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.28 ps=2.56 w=1 l=0.15
C0 Y VGND 0.412f
C1 A VGND 0.287f
C2 VPWR Y 0.0956f
C3 Y VPB 0.3f
.ends
