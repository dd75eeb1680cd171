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
| `comparator.py` | switch-on point, delay and on-time against input slope, charge per closure, noise | `ramp.cir`, `closure.cir` and `closure_zero.cir` on the extracted channel, `off_points.cir`, `charge.cir` and `noise.cir` on the leaves |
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
then stays on for its on-time, counted from the closure. The on-time follows the same slope: a
fast input drives the comparator's sense node further past the gain stage's trip point before
the switch closes, and the node then takes longer to fall back. Between the two fitted slopes it
is linear in log slope, and outside them it is held:

    T_on(s) = T_0 + (T_op - T_0) ln(s / s_0) / ln(s_op / s_0)

T_0 is the on-time of a high-side closure begun at the current's zero (`closure_zero.cir`, built
as the closure-time bench: the input approaches at s_0, the slope that the sine's current gives
20 us before its zero, and the current then reverses at the sine's slope), and T_op is the
on-time at the range's operating slope s_op, 4 or 11 mV/us (`closure.cir`). Both are fitted at
the two rails, and T_on follows vctl linearly between and beyond them. A high-side closure ends
only on its on-time, so one that outlasts the current's zero by T returns about Ip w T^2 / 2.
The on-time runs from the closure, not from a crossing of the off point: on the extracted channel
the sense node starts to fall as the switch closes whether the drop is held at +5 mV or falls
through zero, and at ss, 0 C the constant-current closure opens after 57 to 65 us with 5 to
17 mV of drop, above its fitted off point of -2.4 mV. The low side has its operating slope's
on-time only, and opens at its end or at once where its current reverses, as the extracted
channel does; its static off point (-1 to -2 mV) would hold it on for the whole window, where the
transistors open at -2 to -6 mV. Each closure draws the fitted comparator and buffer charge from the output, on top of the idle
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

The block benches drive one channel with a bias of its own, and the four channels' shared bias
makes every closure longer. In the four-channel deck at tt, range L, 1.5 V peak, the high-side
closures last 39.1 us at 3.8 mV/us and 25.8 us at 0.7 mV/us, where the fitted on-times give 28.7
and 21.9 us; with the deck's output held at 1.407 V they still last 38.8 us. A closure begun
at the current's zero on the whole macro, the other three inputs held at half the output, lasts
21.3 us at a 1.4 V rail and 34.6 us at 1.2 V, against 17.4 and 30.0 us on one channel, and 33.1
against 27.6 us after a 4 mV/us approach (extracted channel of commit 6e23b37, tt). The macro's
bias had not settled 1 ms after the rail came up, where one channel's had (its closure after a
4 mV/us approach then lasted 58 us), so these runs release the input at 4 ms.

A slow input that just reaches the static point near its peak closes the switch at once in the
model, since the delay at slopes under 0.2 mV/us is held at that ramp's, which is zero. Such a
closure may begin after the current's zero and return charge for its whole on-time: at ss_cold
and 90 uA the model's last closure begins 3 us after the zero and returns 0.40%, where the
four-channel deck's last closure opens 5 us before the zero and its 0.40% is the input current.

## Agreement with the transistors

The model bench at each corner (`model` in `signoff/klara.toml`) drives both the model and the
four-channel deck of the extracted channel with the electrode current that gives the model a
4.0 V (range H) or 1.5 V (range L) peak. The goals are project bounds in signoff/klara.toml; those
still missed stand in the open rows with their figures. The figures below are from the model
bench in the whole CI run of this version, on the extracted channel with the start-up holds and
the buffer's switch-on path.

| Figure | Goal | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| agreement_pp (row model_agreement) | at most 2 | 0.17 | 0.30 | 0.23 |
| loss_ratio_pct, worse range | 80 to 120 | 94.1 | 89.0 | 108.6 |
| output_error_pct, worse range | -0.5 to 0.5 | -0.57 (missed) | +0.65 (missed) | -0.55 (missed) |
| reverse_error_pp, worse range | -0.5 to 0.5 | -0.01 | -0.38 | -0.02 |
| closures_error, worse range and side | -3 to 3 | -2 | -4 (missed) | +6 (missed) |
| ripple_pct, no output capacitor (stretch row) | at most 40 | 45.3 (missed) | 34.7 | 42.7 (missed) |

| Range H, 4 V peak | tt model / extracted | ss_cold | ff_hot |
|---|---|---|---|
| efficiency | 97.91 / 97.84% | 98.17 / 98.16% | 97.05 / 97.29% |
| mean output | 3.868 / 3.870 V | 3.866 / 3.871 V | 3.872 / 3.893 V |
| reverse charge | 0.00 / 0.01% | 0.00 / 0.38% | 0.00 / 0.01% |
| high-side and low-side closures | 9, 4 / 9, 6 | 8, 3 / 8, 7 | 11, 5 / 12, 9 |

| Range L, 1.5 V peak | tt model / extracted | ss_cold | ff_hot |
|---|---|---|---|
| efficiency | 97.32 / 97.15% | 97.57 / 97.27% | 96.65 / 96.79% |
| mean output | 1.454 / 1.462 V | 1.452 / 1.442 V | 1.457 / 1.458 V |
| reverse charge | 0.00 / 0.01% | 0.00 / 0.01% | 0.00 / 0.02% |
| high-side and low-side closures | 17, 3 / 15, 4 | 12, 2 / 9, 2 | 30, 5 / 24, 7 |

| Fitted high-side on-time, range L, 1.4 V rail | tt | ss_cold | ff_hot |
|---|---|---|---|
| begun at the current's zero, slow input | 2.8 us | 6.7 us | 1.1 us |
| at 4 mV/us | 4.6 us | 9.9 us | 1.6 us |

The block runs for the fits took 146 to 166 CPU s of ngspice a corner, and the two transistor
runs 374 to 738 CPU s, on 8 cores beside the rest of CI.

Five versions of the comparator's timing were tried against these runs, each recorded here with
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
4. As 3, with neither side held and every closure ended where its current reverses: agreement
   0.30, 0.06 and 0.81 points at tt, ss_cold and ff_hot, loss 109.6, 98.0 and 126.0%, output
   -0.25, +0.22 and -0.86%, reverse -1.12, -0.24 and -0.57 points, closures -2, -2 and -3. No
   closure could return charge, so the model's reverse charge was zero at every drive.
5. As 4, with the high side ending only on its on-time and the on-time following the input's
   slope (the figures above). Range L's last closure of each half cycle comes at 1.1 to
   1.8 mV/us in the model and opens 21 to 33 us before the current's zero, so at the bench's
   drives no closure outlasts the zero; swept from 60 to 120 uA in 2.5 uA steps, the model
   returns up to 0.05% (tt) and 0.40% (ss_cold) where one does.

With the charge figures taken from each time step's trapezoid (note "Reverse charge from the
integration's ringing"), the transistors' reverse charge at the bench's drives is 0.01 to 0.02%
but for range H at ss_cold (0.38%, not traced), and the model's zero agrees within the goal. The "steady
current into the inputs" that versions 4 and 5 were measured against was that ringing. The model
closes the high side more often than the transistors at range L (two more closures a window at
tt, three at ss_cold, six at ff_hot) and the low side less often at range H (two to four); no
attempt at it has been made on the new control.

## Speed

`make model-speed` (tt, range H, 4 V peak, this machine): one cycle of the model takes 21.8 ms of
CPU and one cycle of the four-channel transistor deck with the extracted channel 40.9 s, a ratio
of 1,880. It is a benchmark and gates nothing.
