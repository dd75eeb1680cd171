* output and control rail held at the rail, ramped so the bias starts as in use
vsupply out 0 pwl(0 0 0.5m {rail})
vmeter out vctl 0
erange strap 0 vctl 0 {range_gain}
rrange strap range 100k

* input: 0.2 mV/us up and down through each point, from a 10 kOhm source
vramp ramp 0 pwl(0 0 0.5m {rail-0.06} 1m {rail-0.06} 1.8m {rail+0.1} 2.6m {rail-0.06}
+ 2.7m 0.06 3.5m -0.1 4.3m 0.06)
rsource ramp in 10k

* comparators and buffers with their switches as loads; the switch channels are tied
* to fixed nets so that they do not short the ramp
xbias vctl nbias pbias 0 klara_bias
xhscomp in vctl range nbias 0 on_n gate klara_hscomp
xhsbuf on_n gate vctl pbias 0 klara_hsbuf
xpswitch out out gate out klara_pswitch
cwire_gate gate 0 40f
xlscomp in vctl pbias 0 on_ls klara_lscomp
xlsbuf on_ls gate_ls vctl 0 klara_lsbuf
xnswitch 0 gate_ls 0 klara_nswitch
cwire_gate_ls gate_ls 0 15f

.tran 1u 4.3m

.control
set num_threads=1
save in out gate gate_ls
run
set wr_singlescale
set wr_vecnames
wrdata off_points.data v(in) v(out) v(gate) v(gate_ls)
.endc
