# KLARA datasheet

KLARA is a four-phase active rectifier for the harvesting front end of a sensor-node chip, in
SKY130 g5v0d10v5 devices. It takes the four quarter-disk electrodes of a piezoelectric disk,
90 degrees apart near 615 Hz, onto one output of 1.0 to 5.0 V, and needs no supply or clock:
its comparators, buffers and bias run from the output through vctl. Each electrode has a power
PMOS to the output, gated by a common-gate comparator that compares the electrode with the
output, and a low-side NMOS to ground gated by a second comparator, so the rectifier conducts
only from the highest electrode and clamps each electrode at ground in its negative half. Until
the output passes about 0.8 V the power gates rest at ground and the switches conduct passively.

Every figure below names its source. "Extracted" is the merged extraction of the drawn channel in
the four-channel bench, "schematic" the leaf netlists, and "model" the loss and error model
fitted at the same corner (Loss and error model). The corners are tt (27 C), ss_cold (ss, 0 C,
high resistors and capacitors) and ff_hot (ff, 70 C, low), with a 47 kOhm and 100 nF load.
Sign-off figures come from the whole run of `make test` on this version, the model's from its
bench there, and the records from the make targets named with them.

## Pins

| Pin | Direction | Function |
|---|---|---|
| in1, in2, in3, in4 | analog in | electrodes, 90 degrees apart, bottom plates at gnd |
| out | analog out | rectified output, to the storage capacitor and load |
| vctl | supply in | control rail; tie to out |
| range | digital in | strap to vctl for range H, to gnd for range L (through 100 kOhm or less) |
| gnd | ground | substrate and bottom plates |

## Absolute maximum ratings

| Parameter | Limit | Note |
|---|---|---|
| out and vctl to gnd | 5.5 V | every gate on vctl is a g5v0d10v5 gate |
| in to gnd | -0.6 V to 5.5 V | the low-side body diode clamps near -0.6 V at start-up |
| in to out, switch open | -5.5 V to +0.6 V | |

The output has no clamp. A light load lets it rise past 5.5 V (load sweep below), so the load or
a clamp outside KLARA must hold it down.

## Operating conditions

| Parameter | Range H | Range L |
|---|---|---|
| electrode peak, span | 2.5 to 5.0 V | 1.0 to 2.5 V |
| lowest peak that runs at its target, extracted, tt / ss_cold / ff_hot | | 1.1 / 1.2 / 1.0 V |
| lowest peak that starts from 0 V within 20 cycles, extracted, tt / ss_cold / ff_hot | | 1.1 / 1.3 / 1.0 V |
| smallest load for out under 5.5 V, model, tt / ss_cold / ff_hot | 4.11 / 3.94 / 7.46 MOhm at the 4 V drive, 80.8 / 81.6 / 81.2 kOhm at the 5 V drive | none needed at the 1.5 V drive (2.1 V unloaded) |

The floors come from the peak sweep on this version (Peak sweep), which drives range L from 1.0
to 1.6 V in 0.1 V steps at each corner; before the range L boost they were 1.2 / 1.3 / 1.0 V
(running) and 1.2 / 1.5 / 1.1 V (start-up). At ss_cold the 1.3 V start now reaches 90% in
19 cycles and the 1.4 V start in 15. Below its
floor range L still settles, in a passive state or in a running state above the target peak. The
smallest loads come from `make load-sweep` on this version's model fit, at the electrode
current that gives each peak at 47 kOhm.

## Characteristics

