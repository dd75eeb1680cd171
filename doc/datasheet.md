# KLARA datasheet

KLARA is a four-phase active rectifier for the harvesting front end of a sensor-node chip, in
SKY130 g5v0d10v5 devices. It takes the four quarter-disk electrodes of a piezoelectric disk,
90 degrees apart near 615 Hz, onto one output of 1.0 to 5.0 V, and needs no supply or clock:
its comparators, buffers and bias run from the output through vctl. Each electrode has a power
PMOS to the output, gated by a common-gate comparator that compares the electrode with the
output, and a low-side NMOS to ground gated by a second comparator, so the rectifier conducts
only from the highest electrode and clamps each electrode at ground in its negative half. Until
the bias runs, start-up holds keep the power gates at ground and the low-side gates just under an
NMOS threshold, and the switches conduct passively.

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
| smallest load for out under 5.5 V, model, tt / ss_cold / ff_hot | 5.23 / 3.15 / 1.55 MOhm at the 4 V drive, 81.3 / 81.4 / 81.8 kOhm at the 5 V drive | none needed at the 1.5 V drive (2.1 V unloaded) |

Range L runs at its target peak and starts from a discharged output within 40 input cycles at
peaks of 1.0, 1.07, 1.1 and 1.2 V at tt and ff_hot (low_end rows, extracted, CI run of this
version). At ss_cold range L fails at the low end of its span: it holds no running state at a 1.0
V peak (the lowest running peak is 1.033 V, at 52.1 uA), and from a discharged output it does not
start below a 1.2 V peak, staying passive near 0.47 V at 1.07 V and 0.55 V at 1.1 V for 40
cycles. At 1.2 V and at the 1.5 V of the start-up row it runs and starts at every corner. Both
misses stand in `signoff/pending`. The smallest loads come from `make load-sweep` on this
version's model fit, at the electrode current that gives each peak at 47 kOhm.

## Characteristics

From the whole CI run of this version (`bash .ci/run` on a clean clone; `build/signoff/klara`).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| efficiency, range H, 4 V peak | at least 90% | 97.85% | 98.19% | 97.25% | extracted |
| efficiency, range L, 1.5 V peak | at least 75% | 97.12% | 97.26% | 96.81% | extracted |
| output over peak (vcr), range H | at least 0.95, tt | 0.973 | | | extracted |
| weakest channel's driven share, range L | at least 90% | 99.8% | 99.8% | 99.3% | extracted |
| control current, range H, 4 V peak | at most 4 uA, tt | 0.97 uA | | | extracted |
| reverse charge, range H, 4 V peak | at most 2% | 0.012% | 0.457% | 0.012% | extracted |
| reverse charge, range L, 1.5 V peak | at most 2% | 0.013% | 0.010% | 0.019% | extracted |
| reverse charge, range H span (2.5, 3.5, 5.0 V), worst | at most 2% | 0.014% | 0.138% | 0.015% | extracted |
| reverse charge, range L span (1.0, 1.4, 2.5 V), worst | at most 2% | 0.026% | 0.056% | 0.026% | extracted |
| idle drain, inputs at 0 V, out at 4 V | at most 100 nA, ff_hot | | | 88.8 nA | extracted |
| high-side switch-on point, range H, mean -/+ 3 sigma | -40 to 40 mV | 13.2 to 29.0 mV | | | schematic |
| high-side switch-on point, range L | -40 to 40 mV | 6.5 to 22.2 mV | | | schematic |
| low-side switch-on point, range H | -40 to 40 mV | -33.9 to -18.6 mV | | | schematic |
| low-side switch-on point, range L | -40 to 40 mV | -27.7 to -14.8 mV | | | schematic |
| start-up to 90%, range L, 1.5 V peak | at most 20 cycles | 5 | 5 | 4 | extracted |
| range L at its low end, 1.0 / 1.07 / 1.1 / 1.2 V peak: runs at the target | at every peak | yes | no / yes / yes / yes | yes | extracted |
| range L at its low end: start-up to 90% from 0 V, 1.0 / 1.07 / 1.1 / 1.2 V peak | at most 40 cycles | 34 / 9 / 8 / 6 | none / none / none / 8 | 6 / 5 / 5 / 4 | extracted |
| bias 1 ms after a ramp to vfloor | at least 50% | 64.9% | 64.4% | 66.4% | schematic |
| range L closure after the current's zero, 1.2 V output (project row) | at most 20 us | 6.4 us | 16.5 us | 2.0 us | extracted |
| model efficiency against transistors, worse range | at most 2 points | 0.17 | 0.30 | 0.23 | model and extracted |
| ripple with no output capacitor, range H (stretch) | at most 40%, tt | 45.3% | | | model |
| efficiency, range H, tt (stretch) | at least 95% | 97.85% | | | extracted |

The stretch ripple row is missed by 5.3 points, and the low-end rows at ss_cold as the operating
conditions say. Where range L runs at its low end, the weakest channel's driven share is 99.09%
or more. At its 1.0 V end the range L span row settles at the target at tt and ff_hot (0.999 and
0.997 V, running); at ss_cold it finds no running state there and gives the lowest settled state
above it, passive at a 1.016 V peak with the output at 0.38 V (R5).

## Switch-on points

The 30 mismatch samples of `switch_on` (schematic, tt, 0.2 mV/us ramp) give each point's mean and
sigma. Taking the point as Gaussian, the chance that a comparator switches on with the wrong sign
is the normal tail beyond the mean over sigma. Thirty samples fix sigma to about 13%, so these
are estimates. The figures are from the CI run of this version; on the previous version the
sigmas were 1.95, 2.39, 2.24 and 2.35 mV in the order below.

