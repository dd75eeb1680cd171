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
* 2700 um in all, drawn as 45 segments of 60 um in series; ngspice drops this
* resistor's temperature coefficient, so each body is scaled by xpo_tc
xlevel1 store level1 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel2 level1 level2 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel3 level2 level3 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel4 level3 level4 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel5 level4 level5 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel6 level5 level6 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel7 level6 level7 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel8 level7 level8 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel9 level8 level9 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel10 level9 level10 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel11 level10 level11 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel12 level11 level12 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel13 level12 level13 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel14 level13 level14 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel15 level14 level15 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel16 level15 level16 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel17 level16 level17 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel18 level17 level18 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel19 level18 level19 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel20 level19 level20 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel21 level20 level21 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel22 level21 level22 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel23 level22 level23 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel24 level23 level24 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel25 level24 level25 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel26 level25 level26 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel27 level26 level27 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel28 level27 level28 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel29 level28 level29 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel30 level29 level30 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel31 level30 level31 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel32 level31 level32 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel33 level32 level33 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel34 level33 level34 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel35 level34 level35 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel36 level35 level36 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel37 level36 level37 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel38 level37 level38 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel39 level38 level39 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel40 level39 level40 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel41 level40 level41 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel42 level41 level42 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel43 level42 level43 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel44 level43 level44 gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
xlevel45 level44 gate_ls gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(60-0.0592)*xpo_tc}
.ends klara_lowhold
