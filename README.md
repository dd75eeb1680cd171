# KLARA

KLARA is a four-phase active rectifier for the piezoelectric harvesting front end of a sensor-node
chip, in SKY130 g5v0d10v5 devices. It rectifies the four quarter-disk electrodes of a piezo disk,
90 degrees apart near 615 Hz, onto one output of 1.0 to 5.0 V, and has no supply or clock of its
own: every comparator, buffer and the bias run from the output through the control rail vctl.

Each electrode has its own channel. A power PMOS connects the electrode to the output only while a
common-gate comparator sees it above the output, and a low-side NMOS clamps it to ground while a
second comparator sees it below ground. This is the CMOS-controlled rectifier with peak selection of
"A Full-Wave Rectifier With Integrated Peak Selection for Multiple Electrode Piezoelectric Energy
Harvesters" (IEEE JSSC, 2009, Section III), with common-gate comparators, gate buffers and an
active low-side diode in place of its inverter comparators.

```
 in1 ─┬─────────────[ pswitch ]──────────────┬── out
      │   well: [ wellsel ] (in, out)          │
      │   gate: [ gatehold ] while out is low  │
      │   [ hscomp ] in vs vctl ─ on_n ─ [ hsbuf ] ─ gate
      └─[ nswitch ]── gnd                      │
          [ lscomp ] in vs gnd ─ on_ls ─ [ lsbuf ] ─ gate_ls
 in2, in3, in4: three more channels ───────────┤
 [ bias ] nbias, pbias to the eight comparators
 vctl: rail of comparators, buffers and bias, tied to out in use
```

## Results

Every figure below is from the schematic (no layout is drawn yet), from one whole run of
`signoff run signoff/klara.toml` on this version (report in `build/signoff/klara/report.json`).
Range H is driven to a 4.0 V electrode peak and range L to 1.5 V, with a 47 kOhm and 100 nF load.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt: vcr, range H | at least 0.95 | 0.975 | | |
| function: share_pct, range L | at least 90% | 99.8% | 99.8% | 99.8% |
| eff_h: efficiency, range H | at least 90% | 98.4% | 98.7% | 98.1% |
| eff_l: efficiency, range L | at least 75% | 97.5% | 97.6% | 97.3% |
| eff_h_stretch (stretch) | at least 95% | 98.4% | | |
| iq_h: control current, range H | at most 4 uA | 0.60 uA | | |
| reverse_h | at most 2% | 0.16% | 0.18% | 0.19% |
| reverse_l | at most 2% | 0.30% | 0.18% | 0.13% |
| drain: idle drain at 4 V, worse range | at most 100 nA | | | 87 nA |
| hs_on_spread_h: mean + 3 sigma, 30 samples | at most 40 mV | 34.3 mV | | |
| hs_on_spread_l | at most 40 mV | 38.9 mV | | |
| ls_on_spread_h | at most 40 mV | -17.8 mV | | |
| ls_on_spread_l | at most 40 mV | -12.5 mV | | |
| startup: cycles to 90%, range L | at most 20 | 5 | 8 | 4 |
| bias_start: bias current at vfloor | at least 50% | 64.9% | 64.6% | 66.3% |
| model_agreement, ripple_stretch | | not built | | |

The low-side points have a mean of -27 mV (range H) and -24.5 mV (range L) and a sigma of 3.1 and
4.0 mV; the high-side points +29.5 mV and +32.6 mV, sigma 1.6 and 2.1 mV. The efficiency benches
also print the closures per window: 8 to 11 HS and 11 to 15 LS at range H, 2 to 4 HS and 4 to 11
LS at range L. Open rows and the parts not built yet are listed in `signoff/pending`.

## Use

The project needs ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`,
the sign-off command installed on the design machines. Its last line is the verdict, and only
SIGNOFF PASS is signed off; while rows stand in `signoff/pending` a whole run ends in SIGNOFF OPEN.

```
make main    # four-channel range H bench at the typical corner, printing its figures
make test    # the project's unit tests, then the whole sign-off run
```

`make thresholds` rewrites the device threshold table in `doc/thresholds.md`. CI runs `.ci/run`,
which installs what the project uses and calls `make test`.

## Cells

One block a file under `cells/`, as SPICE subcircuits. The top is `klara`, with ports
in1 in2 in3 in4 out vctl range gnd; RANGE is strapped to vctl for range H and to gnd for range L.

| Cell | Ports | Content |
|---|---|---|
| klara | in1 in2 in3 in4 out vctl range gnd | four channels and the bias |
| klara_channel | in out vctl range nbias pbias gnd | the eight leaves below, with estimated wire loads |
| klara_pswitch | in out gate well | 300/0.5 um power PMOS in 30 fingers |
| klara_wellsel | in out well | cross-connected PMOS pair, well at the higher of in and out |
| klara_gatehold | in out gate gnd | grounds the power gate from in while out is still low |
| klara_hscomp | in vctl range nbias gnd on_n | common-gate stage and inverting gain stage; on_n low turns the PMOS on |
| klara_hsbuf | on_n gate vctl gnd | skewed first stage, on_n latch and final stage; non-inverting |
| klara_nswitch | in gate_ls gnd | 60/0.5 um low-side NMOS in 6 fingers |
| klara_lscomp | in vctl pbias gnd on_ls | common-gate stage and inverting gain stage; on_ls high turns the NMOS on |
| klara_lsbuf | on_ls gate_ls vctl gnd | skewed first stage and final stage; non-inverting |
| klara_bias | vctl nbias pbias gnd | nano-amp beta multiplier with start-up, about 5 nA a branch |

klara_gatehold is an addition to the plan's blocks: without it the power gates float up with their
electrodes at start-up and the output never starts (see `doc/notes/start-up-gate-float.md`).

## CI time

The whole run above took 12.5 minutes on 8 cores and 52 CPU minutes, the sum of every run that
signoff makes. Its parts, in CPU seconds from the run logs: efficiency_h 350 to 460 s a corner
(two trim runs of 5 cycles, 35 to 46 s a cycle of the four-channel deck), efficiency_l 100 to 240 s
a corner (10 to 24 s a cycle), startup 280 to 640 s a corner (its own trim and 28 cycles from a
discharged output, 7 to 17 s a cycle), switch_on 30 mismatch samples of about 3 s, and drain and
bias a few seconds each. The model bench and the planted faults are not built yet and will add to
this.

## Documents

- `doc/design_review.rst`: the review findings R1 to R11 and what covers each.
- `doc/thresholds.md`: device thresholds of every bin used, at the three corners.
- `doc/notes/`: each design failure met, with its cause and fix.
