* KLARA comparator switch-on and switch-off points, one channel's control at each range

* output held at vdd (range H) and vpk_l (range L), ramped so the bias starts as in use
vsupply_h out_h 0 pwl(0 0 0.5m {vdd})
vmeter_h out_h vctl_h 0
vsupply_l out_l 0 pwl(0 0 0.5m {vpk_l})
vmeter_l out_l vctl_l 0
rrange_h range_h vctl_h 100k
rrange_l range_l 0 100k

* half-rail references for the gate thresholds
rhalf_top_h out_h half_h 1meg
rhalf_bottom_h half_h 0 1meg
rhalf_top_l out_l half_l 1meg
rhalf_bottom_l half_l 0 1meg

* input: 0.2 mV/us up and down through each point, from a 10 kOhm source
vramp_h ramp_h 0 pwl(0 {vdd-0.06} 1m {vdd-0.06} 1.8m {vdd+0.1} 2.6m {vdd-0.06}
+ 2.7m 0.06 3.5m -0.1 4.3m 0.06)
rsource_h ramp_h in_h 10k
vramp_l ramp_l 0 pwl(0 {vpk_l-0.06} 1m {vpk_l-0.06} 1.8m {vpk_l+0.1} 2.6m {vpk_l-0.06}
+ 2.7m 0.06 3.5m -0.1 4.3m 0.06)
rsource_l ramp_l in_l 10k

* range H: comparators and buffers with their switches as loads; the switch
* channels are tied to fixed nets so that they do not short the ramp
xbias_h vctl_h nbias_h pbias_h 0 klara_bias
xhscomp_h in_h vctl_h range_h nbias_h 0 on_n_h gate_h klara_hscomp
xhsbuf_h on_n_h gate_h vctl_h pbias_h 0 klara_hsbuf
xpswitch_h out_h out_h gate_h out_h klara_pswitch
cwire_gate_h gate_h 0 40f
xlscomp_h in_h vctl_h pbias_h 0 on_ls_h klara_lscomp
xlsbuf_h on_ls_h gate_ls_h vctl_h 0 klara_lsbuf
xnswitch_h 0 gate_ls_h 0 klara_nswitch
cwire_gate_ls_h gate_ls_h 0 15f

* range L
xbias_l vctl_l nbias_l pbias_l 0 klara_bias
xhscomp_l in_l vctl_l range_l nbias_l 0 on_n_l gate_l klara_hscomp
xhsbuf_l on_n_l gate_l vctl_l pbias_l 0 klara_hsbuf
xpswitch_l out_l out_l gate_l out_l klara_pswitch
cwire_gate_l gate_l 0 40f
xlscomp_l in_l vctl_l pbias_l 0 on_ls_l klara_lscomp
xlsbuf_l on_ls_l gate_ls_l vctl_l 0 klara_lsbuf
xnswitch_l 0 gate_ls_l 0 klara_nswitch
cwire_gate_ls_l gate_ls_l 0 15f

.control
set num_threads=1
save in_h out_h gate_h half_h gate_ls_h in_l out_l gate_l half_l gate_ls_l
tran 1u 4.3m
let hs_h_diff = (v(in_h) - v(out_h)) * 1000
let hs_l_diff = (v(in_l) - v(out_l)) * 1000
let ls_h_in = v(in_h) * 1000
let ls_l_in = v(in_l) * 1000

* high side: gate falls to switch on, rises to switch off
meas tran hs_h_on find hs_h_diff when v(gate_h)=v(half_h) fall=1 td=1m
meas tran hs_h_off find hs_h_diff when v(gate_h)=v(half_h) rise=1 td=1m
meas tran hs_l_on find hs_l_diff when v(gate_l)=v(half_l) fall=1 td=1m
meas tran hs_l_off find hs_l_diff when v(gate_l)=v(half_l) rise=1 td=1m

* low side: gate rises to switch on, falls to switch off
meas tran ls_h_on find ls_h_in when v(gate_ls_h)=v(half_h) rise=1 td=2.6m
meas tran ls_h_off find ls_h_in when v(gate_ls_h)=v(half_h) fall=1 td=2.6m
meas tran ls_l_on find ls_l_in when v(gate_ls_l)=v(half_l) rise=1 td=2.6m
meas tran ls_l_off find ls_l_in when v(gate_ls_l)=v(half_l) fall=1 td=2.6m

echo "hs_h_mv = $&hs_h_on"
echo "hs_l_mv = $&hs_l_on"
echo "ls_h_mv = $&ls_h_on"
echo "ls_l_mv = $&ls_l_on"
echo "hs_h_off_mv = $&hs_h_off"
echo "hs_l_off_mv = $&hs_l_off"
echo "ls_h_off_mv = $&ls_h_off"
echo "ls_l_off_mv = $&ls_l_off"
.endc
.end
