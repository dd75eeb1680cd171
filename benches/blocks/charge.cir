* output and control rail held at the rail, ramped so the bias starts as in use
vsupply out 0 pwl(0 0 0.5m {rail})
vmeter out vctl 0
erange strap 0 vctl 0 {range_gain}
rrange strap range 100k

* electrode: constant current into 20 nF || 1 MOhm, held at the start until the bias runs
vhold hold 0 pwl(0 0 0.5m {begin})
vrelease release 0 pwl(0 1 {start} 1 {start+1n} 0)
.model release_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
iel 0 in {current}
cel in 0 20n
rel in 0 1meg
shold in hold release 0 release_switch

* leaves wired as the channel, each control block on its own vctl ammeter
vmeter_hscomp vctl rail_hscomp 0
vmeter_hsbuf vctl rail_hsbuf 0
vmeter_lscomp vctl rail_lscomp 0
vmeter_lsbuf vctl rail_lsbuf 0
xbias vctl nbias pbias 0 klara_bias
xpswitch in out gate well klara_pswitch
xwellsel in out well klara_wellsel
xhscomp in rail_hscomp range nbias 0 on_n gate klara_hscomp
xhsbuf on_n gate rail_hsbuf pbias 0 klara_hsbuf
xgatehold in out gate nbias 0 klara_gatehold
xnswitch in gate_ls 0 klara_nswitch
xlowhold in out gate_ls 0 klara_lowhold
xlscomp in rail_lscomp pbias 0 on_ls klara_lscomp
xlsbuf on_ls gate_ls rail_lsbuf 0 klara_lsbuf

* time step at most a tick from the release on, as in the four-channel bench
vtick tick 0 pwl(0 0 {tick} 1 {2*tick} 0) td={start} r=0
rtick tick 0 1meg

* the gate of the side under test, falling through half the rail as the switch closes
vblank blank 0 pwl(0 10 {start} 10 {start+1n} 0)
bflag flag 0 v = {high}*v(gate) + (1-{high})*({rail}-v(gate_ls)) + v(blank)

.option reltol=1e-4
.tran 20u {stop} 0 20u

.control
set num_threads=1
save v(in) v(out) v(gate) v(gate_ls) i(vmeter_hscomp) i(vmeter_hsbuf) i(vmeter_lscomp) i(vmeter_lsbuf) v(flag)
* The run stops at the third closure: five edges of the gate, each a breakpoint set
* once the last is met, unless the run has reached its end (a switch that holds).
stop when v(flag) < $&half
run
let now = time[length(time) - 1]
if now < $&stop_time
  delete all
  stop when v(flag) > $&half
  resume
end
let now = time[length(time) - 1]
if now < $&stop_time
  delete all
  stop when v(flag) < $&half
  resume
end
let now = time[length(time) - 1]
if now < $&stop_time
  delete all
  stop when v(flag) > $&half
  resume
end
let now = time[length(time) - 1]
if now < $&stop_time
  delete all
  stop when v(flag) < $&half
  resume
end
set wr_singlescale
set wr_vecnames
wrdata charge.data v(in) v(out) v(gate) v(gate_ls) i(vmeter_hscomp) i(vmeter_hsbuf) i(vmeter_lscomp) i(vmeter_lsbuf)
.endc
