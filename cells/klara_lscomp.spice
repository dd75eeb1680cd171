* KLARA low-side comparator: common-gate stage and inverting gain stage

.subckt klara_lscomp in vctl pbias gnd on_ls

* common-gate pair, 100 um2 each, one finger each, for a 3-sigma spread well inside 40 mV
xreplica gate_cg gate_cg gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
+ ad=6 as=6 pd=21.2 ps=21.2
xsense sense gate_cg in gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
+ ad=6 as=6 pd=21.2 ps=21.2

* source pair, 1 : 1.38, each a wide unit at l=1 under a short shield of a quarter of its
* width, so the unit sees about 0.1 V and mirrors pbias whatever the rail. A bare l=1 source
* gains about 14% a volt of drain voltage: the replica's rose with the rail, the idle sense
* node fell 1.1 V under vctl at 5 V and the gain stage conducted (525 nA at tt).
* One wide finger each: narrow fingers mirror pbias with up to twice the current.
* Sized for the drain row's share; the point sits near -26 mV at range H and -21 mV at range L.
xsource_replica replica_mid pbias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=34 l=1
+ ad=20.4 as=20.4 pd=69.2 ps=69.2
xshield_replica gate_cg pbias replica_mid vctl sky130_fd_pr__pfet_g5v0d10v5 w=8.5 l=0.5
+ ad=5.1 as=5.1 pd=18.2 ps=18.2
xsource_sense sense_mid pbias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=47 l=1
+ ad=28.2 as=28.2 pd=95.2 ps=95.2
* small, since its drain loads the sense node
xshield_sense sense pbias sense_mid vctl sky130_fd_pr__pfet_g5v0d10v5 w=11.75 l=0.5
+ ad=7.05 as=7.05 pd=24.7 ps=24.7

* sense node load: minimum on-time as the node climbs back to the gain-stage threshold;
* a larger load slows the switch-on edge and moves the point away from zero
xdelay sense gnd sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* gain stage, pull-up starved to a few tens of nA: it sees the slow sense edge, and
* with no bias it cannot lift on_ls, so the low-side switch rests off
xpull_limit pull pbias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 m=4
+ ad=15 as=15 pd=51.2 ps=51.2
xgain_p on_ls sense pull vctl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xgain_n on_ls sense gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
.ends klara_lscomp
