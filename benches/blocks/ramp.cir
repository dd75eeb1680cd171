* output and control rail held at the rail, ramped so the bias starts as in use
vsupply out 0 pwl(0 0 0.5m {rail})
vmeter out vctl 0
erange strap 0 vctl 0 {range_gain}
rrange strap range 100k

* input: held at the first level while the bias starts, then a ramp at the slope from a
* 10 kOhm source; the point is read on the source side, since in falls as the switch closes
vramp ramp 0 pwl(0 0 0.5m {ramp_from} {start} {ramp_from} {start+abs(ramp_to-ramp_from)/slope} {ramp_to})
rsource ramp in 10k
xbias vctl nbias pbias 0 klara_bias
xchannel in out vctl range nbias pbias 0 klara_channel

* time step at most a tick from the start of the ramp
vtick tick 0 pwl(0 0 {tick} 1 {2*tick} 0) td={start} r=0
rtick tick 0 1meg

* the run stops once the gate of the side under test has crossed half the rail
vblank blank 0 pwl(0 10 {start} 10 {start+1n} 0)
bflag flag 0 v = {high}*v(xchannel.gate) + (1-{high})*({rail}-v(xchannel.gate_ls)) + v(blank)

.option reltol=1e-4
.tran 20u {start+abs(ramp_to-ramp_from)/slope} 0 20u

.control
set num_threads=1
save v(ramp) v(out) v(xchannel.gate) v(xchannel.gate_ls) v(flag)
stop when v(flag) < $&half
run
set wr_singlescale
set wr_vecnames
wrdata ramp.data v(ramp) v(out) v(xchannel.gate) v(xchannel.gate_ls)
.endc