From the whole CI run of this version (`bash .ci/run` on a clean clone; `build/signoff/klara`).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| efficiency, range H, 4 V peak | at least 90% | 98.14% | 98.47% | 97.56% | extracted |
| efficiency, range L, 1.5 V peak | at least 75% | 97.21% | 97.27% | 96.95% | extracted |
| output over peak (vcr), range H | at least 0.95, tt | 0.973 | | | extracted |
| weakest channel's driven share, range L | at least 90% | 99.8% | 99.8% | 99.7% | extracted |
| control current, range H, 4 V peak | at most 4 uA, tt | 0.74 uA | | | extracted |
| reverse charge, range H, 4 V peak | at most 2% | 0.012% | 0.012% | 0.012% | extracted |
| reverse charge, range L, 1.5 V peak | at most 2% | 0.013% | 0.011% | 0.016% | extracted |
| reverse charge, range H span (2.5, 3.5, 5.0 V), worst | at most 2% | 0.013% | 0.059% | 0.016% | extracted |
| reverse charge, range L span (1.0, 1.4, 2.5 V), worst | at most 2% | 0.022% | 0.018% | 0.023% | extracted |
| idle drain, inputs at 0 V, out at 4 V | at most 100 nA, ff_hot | | | 87.8 nA | extracted |
| high-side switch-on point, range H, mean -/+ 3 sigma | -40 to 40 mV | 15.7 to 27.4 mV | | | schematic |
| high-side switch-on point, range L | -40 to 40 mV | 8.1 to 22.4 mV | | | schematic |
| low-side switch-on point, range H | -40 to 40 mV | -31.9 to -18.4 mV | | | schematic |
| low-side switch-on point, range L | -40 to 40 mV | -27.1 to -13.0 mV | | | schematic |
| start-up to 90%, range L, 1.5 V peak | at most 20 cycles | 5 | 8 | 4 | extracted |
| bias 1 ms after a ramp to vfloor | at least 50% | 64.9% | 64.7% | 66.3% | schematic |
| range L closure after the current's zero, 1.2 V output (project row) | at most 20 us | 7.4 us | 16.6 us | 2.8 us | extracted |
| model efficiency against transistors, worse range | at most 2 points | 0.19 | 0.33 | 0.40 | model and extracted |
| ripple with no output capacitor, range H (stretch) | at most 40%, tt | 46.2% | | | model |
| efficiency, range H, tt (stretch) | at least 95% | 98.14% | | | extracted |

The stretch ripple row is missed by 6.2 points. At its 1.0 V end the range L span row finds no
steady state at exactly 1.0 V at tt and gives the lowest settled state above it (1.040 V,
running); at ss_cold the 1.0 V point settles in the passive state (output 0.36 V), where the
control does not run (R5).

## Switch-on points

The 30 mismatch samples of `switch_on` (schematic, tt, 0.2 mV/us ramp) give each point's mean and
sigma. Taking the point as Gaussian, the chance that a comparator switches on with the wrong sign
is the normal tail beyond the mean over sigma. Thirty samples fix sigma to about 13%, so these
are estimates. The figures are from the CI run of this version. Range L's high-side point sits
10 mV lower than before the boost (+25.2 mV), since the boost pair's 8 : 10 is on near the switch-on
point; its wrong-sign chance is still about 1e-10.

| Comparator | Mean | Sigma | Mean over sigma | Wrong-sign chance |
|---|---|---|---|---|
| high side, range H | +21.5 mV | 1.95 mV | 11.0 | 1.5e-28 |
| high side, range L | +15.2 mV | 2.39 mV | 6.4 | 9.8e-11 |
| low side, range H | -25.1 mV | 2.24 mV | 11.2 | 1.5e-29 |
| low side, range L | -20.1 mV | 2.35 mV | 8.5 | 6.2e-18 |

At the operating slope the switch closes past its static point, since the comparator and buffer
take time to respond. The model bench fits the point on the extracted channel at 0.2, 4 and
11 mV/us, at rails of 2.5 and 5.0 V (range H) and 1.4 and 2.5 V (range L), and prints it at 4.0 V
and 11 mV/us for range H and at 1.5 V and 4 mV/us for range L, with the on-time of one closure
(`signoff sim` of `model` at each corner on this version). The delay is the distance past the
static point over the slope. A high-side closure begun at the current's zero, on a slow input,
lasts 2.7 / 3.3 / 2.5 us at range H and 3.7 / 7.5 / 1.7 us at range L (tt / ss_cold / ff_hot,
`_zero_on_time_us`); the closure-time row gives the same at a 1.2 V output on the whole IP.

| Comparator | Slope | Point, tt / ss_cold / ff_hot | Delay, tt / ss_cold / ff_hot | On-time, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| high side, range H | 11 mV/us | +137 / +143 / +129 mV | 10.1 / 10.6 / 9.4 us | 20 / 26 / 13 us |
| high side, range L | 4 mV/us | +52 / +59 / +46 mV | 8.6 / 9.9 / 7.3 us | 5.2 / 10.2 / 2.3 us |
| low side, range H | 11 mV/us | -156 / -165 / -144 mV | 11.1 / 11.8 / 10.2 us | 84 / 117 / 60 us |
| low side, range L | 4 mV/us | -85 / -95 / -73 mV | 14.4 / 16.4 / 12.2 us | 101 / 210 / 42 us |

