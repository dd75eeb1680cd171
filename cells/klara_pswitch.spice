* KLARA power PMOS pass switch

.subckt klara_pswitch in out gate well
* 30 fingers of 10 um: about 19 Ohm at 4 V drive, 0.6 pF of gate
* junctions: 15.5 shared diffusions of 10 x 0.6 um per side (estimate)
xswitch out gate in well sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=30
+ ad=93 as=93 pd=48.6 ps=48.6
.ends klara_pswitch
