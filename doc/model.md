# Loss and error model

The model in `model/` integrates the four electrodes, the load and the four channels cycle by
cycle, with every block taken from short block benches run at the same corner. It runs about
two thousand times faster than the four-channel transistor deck, so the records that need
seconds of input (load sweep, electrode imbalance, vibration) run on it. The model bench in CI
(`benches/model.py`) fits it at each sign-off corner and holds it against the four-channel
transistor run of the extracted channel at the same electrode drive.

## Blocks

| Module | Block | Fitted from (`benches/blocks/`) |
|---|---|---|
| `electrode.py` | current source with 20 nF and 1 MOhm, fixed or wandering | none |
| `load.py` | 47 kOhm and 100 nF, or any other | none |
| `switch.py` | power PMOS and low-side NMOS as conductance tables, the low side's body diode | `switches.cir`: DC sweeps of the leaves (schematic) |
| `comparator.py` | switch-on point, delay against input slope, on-time, charge per closure, noise | `ramp.cir` and `closure.cir` on the extracted channel, `off_points.cir`, `charge.cir` and `noise.cir` on the leaves |
| `control.py` | idle current and the rail at which the bias starts | `idle.cir` (whole IP, extracted channels), `start.cir` |
| `system.py` | four channels, electrodes and load, one step at a time | none |
| `operating.py`, `records.py` | settled points, drive for a peak, load sweep, imbalance, vibration | none |

`model/fit.py` runs the block benches through the sign-off header and netlist of its corner and
writes `fit.json` into the run folder, and `model/parameters.py` checks every value on reading.

## Equations

