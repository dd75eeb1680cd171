* KLARA idle drain by part: one channel's blocks on their own ammeters, range H, ff_hot

* output ramped to vdd so the bias starts as in use; each part on its own meter
vsupply out 0 pwl(0 0 1m {vdd})
vmeter_bias out rail_bias 0
vmeter_hscomp out rail_hscomp 0
vmeter_hsbuf out rail_hsbuf 0
vmeter_lscomp out rail_lscomp 0
vmeter_lsbuf out rail_lsbuf 0
vmeter_in in 0 0
rrange range out 100k

xbias rail_bias nbias pbias 0 klara_bias
xhscomp in rail_hscomp range nbias 0 on_n gate klara_hscomp
xhsbuf on_n gate rail_hsbuf pbias 0 klara_hsbuf
xlscomp in rail_lscomp pbias 0 on_ls klara_lscomp
xlsbuf on_ls gate_ls rail_lsbuf 0 klara_lsbuf
xpswitch in out gate well klara_pswitch
xwellsel in out well klara_wellsel
xgatehold in out gate nbias 0 klara_gatehold
xnswitch in gate_ls 0 klara_nswitch
xlowhold in out gate_ls 0 klara_lowhold

* the other three channels' comparators load the bias lines
xhscomp2 0 rail_hscomp range nbias 0 on_n2 out klara_hscomp
xhscomp3 0 rail_hscomp range nbias 0 on_n3 out klara_hscomp
xhscomp4 0 rail_hscomp range nbias 0 on_n4 out klara_hscomp
xlscomp2 0 rail_lscomp pbias 0 on_ls2 klara_lscomp
xlscomp3 0 rail_lscomp pbias 0 on_ls3 klara_lscomp
xlscomp4 0 rail_lscomp pbias 0 on_ls4 klara_lscomp

.control
set num_threads=1
save i(vsupply) i(vmeter_bias) i(vmeter_hscomp) i(vmeter_hsbuf) i(vmeter_lscomp) i(vmeter_lsbuf)
tran 10u 12m
meas tran bias avg i(vmeter_bias) from=10m to=12m
meas tran hscomp avg i(vmeter_hscomp) from=10m to=12m
meas tran hsbuf avg i(vmeter_hsbuf) from=10m to=12m
meas tran lscomp avg i(vmeter_lscomp) from=10m to=12m
meas tran lsbuf avg i(vmeter_lsbuf) from=10m to=12m
meas tran total avg i(vsupply) from=10m to=12m
* per channel, four of each; the rest of the total is switch, well and junction leakage
let bias_na = bias * 1e9
let hscomp_na = hscomp * 1e9
let hsbuf_na = 4 * hsbuf * 1e9
let lscomp_na = lscomp * 1e9
let lsbuf_na = 4 * lsbuf * 1e9
let leakage_na = 4 * (-total - bias - hscomp - hsbuf - lscomp - lsbuf) * 1e9
echo "parts_bias_na = $&bias_na"
echo "parts_hscomp_na = $&hscomp_na"
echo "parts_hsbuf_na = $&hsbuf_na"
echo "parts_lscomp_na = $&lscomp_na"
echo "parts_lsbuf_na = $&lsbuf_na"
echo "parts_leakage_na = $&leakage_na"
.endc
.end