The input-referred noise of each point from `.noise` is 9 to 35 uV rms at every corner, and on a
0.2 mV/us edge the estimated chance of an extra closure is 0.03 to 0.11 for the high side and 0.08
to 0.28 for the low side (model bench figures ending in `_extra_closure`). Both are estimates:
ngspice has no noise in transient, and the crossing rate depends on the band of the `.noise` run.

## Idle drain

With all inputs at 0 V and the output held at 4 V, at ff_hot, range H (`signoff sim` of
`drain_parts`, schematic leaves, on the circuit of this version):

| Part | Drain |
|---|---|
| bias | 9.5 nA |
| four high-side comparators | 29.3 nA |
| four high-side buffers | 1.5 nA |
| four low-side comparators | 45.9 nA |
| four low-side buffers | 0.7 nA |
| switch, well and junction leakage | 0.4 nA |

The range L boost is off with the inputs at ground, so the high-side comparators draw what they
drew before it. With the output at 5 V the four low-side comparators draw 1.1 times their 4 V
current at every corner (note "Low-side comparators at a 5 V output").

## Area

One channel is drawn: 48,716 um2 (klara_channel.area_um2 from the lvs check of `signoff run
signoff/klara_channel.toml` on this drawing), with the power PMOS at the top, the comparators
and buffers in an n-well ring on out, and the low-side NMOS at the bottom. The low-side start-up
level, its 20 MOhm resistor and 16 by 16 um MIM beside the NMOS, added 3,448 um2 to the 45,268
um2 of the previous version.

![klara_channel layout](plots/klara_channel_layout.png)

## Curves

The model records below (`make efficiency-peak`, `make load-sweep`, `make imbalance`,
`make vibration`) were run on this version's model fit, with the range L boost; `make datasheet`
drew the plots from them and from the CI run's start-up at ss_cold.

Efficiency against peak, both ranges: the model at each corner (`make efficiency-peak`) with the
extracted runs as points (range H at 4 V from the sign-off run, both spans' running states at
their target from the peak sweep). The model's range L curve at ss_cold falls to 44% at 1.0 V,
where the transistors do not run.

![efficiency against peak](plots/efficiency_peak.png)

Output and efficiency against load from 10 kOhm to 10 MOhm at the drives that give 1.5 V
(range L), 4 V and 5 V (range H) peaks at 47 kOhm (`make load-sweep`, model). Unloaded, the
output reaches 2.1 V at the 1.5 V drive, 5.5 V at the 4 V drive and 6.9 V at the 5 V drive (tt).
The model holds the idle current at its 4.0 V value above 4 V, so it reads the light-load
output a little high.

![load sweep](plots/load_sweep.png)

Ripple and efficiency against electrode imbalance, electrodes 2 and 4 weaker than 1 and 3, at
range H's 4 V drive (`make imbalance`, model, tt). With the 100 nF output capacitor the ripple
grows from 3.2% to 6.3% of the peak output at 30% imbalance. With none it is 45 to 47%, and the
efficiency falls to 71 to 76%, because the output collapses between the electrodes' conduction
and the open switches conduct only once an input passes the output by a threshold.

![ripple against imbalance](plots/imbalance.png)

Start-up from a discharged output, range L, 1.5 V peak, ss_cold (`signoff sim` of `startup`,
extracted, CI run of this version): 90% of the final 1.438 V in 8 cycles.

![start-up](plots/startup.png)

Five seconds of seeded vibration (`make vibration`, model, tt, seed 1): the range H drive of the
4 V peak, with its amplitude wandering by 30% rms (0.36 to 2.06 of the mean) and its frequency by
3% rms (587 to 672 Hz), from a discharged output. The output harvests 1,465 uJ of the 1,492 uJ
drawn, 98.1%. At the strongest stretches the output reaches 6.2 V, over its absolute maximum, so a
real node needs a load or clamp that holds it under 5.5 V.

![vibration](plots/vibration.png)
