* KLARA rectifier channel

.subckt klara_channel in out vctl range nbias pbias gnd

* high side
xpswitch in out gate well klara_pswitch
xwellsel in out well klara_wellsel
xhscomp in vctl range nbias gnd on_n klara_hscomp
xhsbuf on_n gate vctl gnd klara_hsbuf
xgatehold in out gate gnd klara_gatehold

* low side
xnswitch in gate_ls gnd klara_nswitch
xlscomp in vctl pbias gnd on_ls klara_lscomp
xlsbuf on_ls gate_ls vctl gnd klara_lsbuf

* wire loads, estimated for a 60 x 80 um channel
* gate: 30 finger stubs and a 60 um met1 spine
cwire_gate gate gnd 40f
* gate_ls: 6 finger stubs and 30 um of met1
cwire_gate_ls gate_ls gnd 15f
* well: 80 um of met1 from the selector to the switch taps
cwire_well well gnd 10f
* in: pad strap and 80 um of wide met2 to the sense device
cwire_in in gnd 60f
* out: 80 um of wide met2 along the switch
cwire_out out gnd 60f
.ends klara_channel
