* KLARA rectifier channel

.subckt klara_channel in out vctl range nbias pbias gnd

* high side
xpswitch in out gate well klara_pswitch
xwellsel in out well klara_wellsel
xhscomp in vctl range nbias gnd on_n gate klara_hscomp
xhsbuf on_n gate vctl pbias gnd klara_hsbuf
xgatehold in out gate nbias gnd klara_gatehold

* low side
xnswitch in gate_ls gnd klara_nswitch
xlowhold in out gate_ls gnd klara_lowhold
xlscomp in vctl pbias gnd on_ls klara_lscomp
xlsbuf on_ls gate_ls vctl gnd klara_lsbuf

.ends klara_channel
