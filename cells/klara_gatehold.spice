* KLARA start-up hold of the power gate

* While out is low the gate buffer has no supply, and the power gate follows
* in through 0.6 pF of Cgs, which keeps the switch off at start-up. This
* inverter, powered from in, grounds the gate until out passes an NMOS threshold,
* and a second clamp holds it there until the bias runs.
.subckt klara_gatehold in out gate nbias gnd
* hold node: high while in is a PMOS threshold above out
xsense_p hold out in in sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
* weak, so that in wins until out nears a threshold
xsense_n hold out gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.25 as=0.25 pd=2 ps=2
* Cgs feeds only a few nA into the gate
xclamp gate hold gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2 pd=5.2 ps=5.2

* hold until the bias runs
* Between an NMOS threshold and the floor the comparators half work and lift the gate while
* in is high, and the output stalls near 0.65 V at ss, 0 C. The capacitor keeps detect with
* out while the bias is off, so this clamp holds the gate low; once nbias runs, a bias unit
* sink empties detect and only its leakage is left.
xrise out detect sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdetect detect nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
+ ad=3 as=3 pd=11.2 ps=11.2
xclamp_bias gate detect gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
.ends klara_gatehold
