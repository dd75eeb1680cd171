* KLARA shared nano-amp bias
.subckt klara_bias vctl nbias pbias gnd

* pbias diode, 3/4 Ib
* One unit source with three in parallel on its drain side is 3/4 of a unit, so pbias
* is the gate voltage of a unit source at Ib. The three keep the drain voltage off the
* unit (self-cascode against DIBL).
xpbias_unit pbias_mid pbias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xpbias_shield pbias pbias pbias_mid vctl sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 m=3 ad=24 as=24 pd=81.2 ps=81.2

* sink under the pbias diode, 3/4 unit
* Its drain sits at vctl - Vsg(pbias), 0.12 V at ss, 0 C and 0.95 V, five Ut and still saturated.
xsink_unit sink_mid nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=3 as=3 pd=11.2 ps=11.2
xsink_shield pbias nbias sink_mid gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 m=3 ad=3 as=3 pd=11.2 ps=11.2

* degeneration, 19.9 MOhm for Ib = 5 nA at tt and 4 V
* A MOS-only reference needs a gate in moderate inversion, near 0.9 V at tt, more than
* vfloor leaves, so the resistor is poly. ngspice drops this resistor's temperature
* coefficient, so its effective length (l less 0.0592 um) is scaled by the corner's xpo_tc,
* the body's resistance at temperature over its value at 25 C. Drawn l is 2700 um.
xresistor vctl degenerated gnd sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+(2700-0.0592)*xpo_tc}

* wide pmos, three pbias composites
* Three times the diode's size at 2/3 of its current, a ratio of 4.5 (Ut ln 4.5 on the
* resistor in weak inversion).
xwide_unit wide_mid pbias degenerated vctl sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 m=3 ad=24 as=24 pd=81.2 ps=81.2
xwide_shield nbias pbias wide_mid vctl sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 m=9 ad=24 as=24 pd=81.2 ps=81.2

* nbias diode, two unit sinks in series at Ib/2
xnbias_bottom nbias_mid nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=3 as=3 pd=11.2 ps=11.2
xnbias_top nbias nbias nbias_mid gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=3 as=3 pd=11.2 ps=11.2

* start-up
* While vctl rises, the capacitor lifts dead and the kick pulls down pbias, the line that
* the gates of the comparators' sources hold up. Once nbias runs, a unit sink clamps dead
* to ground and only the kick's leakage flows (20 pA at ff, 70 C). The kick is 4/1 so that
* it still acts at ss, 0 C while dead lags vctl on a slow ramp, and the unit sink keeps dead
* within 25 mV of ground while vctl rises at 10 V/ms.
xhold vctl dead sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdetect dead nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=3 as=3 pd=11.2 ps=11.2
xkick pbias dead gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2

.ends klara_bias
