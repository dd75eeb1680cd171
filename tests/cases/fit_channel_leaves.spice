* klara_channel from its leaves
.subckt klara_channel in out vctl range nbias pbias gnd
xpswitch in out gate well klara_pswitch
xnswitch in gate_ls gnd klara_nswitch
.ends klara_channel
.subckt klara_pswitch in out gate well
xswitch out gate in well sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=30
.ends klara_pswitch
