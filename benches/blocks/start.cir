* control rail from a 1 kOhm source on a slow ramp, then held at 4 V
vsupply supply 0 pwl(0 0 20m 2.0 22m 4.0 30m 4.0)
rsupply supply vctl 1k
xbias vctl nbias pbias 0 klara_bias

* wire load
cwire_n nbias 0 200f
cwire_p pbias 0 200f

* comparator mirrors: 48 unit sinks and 24 unit sources
vload_n vctl load_n 0
xload_n load_n nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 m=48 ad=3 as=3 pd=11.2 ps=11.2
vload_p load_p 0 0
xload_p load_p pbias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 m=24 ad=24 as=24 pd=81.2 ps=81.2

* measured unit sink and unit source
vsink vctl sink 0
xsink sink nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=3 as=3 pd=11.2 ps=11.2
vsource source 0 0
xsource source pbias vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2

.tran 10u 30m

.control
set num_threads=1
save v(vctl) i(vsink) i(vsource)
run
set wr_singlescale
set wr_vecnames
wrdata start.data v(vctl) i(vsink) i(vsource)
.endc
