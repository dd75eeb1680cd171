* KLARA low-side gate buffer

.subckt klara_lsbuf on_ls gate_ls vctl gnd

* first stage, two skewed inverters: pull_up releases the final PMOS late,
* pull_down releases the final NMOS early, so the final stage never crowbars
xup_p pull_up on_ls vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xup_n1 pull_up on_ls up_stack gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
+ ad=0.25 as=0.25 pd=2 ps=2
xup_n2 up_stack on_ls gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
+ ad=0.25 as=0.25 pd=2 ps=2
xdown_p1 pull_down on_ls down_stack vctl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ ad=0.25 as=0.25 pd=2 ps=2
xdown_p2 down_stack on_ls vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ ad=0.25 as=0.25 pd=2 ps=2
xdown_n pull_down on_ls gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* final stage into 0.15 pF of switch gate
xfinal_p gate_ls pull_up vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
+ ad=3.6 as=3.6 pd=13.2 ps=13.2
xfinal_n gate_ls pull_down gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
+ ad=1.8 as=1.8 pd=7.2 ps=7.2
.ends klara_lsbuf
