* KLARA low-side NMOS active diode

.subckt klara_nswitch in gate_ls gnd
* 6 fingers of 10 um: about 30 Ohm at 4 V drive, 0.15 pF of gate
xswitch in gate_ls gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6
+ ad=21 as=21 pd=16.8 ps=16.8
.ends klara_nswitch
