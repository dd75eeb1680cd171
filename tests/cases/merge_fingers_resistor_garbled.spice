* block, extracted by Magic, with a resistor's length garbled
.subckt block a b gnd
X0 a mid1 gnd sky130_fd_pr__res_xhigh_po_0p35 l=60
X1 mid1 b gnd sky130_fd_pr__res_xhigh_po_0p35 l=6o
X2 b a gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends block
