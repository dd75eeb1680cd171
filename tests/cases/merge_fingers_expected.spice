* block: parallel fingers merged, shorted dummies dropped
.subckt block in out vdd gnd
X0 out in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=3 ad=0.29 as=0.145 pd=2.58 ps=1.29
X2 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=3 ad=0.4 as=0.4 pd=3.1 ps=3.1
* dropped shorted dummy X5 (sky130_fd_pr__nfet_g5v0d10v5): drain, source and gate on gnd, body on gnd
* dropped shorted dummy X6 (sky130_fd_pr__pfet_g5v0d10v5): drain, source and gate on vdd, body on vdd
X7 mid out gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X8 mid in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
X9 out in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dropped shorted dummy X10 (sky130_fd_pr__nfet_g5v0d10v5): drain and source on mid, gate tied off to body gnd
X11 mid in mid gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X12 out gnd sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 in out 1.5e-15
Cw1 out gnd 2.25e-16
C2 mid gnd 3f
R0 out out2 12.5
.ends block
