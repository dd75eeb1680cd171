* block, extracted by Magic: fingers, a swapped pair, dummies, capacitors
.subckt block in out vdd gnd
X0 out in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.5
X1 gnd in out gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5
X2 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.6 pd=4.7 as=0.3 ps=2.3 w=2 l=0.5
X3 vdd in out vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.5
X4 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.3 pd=2.3 as=0.6 ps=4.7 w=2 l=0.5
X5 gnd gnd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X6 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=0.5
X7 mid out gnd gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X8 mid in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X9 out in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X10 mid gnd mid gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X11 mid in mid gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X12 out gnd sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X13 out in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.145 ps=1.29
+ w=1 l=0.5
X14 mid in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1 m=2
Cw0 in out 1.5e-15
Cw1 out gnd 2.25e-16
C2 mid gnd 3f
R0 out out2 12.5
.ends block
