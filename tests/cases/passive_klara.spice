* Passive stand-in for klara and klara_channel, for runner tests only
* Each switch is a diode-connected kit device, so the gate nets exist but never drive a switch on.

.subckt klara_channel in out vctl range nbias pbias gnd
* high side: PMOS diode from in to out, gate resting at out (off)
xhigh in gate out out sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=60 as=60 pd=201.2 ps=201.2
rgate gate out 1k

* low side: NMOS diode from gnd to in, gate resting at gnd (off)
xlow gnd gate_ls in gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2
rgate_ls gate_ls gnd 1k
.ends klara_channel

.subckt klara in1 in2 in3 in4 out vctl range gnd
xchannel1 in1 out vctl range nbias pbias gnd klara_channel
xchannel2 in2 out vctl range nbias pbias gnd klara_channel
xchannel3 in3 out vctl range nbias pbias gnd klara_channel
xchannel4 in4 out vctl range nbias pbias gnd klara_channel

* bias stand-in: two diode branches from vctl, a known draw on the control ammeter
rnbias vctl nbias 10meg
xnbias nbias nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpbias pbias pbias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
rpbias pbias gnd 10meg
.ends klara
