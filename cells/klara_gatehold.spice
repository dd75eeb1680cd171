* KLARA start-up hold of the power gate

* While out is low the gate buffer has no supply, and the power gate follows
* in through 0.6 pF of Cgs, which keeps the switch off at start-up. This
* inverter, powered from in, grounds the gate until out passes an NMOS threshold.
.subckt klara_gatehold in out gate gnd
* hold node: high while in is a PMOS threshold above out
xsense_p hold out in in sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
* weak, so that in wins until out nears a threshold
xsense_n hold out gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.25 as=0.25 pd=2 ps=2
* Cgs feeds only a few nA into the gate
xclamp gate hold gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2 pd=5.2 ps=5.2
.ends klara_gatehold
