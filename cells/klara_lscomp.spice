* KLARA low-side comparator: common-gate stage and inverting gain stage

.subckt klara_lscomp in vctl pbias gnd on_ls

* common-gate pair, 100 um2 each, one finger each, for a 3-sigma spread well inside 40 mV
xreplica gate_cg gate_cg gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
+ ad=6 as=6 pd=21.2 ps=21.2
xsense sense gate_cg in gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
+ ad=6 as=6 pd=21.2 ps=21.2

* source pair at 0.56 of the unit current; 1 : 1.42 puts the point near -25 mV.
* One wide finger each: narrow fingers mirror pbias with up to twice the current.
* Less current than this leaves the idle sense node off the rail at ff, 70 C.
xsource_replica gate_cg pbias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=1
+ ad=13.5 as=13.5 pd=46.2 ps=46.2
xsource_sense sense pbias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1
+ ad=19.2 as=19.2 pd=65.2 ps=65.2

* sense node load: minimum on-time as the node climbs back to the gain-stage threshold;
* a larger load slows the switch-on edge and moves the point away from zero
xdelay sense gnd sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* gain stage, pull-up starved to a few tens of nA: it sees the slow sense edge, and
* with no bias it cannot lift on_ls, so the low-side switch rests off
xpull_limit pull pbias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 m=4
+ ad=15 as=15 pd=51.2 ps=51.2
* long, since the idle sense node can sit 0.7 V under vctl at ff, 70 C
xgain_p on_ls sense pull vctl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xgain_n on_ls sense gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
.ends klara_lscomp
