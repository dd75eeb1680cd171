KLARA range L high-side closure begun at the current's zero, output at the lowest running rail

* top level; the channel and the bias come from the cells that signoff gives
.include $ROOT/cells/klara.spice

* output and control rail held at 1.2 V, ramped so the bias starts as in use
.param rail=1.2
vsupply out 0 pwl(0 0 0.5m {rail})
vmeter out vctl 0
rrange range 0 100k

* electrode amplitude at this rail from the charge balance, and its current's slope at zero
.param ip={0.7853982*(rail/47k + 4*615*20n*rail + 2*rail/1meg)}
.param slope={ip*6.2831853*615}

* The electrode is held below the output until the bias has settled, then rises at the
* slope that range L's current gives 20 us before its zero. Once the first run has found
* where the switch closes, the second puts the current's zero there, so the closure
* begins at the zero and the current then reverses as a sine does. The shared bias of
* four channels settles in about 3 ms; released at 1.5 ms, a closure at ss, 0 C read
* twice its settled length.
.param start=4m
.param approach={slope*20u}
.param zero=1
iel 0 in pwl(0 0 {start} 0 {start+1n} {approach} {zero} {approach} {zero+1n} 0 {zero+400u} {-slope*400u})
cel in 0 20n
rel in 0 1meg
vhold hold 0 {rail-0.02}
vrelease release 0 pwl(0 1 {start} 1 {start+1n} 0)
.model release_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
shold in hold release 0 release_switch

* the whole IP, the other three inputs at ground
xklara in in2 in3 in4 out vctl range 0 klara
vin2 in2 0 0
vin3 in3 0 0
vin4 in4 0 0

.option reltol=1e-4

.control
set num_threads=1
save v(xklara.xchannel1.gate) v(in) v(out)
let half = 0.6
let closed = 0
let zero = 0
let opened = 0

* first run: where the switch closes
tran 0.1u 6m 0 0.1u
meas tran closed when v(xklara.xchannel1.gate)=0.6 fall=1 td=4m
let stop = closed + 400u
alterparam zero = $&closed
reset

* second run: the current's zero at the closure
tran 0.1u $&stop 0 0.1u
meas tran zero when v(xklara.xchannel1.gate)=0.6 fall=1 td=4m
meas tran opened when v(xklara.xchannel1.gate)=0.6 rise=1 td=$&zero
let shift_us = (zero - closed) * 1e6
let closure_us = (opened - zero) * 1e6
echo "shift_us = $&shift_us"
echo "closure_us = $&closure_us"
set wr_singlescale
set wr_vecnames
wrdata closure_time.data v(in) v(out) v(xklara.xchannel1.gate)
.endc
.end
