* KLARA high-side comparator: common-gate stage and inverting gain stage

.subckt klara_hscomp in vctl range nbias gnd on_n

* common-gate pair, 100 um2 each: the sign-off holds the mean plus 3 sigma to 40 mV
xreplica gate_cg gate_cg vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5
+ ad=12 as=12 pd=41.2 ps=41.2
xsense sense gate_cg in in sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5
+ ad=12 as=12 pd=41.2 ps=41.2

* sink pair at half the unit current, 200 um2 each; 1 : 1.15 leaves the sense node a net
* discharge at zero input, which ends each closure; the point at a 0.2 mV/us ramp is about
* +32 mV, of which the node's charging delay is several mV
xsink_replica gate_cg nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20
+ ad=6 as=6 pd=21.2 ps=21.2
xsink_sense sense nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=11.5 l=20
+ ad=6.9 as=6.9 pd=24.2 ps=24.2

* range H legs double the current; 1 : 1.72 overall holds the point near +30 mV
* against the larger drain-voltage effect at range H
xleg_replica gate_cg nbias leg_replica gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20
+ ad=6 as=6 pd=21.2 ps=21.2
xrange_replica leg_replica range gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xleg_sense sense nbias leg_sense gnd sky130_fd_pr__nfet_g5v0d10v5 w=23 l=20
+ ad=13.8 as=13.8 pd=47.2 ps=47.2
xrange_sense leg_sense range gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* local PMOS bias, 0.5 nA, for the starved pull-up
xconvert_sink pull_bias nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xconvert_diode pull_bias pull_bias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* range L turn-off leg: a unit sink on the sense node while the switch is on and
* RANGE is low. At range L the node's swing from vctl down to the gain stage's trip
* point would otherwise set how long the last closure outlasts the current's zero.
xon_low_p1 on_low_stack on_n vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xon_low_p2 on_low range on_low_stack vctl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xon_low_n1 on_low on_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
+ ad=0.25 as=0.25 pd=2 ps=2
xon_low_n2 on_low range gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
+ ad=0.25 as=0.25 pd=2 ps=2
xon_switch sense on_low on_sink gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xon_sink on_sink nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
+ ad=3 as=3 pd=11.2 ps=11.2

* sense node load: minimum on-time as the node falls back to the gain-stage threshold;
* more load adds charging delay to the switch-on point
xdelay sense gnd sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* gain stage, pull-up starved to 100 nA: it sees the slow sense edge, and
* with no bias it cannot lift on_n, so the power switch rests on at start-up
xpull_limit pull pull_bias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
+ ad=60 as=60 pd=121.2 ps=121.2
xgain_p on_n sense pull vctl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xgain_n on_n sense gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
.ends klara_hscomp
