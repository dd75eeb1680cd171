* The switches are driven from ideal sources with no source impedance: the tables are
* their current against the voltages across them.

* power PMOS: in at the drive, out at drive less drop, gate at gnd
vdrive_p drive_p 0 0
vmeter_p drive_p in_p 0
vdrop_p 0 drop_p 0
eout_p out_p drop_p drive_p 0 1
xpswitch in_p out_p 0 well_p klara_pswitch
xwellsel in_p out_p well_p klara_wellsel

* low-side NMOS: in at -drop, gate at drive above in
vdrop_n 0 drop_n 0
vmeter_n drop_n in_n 0
vdrive_n drive_n 0 0
egate_n gate_n in_n drive_n 0 1
xnswitch in_n gate_n 0 klara_nswitch

* low-side NMOS off: gate at gnd, in below gnd
vdiode diode 0 0
vmeter_d diode in_d 0
xdiode in_d 0 0 klara_nswitch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* nested sweeps: drop on the fine grid, drive in 0.1 V steps
dc vdrop_p 0 5.5 0.01 vdrive_p 0 5.5 0.1
wrdata power.data v(in_p) v(out_p) i(vmeter_p)
dc vdrop_n 0 1.5 0.01 vdrive_n 0 5.5 0.1
wrdata low.data v(in_n) v(gate_n) i(vmeter_n)
dc vdiode 0 -1.5 -0.01
wrdata diode.data v(in_d) i(vmeter_d)
.endc
