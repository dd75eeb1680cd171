* KLARA high-side comparator: common-gate stage and inverting gain stage

.subckt klara_hscomp in vctl range nbias gnd on_n gate

* common-gate pair, 100 um2 each, one finger each in a well of its own. A pair written
* with m shares one mismatch draw sized for a single finger, so it stays one finger.
xreplica gate_cg gate_cg vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5
+ ad=12 as=12 pd=41.2 ps=41.2
xsense sense gate_cg in in sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5
+ ad=12 as=12 pd=41.2 ps=41.2

* sink set in units of 5/20 um, the nbias diode's finger width, since narrower fingers
* shift both the current and its mismatch. The base pair is 1 : 1; at range L the boost
* below sets the point.
xsink_replica gate_cg nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 m=2
+ ad=3 as=3 pd=11.2 ps=11.2
xsink_sense sense nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 m=2
+ ad=3 as=3 pd=11.2 ps=11.2

* range H legs double the current; 1 : 1.5 overall leaves a net discharge of half the
* replica current at zero input, which ends each closure at range H
xleg_replica gate_cg nbias leg_replica gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 m=2
+ ad=3 as=3 pd=11.2 ps=11.2
xrange_replica leg_replica range gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xleg_sense sense nbias leg_sense gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 m=4
+ ad=3 as=3 pd=11.2 ps=11.2
xrange_sense leg_sense range gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* local PMOS bias, 0.5 nA, for the starved pull-up
xconvert_sink pull_bias nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xconvert_diode pull_bias pull_bias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* turn-off leg: a quarter bias unit (5/20) of sink on the sense node while the power
* gate is low, at both ranges. Without it, the node's fall from vctl to the gain stage's
* trip point sets how long a closure outlasts the current's zero, which grows with the
* rail (2.45% reverse charge at a 5 V peak at ss, 0 C). It follows the power gate, not
* on_n, so it engages only once the switch is on and does not move the switch-on point.
xon_low_p on_low gate vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xon_low_n on_low gate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
+ ad=0.25 as=0.25 pd=2 ps=2
xon_switch sense on_low on_sink gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xon_sink on_sink nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
+ ad=3 as=3 pd=11.2 ps=11.2

* sense node load: minimum on-time as the node falls back to the gain-stage threshold.
* The drawn node carries about 20 fF of wiring besides this, and with a 4 x 4 um MIM the
* extracted channel's last closure at range H outlasted the current's zero (2.8% reverse).
xdelay sense gnd sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* gain stage, pull-up starved to 100 nA: it sees the slow sense edge, and
* with no bias it cannot lift on_n, so the power switch rests on at start-up.
* A gain PMOS of 1/0.5 shortened range L's closure at ss, 0 C by 3 us, but it raised
* range H's trip point and let range H close after the current's zero at tt (0.75%).
xpull_limit pull pull_bias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=10
+ ad=6 as=6 pd=21.2 ps=21.2
xgain_p on_n sense pull vctl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xgain_n on_n sense gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* range L boost: while the input is above an NMOS threshold at range L, a second sink
* pair of W/L 4 and 5 stands beside the base pair's 0.5 each, and W/L 4 beside the
* turn-off leg's 0.25. Range L's comparator otherwise runs on a few nA, so a closure lasted
* 60 us past the current's zero at a 1.2 V rail, ss, 0 C, and it tripped up to 70 us
* late near the electrode's peak. The boost is off with the input at ground, so the
* idle drain is unchanged, and it switches on and off far from the switch-on point.
* The pair is 8 : 10, which puts range L's static point at about +8 mV.
xboost_replica gate_cg nbias replica_tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
+ ad=4.8 as=4.8 pd=17.2 ps=17.2
xboost_sense sense nbias sense_tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
+ ad=6 as=6 pd=21.2 ps=21.2
xboost_leg on_sink nbias leg_tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.25
+ ad=3 as=3 pd=11.2 ps=11.2

* Each boost sink has its own switches. Sharing one source node, the switched-off sinks
* joined gate_cg, sense and on_sink through their channels, which lifted the idle sense
* node into the gain stage (118.5 nA of idle drain at ff, 70 C).
xreplica_enable replica_tail in replica_select gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xreplica_range replica_select range_low gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xsense_enable sense_tail in sense_select gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xsense_range sense_select range_low gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xleg_enable leg_tail in leg_select gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xleg_range leg_select range_low gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* range inverter
xrange_p range_low range vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
xrange_n range_low range gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
.ends klara_hscomp
