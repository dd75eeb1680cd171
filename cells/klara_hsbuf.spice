* KLARA high-side gate buffer

.subckt klara_hsbuf on_n gate vctl pbias gnd

* first stage, two skewed inverters: pull_up releases the final PMOS late,
* pull_down releases the final NMOS early, so the final stage never crowbars
xup_p pull_up on_n vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
* Stacks of 8 um: this path opens the switch and sets a third of range L's closure
* at a 1.2 V rail and ss, 0 C, while the 20 um stacks and the on_n load of their gates
* held that closure past 20 us. Shorter than 8 um, the first stage's crowbar at range H
* and the switch-on delay at a 1.0 V rail both grow.
xup_n1 pull_up on_n up_stack gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8
+ ad=0.25 as=0.25 pd=2 ps=2
xup_n2 up_stack on_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8
+ ad=0.25 as=0.25 pd=2 ps=2
xdown_p1 pull_down on_n down_stack vctl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
+ ad=0.25 as=0.25 pd=2 ps=2
xdown_p2 down_stack on_n vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
+ ad=0.25 as=0.25 pd=2 ps=2
xdown_n pull_down on_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* switch-on boost, eight bias units while on_n is low
* Near a 1.0 V rail the l=8 stack sits under its threshold and took about 60 us to lift
* pull_down, so a window's first closure came 150 mV past the output at ss, 0 C, and range L
* held no peak under 1.14 V there. This path is bounded by the bias at every rail, so range H's
* crowbar hardly moves.
xboost_source boost_mid pbias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 m=8
+ ad=24 as=24 pd=81.2 ps=81.2
xboost_switch pull_down on_n boost_mid vctl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* input latch: once the slow rising edge of on_n has released the final NMOS,
* this PMOS lifts on_n to the rail, so the first stage crowbars only briefly
* weak enough (about 1 uA) that the gain stage still pulls on_n down at switch-on
xlatch1 on_n pull_down latch_stack vctl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
+ ad=0.25 as=0.25 pd=2 ps=2
xlatch2 latch_stack pull_down vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
+ ad=0.25 as=0.25 pd=2 ps=2

* final stage into 0.6 pF of power gate
xfinal_p gate pull_up vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
+ ad=3.6 as=3.6 pd=13.2 ps=13.2
xfinal_n gate pull_down gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
+ ad=1.8 as=1.8 pd=7.2 ps=7.2
.ends klara_hsbuf