| Comparator | Mean | Sigma | Mean over sigma | Wrong-sign chance |
|---|---|---|---|---|
| high side, range H | +21.1 mV | 2.63 mV | 8.0 | 6.1e-16 |
| high side, range L | +14.4 mV | 2.61 mV | 5.5 | 1.8e-8 |
| low side, range H | -26.2 mV | 2.55 mV | 10.3 | 4.7e-25 |
| low side, range L | -21.3 mV | 2.14 mV | 9.9 | 1.8e-23 |

At the operating slope the switch closes past its static point, since the comparator and buffer
take time to respond. The model bench fits the point on the extracted channel at 0.2, 4 and
11 mV/us, at rails of 2.5 and 5.0 V (range H) and 1.4 and 2.5 V (range L), and prints it at 4.0 V
and 11 mV/us for range H and at 1.5 V and 4 mV/us for range L, with the on-time of one closure
(the model bench in the CI run of this version). The delay is the distance past the static
point over the slope. A high-side closure begun at the current's zero, on a slow input,
lasts 2.6 / 2.9 / 2.5 us at range H and 2.8 / 6.7 / 1.1 us at range L (tt / ss_cold / ff_hot,
`_zero_on_time_us`); the closure-time row gives the same at a 1.2 V output on the whole IP.

| Comparator | Slope | Point, tt / ss_cold / ff_hot | Delay, tt / ss_cold / ff_hot | On-time, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| high side, range H | 11 mV/us | +137 / +144 / +130 mV | 10.1 / 10.7 / 9.4 us | 21 / 29 / 14 us |
| high side, range L | 4 mV/us | +51 / +57 / +45 mV | 8.3 / 9.6 / 7.0 us | 4.6 / 9.9 / 1.6 us |
| low side, range H | 11 mV/us | -159 / -169 / -147 mV | 11.3 / 12.1 / 10.4 us | 56 / 74 / 39 us |
| low side, range L | 4 mV/us | -85 / -96 / -73 mV | 14.5 / 16.5 / 12.2 us | 99 / 205 / 42 us |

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
| four high-side buffers | 2.5 nA |
| four low-side comparators | 45.9 nA |
| four low-side buffers | 0.7 nA |
| switch, well and junction leakage | 0.4 nA |

The range L boost is off with the inputs at ground, so the high-side comparators draw what they
drew before it. With the output at 5 V the four low-side comparators draw 1.1 times their 4 V
current at every corner (note "Low-side comparators at a 5 V output").

## Area

One channel is drawn: 49,398 um2 (klara_channel.area_um2 from the lvs check of `signoff run
signoff/klara_channel.toml` in the CI run of this version), with the power PMOS at the top, the
comparators and buffers in an n-well ring on out, and the low-side NMOS at the bottom. The
start-up holds and the buffer's switch-on path added 4,130 um2 to the 45,268 um2 of the previous
version; most of it is the low-side start-up level, its 20 MOhm resistor and 16 by 16 um MIM
beside the NMOS.

![klara_channel layout](plots/klara_channel_layout.png)

## Curves

The model records below (`make efficiency-peak`, `make load-sweep`, `make imbalance`,
`make vibration`) were run on this version's model fit; `make datasheet` drew the plots from them
and from the CI run's start-up at ss_cold.

Efficiency against peak, both ranges: the model at each corner (`make efficiency-peak`) with the
extracted runs as points: range H at 4 V from the CI run and range L from 1.0 to 1.2 V from its
low_end rows, of this version, and the rest of both spans' running states at their target from
the peak sweep of the previous version, which sit up to 0.3 points above this version at range H.
The model's range L curve at ss_cold falls to 44% at 1.0 V, where the transistors do not run. At
ss_cold the model's drive search missed range L's 1.4 and 2.4 V points (last peaks 1.398 and
2.396 V after 12 runs each), which the plot leaves out.

![efficiency against peak](plots/efficiency_peak.png)

Output and efficiency against load from 10 kOhm to 10 MOhm at the drives that give 1.5 V
(range L), 4 V and 5 V (range H) peaks at 47 kOhm (`make load-sweep`, model). Unloaded, the
output reaches 2.1 V at the 1.5 V drive, 5.5 V at the 4 V drive and 6.9 V at the 5 V drive (tt).
The model holds the idle current at its 4.0 V value above 4 V, so it reads the light-load
output a little high.

![load sweep](plots/load_sweep.png)

Ripple and efficiency against electrode imbalance, electrodes 2 and 4 weaker than 1 and 3, at
range H's 4 V drive (`make imbalance`, model, tt). With the 100 nF output capacitor the ripple
grows from 3.2% to 6.2% of the peak output at 30% imbalance. With none it is 45 to 49%, and the
efficiency falls to 70 to 75%, because the output collapses between the electrodes' conduction
and the open switches conduct only once an input passes the output by a threshold.

![ripple against imbalance](plots/imbalance.png)

Start-up from a discharged output, range L, 1.5 V peak, ss_cold (`startup`, extracted, CI run of
this version), with the electrode sources at full amplitude from 0 s: 90% of the final 1.437 V in
5 cycles. The bench ends at that cycle.

![start-up](plots/startup.png)

Five seconds of seeded vibration (`make vibration`, model, tt, seed 1): the range H drive of the
4 V peak, with its amplitude wandering by 30% rms (0.36 to 2.06 of the mean) and its frequency by
3% rms (587 to 672 Hz), from a discharged output. The output harvests 1,473 uJ of the 1,505 uJ
drawn, 97.8%. At the strongest stretches the output reaches 6.2 V, over its absolute maximum, so a
real node needs a load or clamp that holds it under 5.5 V.

![vibration](plots/vibration.png)
