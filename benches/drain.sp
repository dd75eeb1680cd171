* KLARA idle drain: inputs at 0 V, output held at vdd, range H and range L

* top level; the channel comes from the cells that signoff gives
.include $ROOT/cells/klara.spice

* output and control rail, ramped so the bias starts as in use
vsupply_h out_h 0 pwl(0 0 1m {vdd})
vmeter_h out_h vctl_h 0
vsupply_l out_l 0 pwl(0 0 1m {vdd})
vmeter_l out_l vctl_l 0

* inputs held at ground
vin1_h in1_h 0 0
vin2_h in2_h 0 0
vin3_h in3_h 0 0
vin4_h in4_h 0 0
vin1_l in1_l 0 0
vin2_l in2_l 0 0
vin3_l in3_l 0 0
vin4_l in4_l 0 0

* range straps
rrange_h range_h vctl_h 100k
rrange_l range_l 0 100k

xhigh in1_h in2_h in3_h in4_h out_h vctl_h range_h 0 klara
xlow in1_l in2_l in3_l in4_l out_l vctl_l range_l 0 klara

.control
set num_threads=1
save i(vsupply_h) i(vsupply_l)
tran 10u 15m
* a source delivering current reads negative
meas tran supply_h avg i(vsupply_h) from=10m to=15m
meas tran supply_l avg i(vsupply_l) from=10m to=15m
let drain_h_na = -supply_h * 1e9
let drain_l_na = -supply_l * 1e9
let drain_na = drain_h_na
if drain_l_na > drain_h_na
  let drain_na = drain_l_na
end
echo "drain_h_na = $&drain_h_na"
echo "drain_l_na = $&drain_l_na"
echo "drain_na = $&drain_na"
.endc
.end
