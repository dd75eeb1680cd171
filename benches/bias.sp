KLARA bias start-up from vfloor and settled current at vdd

* control rail, 1 kOhm source
vsupply supply 0 pwl(0 0 10m {vfloor} 14m {vfloor} 16m {vdd} 30m {vdd})
rsupply supply vctl 1k
vcell vctl vctl_cell 0
xbias vctl_cell nbias pbias 0 klara_bias

* wire load
cwire_n nbias 0 200f
cwire_p pbias 0 200f

* comparator mirrors: 48 unit sinks and 24 unit sources
vload_n vctl load_n 0
xload_n load_n nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 m=48 ad=3 as=3 pd=11.2 ps=11.2
* the start-up holds' detect sinks, four 5/20 units that carry no current once the bias runs
xload_detect 0 nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 m=4 ad=3 as=3 pd=11.2 ps=11.2
vload_p load_p 0 0
xload_p load_p pbias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 m=24 ad=24 as=24 pd=81.2 ps=81.2
* the high-side buffers' switch-on boosts, 32 unit sources that carry no current at rest
xload_boost vctl pbias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 m=32 ad=24 as=24 pd=81.2 ps=81.2

* measured unit sink and unit source
vsink vctl sink 0
xsink sink nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=3 as=3 pd=11.2 ps=11.2
vsource source 0 0
xsource source pbias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2

* corner parameters, read back in the checks
vfloor_ref floor_ref 0 {vfloor}
vvdd_ref vdd_ref 0 {vdd}

.control
set num_threads=1
save v(vctl) v(floor_ref) v(vdd_ref) i(vsink) i(vsource) i(vcell)
tran 10u 30m

* A failed meas keeps the value it had, so each starts from a value that fails.
let vctl_floor = 0
let vctl_vdd = 0
let floor_target = 0
let vdd_target = 0
let sink_floor = 0
let source_floor = 0
let sink_vdd = 0
let source_vdd = 0
let sink_early = 0
let source_early = 0
let cell_vdd = 1
meas tran floor_target find v(floor_ref) at=11m
meas tran vdd_target find v(vdd_ref) at=29m
meas tran vctl_floor find v(vctl) at=11m
meas tran vctl_vdd avg v(vctl) from=28m to=30m
meas tran sink_floor find i(vsink) at=11m
meas tran source_floor find i(vsource) at=11m
meas tran sink_vdd avg i(vsink) from=28m to=30m
meas tran source_vdd avg i(vsource) from=28m to=30m
meas tran sink_early avg i(vsink) from=24m to=26m
meas tran source_early avg i(vsource) from=24m to=26m
meas tran cell_vdd avg i(vcell) from=28m to=30m

* start_pct fails unless the rail is where it should be and the currents at vdd are settled
let valid = 1
if floor_target = 0 | vdd_target = 0
  echo "bias: the run ended before 29 ms"
  let valid = 0
end
if abs(vctl_floor - floor_target) > 0.01
  echo "bias: vctl is $&vctl_floor V at 11 ms, not $&floor_target V"
  let valid = 0
end
if vdd_target = 0 | abs(vctl_vdd - vdd_target) > 0.02
  echo "bias: vctl does not hold vdd from 28 to 30 ms"
  let valid = 0
  let cell_vdd = 1
end
if sink_vdd < 1e-10 | source_vdd < 1e-10
  echo "bias: no unit current at vdd"
  let valid = 0
end
if abs(sink_vdd - sink_early) > 0.02 * abs(sink_vdd) | abs(source_vdd - source_early) > 0.02 * abs(source_vdd)
  echo "bias: unit currents at vdd not settled"
  let valid = 0
end

let start_pct = 0
if valid > 0
  let sink_ratio = 100 * sink_floor / sink_vdd
  let source_ratio = 100 * source_floor / source_vdd
  let start_pct = sink_ratio
  if source_ratio < sink_ratio
    let start_pct = source_ratio
  end
end

let sink_floor_na = sink_floor * 1e9
let source_floor_na = source_floor * 1e9
let sink_vdd_na = sink_vdd * 1e9
let source_vdd_na = source_vdd * 1e9
let static_na = cell_vdd * 1e9
echo "start_pct = $&start_pct"
echo "sink_floor_na = $&sink_floor_na"
echo "source_floor_na = $&source_floor_na"
echo "sink_vdd_na = $&sink_vdd_na"
echo "source_vdd_na = $&source_vdd_na"
echo "static_na = $&static_na"
.endc
.end
