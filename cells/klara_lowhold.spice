* KLARA start-up level of the low-side gate

* Until the buffer has a rail, gate_ls follows in through the switch's overlap, and the
* substrate diode clamps the negative half near -0.6 V, which costs the swing that a passive
* start needs. The store takes charge from in while in is a PMOS threshold above out, which
* happens only before the control runs, is clipped under an NMOS threshold, and holds gate_ls
* there through 20 MOhm, so the switch conducts from a little below ground and stays off
* above it. Once the buffer drives gate_ls, the store only follows it through the resistor.
.subckt klara_lowhold in out gate_ls gnd
xcharge store out in out sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
* 0.5 pF against the switch's 0.15 pF of gate
xstore store gnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* W/L 8, so the switch's 120 passes under 1 uA in the positive half at the clip
xclip store store gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
* Only its size matters, so its body is not scaled by the corner's xpo_tc as the bias
* resistor's is: the layout match sizes devices from the netlists alone and cannot read it.
xlevel store gate_ls gnd sky130_fd_pr__res_xhigh_po_0p35 l=2700
.ends klara_lowhold
