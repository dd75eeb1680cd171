* block, extracted by Magic, cut short in a device line
.subckt block in out vdd gnd
X0 out in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.5
X1 gnd in out gnd sky130_fd_pr__nfet_g5v0d1
Cw0 in out 1.5e-15
.ends block
