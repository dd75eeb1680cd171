* klara_channel, extracted
.subckt klara_channel in out vctl range nbias pbias gnd
X0 in gate_ls gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=6
X1 in gate out well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=30
C0 gate gnd 1.2e-15
.ends
.subckt klara_bias vctl nbias pbias gnd
xresistor vctl degenerated gnd sky130_fd_pr__res_xhigh_po_0p35 l=2700
.ends klara_bias
