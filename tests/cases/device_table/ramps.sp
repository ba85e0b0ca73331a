* zulu device table ramps against the tables
{{models}}

* nfet of two fingers, drain ramp with the gate off
v1d n1d 0 pwl(0 -0.5 20p -0.5 120p 2.3 200p 2.3)
v1g n1g 0 0
v1s n1s 0 0
v1b n1b 0 0
x1a n1d n1g n1s n1b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x1b n1d n1g n1s n1b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* nfet of two fingers, gate ramp with the drain high
v2d n2d 0 1.8
v2g n2g 0 pwl(0 0 20p 0 70p 1.8 200p 1.8)
v2s n2s 0 0
v2b n2b 0 0
x2a n2d n2g n2s n2b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x2b n2d n2g n2s n2b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* nfet of two fingers, drain falling past the source with the gate on
v3d n3d 0 pwl(0 2.3 20p 2.3 120p -0.5 200p -0.5)
v3g n3g 0 1.8
v3s n3s 0 0.9
v3b n3b 0 0
x3a n3d n3g n3s n3b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x3b n3d n3g n3s n3b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* pfet of two fingers, drain ramp with the gate off
v4d n4d 0 pwl(0 2.3 20p 2.3 120p -0.5 200p -0.5)
v4g n4g 0 1.8
v4s n4s 0 1.8
v4b n4b 0 1.8
x4a n4d n4g n4s n4b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
x4b n4d n4g n4s n4b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* pfet of two fingers, gate ramp with the drain low
v5d n5d 0 0
v5g n5g 0 pwl(0 1.8 20p 1.8 70p 0 200p 0)
v5s n5s 0 1.8
v5b n5b 0 1.8
x5a n5d n5g n5s n5b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
x5b n5d n5g n5s n5b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* pfet of two fingers, drain rising past the source with the gate on
v6d n6d 0 pwl(0 -0.5 20p -0.5 120p 2.3 200p 2.3)
v6g n6g 0 0
v6s n6s 0 0.9
v6b n6b 0 1.8
x6a n6d n6g n6s n6b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
x6b n6d n6g n6s n6b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* nfet with drain geometry, drain ramp with the gate off
v7d n7d 0 pwl(0 -0.5 20p -0.5 120p 2.3 200p 2.3)
v7g n7g 0 0
v7s n7s 0 0
v7b n7b 0 0
x7 n7d n7g n7s n7b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.27 pd=2.1

* nfet with both geometries of the extracted inverter, source ramp with the gate off
v8d n8d 0 0
v8g n8g 0 0
v8s n8s 0 pwl(0 -0.5 20p -0.5 120p 2.3 200p 2.3)
v8b n8b 0 0
x8 n8d n8g n8s n8b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.169 ps=1.82

* pfet with both geometries of the extracted inverter, drain ramp with the gate off
v9d n9d 0 pwl(0 2.3 20p 2.3 120p -0.5 200p -0.5)
v9g n9g 0 1.8
v9s n9s 0 1.8
v9b n9b 0 1.8
x9 n9d n9g n9s n9b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 pd=2.52 as=0.135 ps=1.27

.control
set num_threads=1
set filetype=binary
tran 0.02p 200p 0 0.02p
write {{raw}}

* what BSIM4 reports of one finger with the gate off, the nfet drain at VDD and the pfet drain at ground
op
print @m.x2a.msky130_fd_pr__nfet_01v8[qd] @m.x2a.msky130_fd_pr__nfet_01v8[cdd] @m.x2a.msky130_fd_pr__nfet_01v8[cgdo] @m.x2a.msky130_fd_pr__nfet_01v8[capbd]
print @m.x5a.msky130_fd_pr__pfet_01v8_hvt[qd] @m.x5a.msky130_fd_pr__pfet_01v8_hvt[cdd] @m.x5a.msky130_fd_pr__pfet_01v8_hvt[cgdo] @m.x5a.msky130_fd_pr__pfet_01v8_hvt[capbd]
.endc
.end