Each step of length h is backward Euler over the five nodes. Electrode k obeys

    C (v_k' - v_k) / h = I_k sin(w t + phase_k) - v_k' / R - i_k'

with i_k' = G_high (v_k' - v_out') + G_low v_k' + j_k, and the output

    C_L (v_out' - v_out) / h = sum G_high (v_k' - v_out') - v_out' / R_L - I_control.

The channels meet only at the output, so every v_k' is a linear function of v_out', and the
output follows from one equation. Energy at the terminals is summed with each step's mean
voltage, so a closure that dumps the electrode's excess into the output loses exactly
C_s dV^2 / 2 in the switch, whatever the step.

The power switch conducts G_high = I(V_sg, V_sd) / V_sd from its DC sweep with the gate at gnd,
where V_sg is the higher of in and out. An open switch has its gate at vctl, so it is looked up
again with V_sg = in - out once the input passes the output by 0.3 V; this matters only with no
output capacitor. The low-side switch conducts with its gate at vctl, and its body diode is a
Norton pair taken from the off sweep.

A comparator arms when its input (in - out on the high side, in on the low side) crosses its
static point, and closes its switch a delay later. The delay is (V_dynamic(s) - V_static) / s
for the input slope s at the crossing, interpolated in log slope between the fitted ramps of 0.2,
4 and 11 mV/us, so a ramp of a fitted slope closes the switch at its fitted point. The switch
then stays on for its on-time, which scales with vctl and is taken from a closure transient at the
range's operating slope at two rails. The high side stays on past its on-time while the input is
above its static off point. The low side opens at the end of its on-time: its static off point
(-1 to -2 mV) would hold it on for the whole window, where the transistors open at -2 to -6 mV.
Each closure draws the fitted comparator and buffer charge from the output, on top of the idle
current. Under the start rail the control rests: the high-side gates sit at gnd, so the switches
conduct both ways as in start-up, and the low side conducts only through its body diode.

The rails are 2.5 and 5.0 V for range H and 1.4 and 2.5 V for range L; range L's lower rail is
its own operating output, since near the 1.0 V floor the on-time grows tenfold. The idle current
is fitted at 1.4 and 4.0 V and held beyond them, because at 5 V the low-side comparators alone
draw about 0.5 uA (tt), ten times their current at 4 V.

## Noise estimate

`.noise` of each front end at its static point gives the rms input-referred noise sigma of the
point and the rate nu of its upward crossings (Rice). A ramp of slope s reaches the point after
nu sigma sqrt(pi/2) / s noise crossings on average, and each one closes the switch early, so this
number stands for the chance of an extra closure on that edge. It is an estimate: ngspice has no
noise in transient, the rate depends on the 100 MHz band edge of the run, and the kit's poly
resistor body has no noise of its own in ngspice, so the bench injects its thermal noise.

## What the model leaves out

The model has no junction or subthreshold current at the inputs. At range L the transistor runs
show a steady 0.1 to 0.2 uA from the rectifier into each input while it sits above half the
output, which is most of their reverse charge there and which the model does not have. It also
leaves out the on-time's growth from one closure to the next (22.7 to 33.6 us at 5 V, tt) and
the gate and well capacitances on the output.

## Agreement with the transistors

The model bench at each corner (`signoff sim signoff/klara.toml model`, the same bench that CI
runs) drives both the model and the four-channel deck of the extracted channel with the
electrode current that gives the model a 4.0 V (range H) or 1.5 V (range L) peak. The goals are
project bounds in signoff/klara.toml; those still missed stand in the open rows with their
figures.

| Figure | Goal | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| agreement_pp (row model_agreement) | at most 2 | 0.30 | 0.06 | 0.81 |
| loss_ratio_pct, worse range | 80 to 120 | 109.6 | 98.0 | 126.0 (missed) |
| output_error_pct, worse range | -0.5 to 0.5 | -0.25 | +0.22 | -0.86 (missed) |
| reverse_error_pp, worse range | -0.5 to 0.5 | -1.12 (missed) | -0.24 | -0.57 (missed) |
| closures_error, worse range and side | -3 to 3 | -2 | -2 | -3 |
| ripple_pct, no output capacitor (stretch row) | at most 40 | 41.3 (missed) | 37.1 | 40.6 |

| Range H, 4 V peak | tt model / extracted | ss_cold | ff_hot |
|---|---|---|---|
| efficiency | 98.32 / 98.36% | 98.54 / 98.55% | 98.03 / 97.94% |
| mean output | 3.872 / 3.877 V | 3.871 / 3.862 V | 3.877 / 3.867 V |
| reverse charge | 0.00 / 0.05% | 0.00 / 0.03% | 0.00 / 0.08% |
| high-side and low-side closures | 8, 4 / 8, 6 | 7, 3 / 6, 5 | 11, 5 / 11, 8 |

| Range L, 1.5 V peak | tt model / extracted | ss_cold | ff_hot |
|---|---|---|---|
| efficiency | 96.61 / 96.91% | 96.94 / 96.87% | 96.06 / 96.87% |
| mean output | 1.408 / 1.411 V | 1.400 / 1.398 V | 1.414 / 1.427 V |
| reverse charge | 0.00 / 1.12% | 0.00 / 0.24% | 0.00 / 0.57% |
| high-side and low-side closures | 5, 3 / 5, 4 | 3, 2 / 3, 2 | 7, 5 / 8, 7 |

The fits cost 51 to 58 CPU s a corner and the two transistor runs 217 to 374 CPU s.

Four versions of the comparator's timing were tried against these runs, each recorded here with
its figures:
1. Rails 1.0 and 2.5 V at range L, control rails 1.5 and 5.0 V, and both switches held on past
   their on-time while the input stayed past the static off point: at tt, range L efficiency
   38.3% against 96.9%. The on-time at a 1.0 V rail (407 us high side, 813 us low side) ran
   into the next half cycle.
2. Range L rails 1.3 and 2.5 V, control rails 1.4 and 4.0 V, same hold: at tt, agreement 0.30,
   output -1.20%, reverse -0.52 points, closures -4 (range H low side, 2 against 6).
3. Range L rails 1.4 and 2.5 V, the low side opening at its on-time, and the open high-side switch
   conducting once the input passes the output by its threshold: tt output -0.39%, reverse -0.63,
   closures -2; ss_cold output -2.92% and reverse +7.10 (the high side held on at -2.4 mV of drop
   into the reverse current); ff_hot loss 126%.
4. As 3, with neither side held and every closure ended where its current reverses (the figures
   above).

The remaining misses are at range L. The model carries no current into the inputs while the
switches are open, where the transistor runs show 0.1 to 0.2 uA from the rectifier into each
input above half the output; that is most of their reverse charge at range L and moves with the
drive (0.46% at 79.11 uA and 1.12% at 79.62 uA at tt). At ff_hot the model's range L loses 0.8
points more than the transistors with one closure fewer on each side.

## Speed

`make model-speed` (tt, range H, 4 V peak, this machine): one cycle of the model takes 21.8 ms of
CPU and one cycle of the four-channel transistor deck with the extracted channel 40.9 s, a ratio
of 1,880. It is a benchmark and gates nothing.
