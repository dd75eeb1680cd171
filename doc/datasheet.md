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
| smallest load for out under 5.5 V, model, tt / ss_cold / ff_hot | 3.72 / 4.18 / 3.27 MOhm at the 4 V drive, 81.5 / 80.0 / 79.3 kOhm at the 5 V drive | none needed at the 1.5 V drive (2.0 V unloaded) |

The floors come from the peak sweep on this version (Peak sweep), which drives range L from 1.0
to 1.6 V in 0.1 V steps at each corner; before the range L boost they were 1.2 / 1.3 / 1.0 V
(running) and 1.2 / 1.5 / 1.1 V (start-up). At ss_cold the 1.3 V start now reaches 90% in
19 cycles and the 1.4 V start in 15. Below its
floor range L still settles, in a passive state or in a running state above the target peak. The
smallest loads come from `make load-sweep` on the previous version's model fit, at the electrode
current that gives each peak at 47 kOhm.

## Characteristics

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| efficiency, range H, 4 V peak | at least 90% | 98.35% | 98.55% | 97.94% | extracted |
| efficiency, range L, 1.5 V peak | at least 75% | 96.88% | 96.87% | 96.86% | extracted |
| output over peak (vcr), range H | at least 0.95, tt | 0.973 | | | extracted |
| weakest channel's driven share, range L | at least 90% | 99.7% | 99.8% | 99.6% | extracted |
| control current, range H, 4 V peak | at most 4 uA, tt | 0.57 uA | | | extracted |
| reverse charge, range H, 4 V peak | at most 2% | 0.06% | 0.08% | 0.05% | extracted |
| reverse charge, range L, 1.5 V peak | at most 2% | 0.46% | 0.21% | 0.65% | extracted |
| reverse charge, range H span ends, worse | at most 2% | 0.37% | 0.44% | 0.11% | extracted |
| reverse charge, range L span ends, worse | at most 2% | 0.08% | 0.09% | 0.28% | extracted |
| idle drain, inputs at 0 V, out at 4 V | at most 100 nA, ff_hot | | | 89.4 nA | extracted |
| high-side switch-on point, range H, mean -/+ 3 sigma | -40 to 40 mV | 14.5 to 27.5 mV | | | schematic |
| high-side switch-on point, range L | -40 to 40 mV | 18.7 to 31.7 mV | | | schematic |
| low-side switch-on point, range H | -40 to 40 mV | -32.6 to -16.3 mV | | | schematic |
| low-side switch-on point, range L | -40 to 40 mV | -28.8 to -14.0 mV | | | schematic |
| start-up to 90%, range L, 1.5 V peak | at most 20 cycles | 5 | 12 | 4 | extracted |
| bias 1 ms after a ramp to vfloor | at least 50% | 64.9% | 64.7% | 66.3% | schematic |
| model efficiency against transistors, worse range | at most 2 points | 0.30 | 0.06 | 0.81 | model and extracted |
| ripple with no output capacitor, range H (stretch) | at most 40%, tt | 41.3% | | | model |
| efficiency, range H, tt (stretch) | at least 95% | 98.35% | | | extracted |

The stretch ripple row is missed by 1.3 points. The range L span row cannot hold a steady state
at exactly 1.0 V at tt and ss_cold, so it gives the lowest settled state above it (1.175 V at tt,
running, and 1.034 V at ss_cold, passive).

## Switch-on points

The 30 mismatch samples of `switch_on` (schematic, tt, 0.2 mV/us ramp) give each point's mean and
sigma. Taking the point as Gaussian, the chance that a comparator switches on with the wrong sign
is the normal tail beyond the mean over sigma. Thirty samples fix sigma to about 13%, so these
are estimates.

| Comparator | Mean | Sigma | Mean over sigma | Wrong-sign chance |
|---|---|---|---|---|
| high side, range H | +21.0 mV | 2.17 mV | 9.7 | 1.6e-22 |
| high side, range L | +25.2 mV | 2.17 mV | 11.6 | 1.4e-31 |
| low side, range H | -24.5 mV | 2.72 mV | 9.0 | 1.1e-19 |
| low side, range L | -21.4 mV | 2.47 mV | 8.7 | 2.1e-18 |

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

One channel is drawn: 45,268 um2 (klara_channel.area_um2 of `signoff run
signoff/klara_channel.toml` on this version), with the power PMOS at the top, the comparators
and buffers in an n-well ring on out, and the low-side NMOS at the bottom. The range L boost and
the low-side shields added 11,329 um2 to the 33,939 um2 of the previous version.

![klara_channel layout](plots/klara_channel_layout.png)

## Curves

The model records below (`make efficiency-peak`, `make load-sweep`, `make imbalance`,
`make vibration`) were made on the previous version's model fit, before the range L boost, and
were not run again on this version.

Efficiency against peak, both ranges: the model at each corner (`make efficiency-peak`) with the
extracted runs as points (range H at 4 V from the sign-off run, range L from the peak sweep). The
model has no steady state at range L's 1.0 V end at ff_hot.

![efficiency against peak](plots/efficiency_peak.png)

Output and efficiency against load from 10 kOhm to 10 MOhm at the drives that give 1.5 V
(range L), 4 V and 5 V (range H) peaks at 47 kOhm (`make load-sweep`, model). Unloaded, the
output reaches 2.0 V at the 1.5 V drive, 5.5 V at the 4 V drive and 6.9 V at the 5 V drive.
The model holds the idle current at its 4.0 V value above 4 V, so it reads the light-load
output a little high.

![load sweep](plots/load_sweep.png)

Ripple and efficiency against electrode imbalance, electrodes 2 and 4 weaker than 1 and 3, at
range H's 4 V drive (`make imbalance`, model, tt). With the 100 nF output capacitor the ripple
grows from 3.2% to 6.3% of the peak output at 30% imbalance. With none it is 34 to 43%, and the
efficiency falls to 74 to 79%, because the output collapses between the electrodes' conduction
and the open switches conduct only once an input passes the output by a threshold.

![ripple against imbalance](plots/imbalance.png)

Start-up from a discharged output, range L, 1.5 V peak, ss_cold (`signoff sim` of `startup`,
extracted): 90% of the final 1.395 V in 12 cycles.

![start-up](plots/startup.png)

Five seconds of seeded vibration (`make vibration`, model, tt, seed 1): the range H drive of the
4 V peak, with its amplitude wandering by 30% rms (0.36 to 2.06 of the mean) and its frequency by
3% rms (587 to 672 Hz), from a discharged output. The output harvests 1,476 uJ of the 1,502 uJ
drawn, 98.3%. At the strongest stretches the output passes 6 V, over its absolute maximum, so a
real node needs a load or clamp that holds it under 5.5 V.

![vibration](plots/vibration.png)
