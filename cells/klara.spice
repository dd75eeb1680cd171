* KLARA four-phase active rectifier

.subckt klara in1 in2 in3 in4 out vctl range gnd
xbias vctl nbias pbias gnd klara_bias
xchannel1 in1 out vctl range nbias pbias gnd klara_channel
xchannel2 in2 out vctl range nbias pbias gnd klara_channel
xchannel3 in3 out vctl range nbias pbias gnd klara_channel
xchannel4 in4 out vctl range nbias pbias gnd klara_channel

* bias lines run past all four channels
cwire_nbias nbias gnd 100f
cwire_pbias pbias gnd 100f
.ends klara
