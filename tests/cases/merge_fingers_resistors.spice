* block, extracted by Magic: a serpentine of three res_xhigh_po segments, a high_po
* resistor and a MIM
.subckt block a b gnd
X0 a mid1 gnd sky130_fd_pr__res_xhigh_po_0p35 l=60
X1 mid1 mid2 gnd sky130_fd_pr__res_xhigh_po_0p35 l=60
X2 mid2 b gnd sky130_fd_pr__res_xhigh_po_0p35 l=67.5
X3 a gnd gnd sky130_fd_pr__res_high_po_0p35 l=12
X4 b gnd sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X5 b a gnd gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1.2 pd=4.6 as=1.2 ps=4.6 w=4 l=0.5
Cw0 mid1 gnd 2.5e-16
.ends block
