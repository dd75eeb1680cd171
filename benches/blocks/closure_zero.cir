* output and control rail held at the rail, ramped so the bias starts as in use
vsupply out 0 pwl(0 0 0.5m {rail})
vmeter out vctl 0
erange strap 0 vctl 0 {range_gain}
rrange strap range 100k

* The electrode is held below the output until the bias runs, then charged by the current
* that the sine gives a lead before its zero. Once the first run has found where the switch
* closes, the second puts the current's zero there, so the closure begins at the zero and
* the current then reverses at the sine's slope.
.param approach={slope*lead}
.param zero=1
iel 0 in pwl(0 0 {start} 0 {start+1n} {approach} {zero} {approach} {zero+1n} 0 {zero+window}
+ {-slope*window})
cel in 0 20n
rel in 0 1meg
vhold hold 0 pwl(0 0 0.5m {rail-0.02})
vrelease release 0 pwl(0 1 {start} 1 {start+1n} 0)
.model release_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
shold in hold release 0 release_switch

xbias vctl nbias pbias 0 klara_bias
xchannel in out vctl range nbias pbias 0 klara_channel

* time step at most a tick from the release on
vtick tick 0 pwl(0 0 {tick} 1 {2*tick} 0) td={start} r=0
rtick tick 0 1meg

* the power gate, held above half the rail until the release and, in the second run, held
* below it until a slack after the zero, so that each stop below meets one edge
vblank blank 0 pwl(0 10 {start} 10 {start+1n} 0)
vblank_zero blank_zero 0 pwl(0 10 {zero+slack} 10 {zero+slack+1n} 0)
bclose close 0 v = v(xchannel.gate) + v(blank)
bopen open 0 v = v(xchannel.gate) - v(blank_zero)

.option reltol=1e-4
.tran 20u {start+2*window} 0 20u

.control
set num_threads=1
save v(in) v(out) v(xchannel.gate) v(close) v(open)
let closed = 0

* first run: where the switch closes, or the run's end if it never does
stop when v(close) < $&half
run
let closed = time[length(time) - 1]
delete all
alterparam zero = $&closed
reset

* second run: the current's zero at the closure, stopped once the gate has opened
stop when v(open) > $&half
run
echo "zero_s = $&closed"
set wr_singlescale
set wr_vecnames
wrdata closure_zero.data v(in) v(out) v(xchannel.gate)
.endc
