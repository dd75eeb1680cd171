# Range L at the low end of its span

Seen in the low_end rows (range L at 1.0, 1.1 and 1.2 V peak, trimmed from a charged output with
no state above the target standing in, then started from 0 V at the same drive; merged
extraction of the drawn channel, `signoff sim` on the version before this change):

| Corner | 1.0 V | 1.1 V | 1.2 V |
|---|---|---|---|
| tt | no running state at the target (running peaks from 1.040 V) | runs, starts in 16 cycles | runs, starts in 7 |
| ss_cold | no running state (from 1.145 V) | no running state (from 1.143 V) | runs, does not start (0.42 V after 40 cycles against 1.13 V) |
| ff_hot | runs, starts in 6 | runs, starts in 5 | runs, starts in 4 |

## Start from a discharged output

Cause: until the control runs, the power gates rest at ground, so an electrode reaches the
output only above the power PMOS's |Vtp|, and its negative half goes to the substrate diode. The
drive fixes the electrode's swing, so each volt below ground is a volt less above the threshold:
at ss, 0 C and 64.8 uA the electrode swung from -0.63 to +1.01 V and the output stalled at
0.38 V (extraction). A low-side clamp alone, ideal or drawn, took the output to 0.65 to 0.85 V,
where it wandered: between an NMOS threshold and the floor the comparators half work and lift the
power gate while the electrode is high, and the gate hold had already let go. A hold alone left
0.34 to 0.41 V; an ideal clamp and an ideal hold released by the bias started in 9 cycles
(schematic).

Fix: the gate hold keeps a second clamp on the power gate, on a node that a 0.2 pF MIM keeps with
out while the bias is off and that a bias unit sink empties once nbias runs. A new leaf,
klara_lowhold, keeps the low-side gate just under an NMOS threshold until the control runs: a
0.5 pF store, charged from the electrode while it is a PMOS threshold above out and clipped by a
4/0.5 um NMOS diode, feeds gate_ls through 20 MOhm. The electrode's negative half then stops at
about -0.45 V in the first cycles and nearer ground once the store is up. Once the buffer drives
gate_ls, the store follows it through the resistor.

## Running at the lowest peaks

Cause: at a 1.0 V rail the high-side buffer's switch-on path, two 0.42/8 um PMOS in series,
sits under its threshold and took about 60 us to lift pull_down, so a window's first closure came
153 mV past the output at ss, 0 C (57.4 uA). The electrode's peak is that overshoot, so no drive
gave a peak under 1.14 V at ss, 0 C or 1.04 V at tt. The leaf schematic, without the drawn
wiring on pull_down (note "The high-side buffer's pull_down loaded by its latch's well"),
reached 1.108 V at the same drive.

Fix: a switch-on path of eight bias units (40/1 um on pbias) in series with a 1/0.5 um PMOS on
on_n beside the stack. The bias bounds it at every rail, so range H's crowbar hardly moves.

## Attempts

Runs on the four-channel bench from a charged output (three cycles) or from 0 V (25 cycles), on
the leaf schematics or on the previous version's merged extraction with the sizes edited, as the
source says; the first schematic runs of the holds had an ideal 20 MOhm and 0.5 pF. None of the
dropped attempts was drawn. Range H figures are at the 227 uA drive, tt.

| Attempt | Source | Result | Kept |
|---|---|---|---|
| start-up holds | schematic, 0 V starts | ss_cold 64.8 uA starts in 10 cycles; ss_cold 57.8 uA stalls at 0.42 V; tt 52.2 uA at 0.28 V; running states unchanged | yes |
| power PMOS doubled (600 um) | extraction, edited | lowest running peak 1.042 V at tt, 1.143 V at ss_cold, as before | no |
| high-side gain NMOS 4/1 um | extraction, edited | 1.040 and 1.142 V | no |
| buffer stack 0.42/2 um | extraction, edited | 1.001 V at tt, 1.114 V at ss_cold; range H 97.96% against 98.22%, control 0.95 against 0.72 uA | no |
| buffer stack 1/1 um | extraction, edited | 0.999 and 1.106 V; range H 97.08%, 1.73 uA | no |
| switch-on path, 4, 8 or 16 bias units | extraction, edited | ss_cold 1.109, 1.105 and 1.104 V; range H 98.15, 97.99 and 97.84% | yes, 8 |
| low-side store clipped by a 1/1 um diode | schematic, 0 V starts | ss_cold 57.8 uA stalls at 0.56 V, tt 52.2 uA at 0.49 V | no |
| power PMOS doubled, with the holds | schematic, 0 V starts | 0.50 and 0.40 V | no |
| ideal low-side clamp and ideal hold released by the bias (analysis) | schematic, 0 V starts | 0.63 V at ss_cold 57.8 uA, 0.66 V at tt 52.2 uA | |

The low_end rows on this version are in the README (CI run, extracted). Two parts stay unmet
at ss_cold.

At a 1.0 V peak range L holds no running state: the lowest running peak is 1.033 V (52.1 uA,
output 0.86 V), and below that drive the control drops out. There the power PMOS sees at most
1.0 V of Vsg against its 1.085 V threshold at ss, 0 C, and the high-side pair's 20/5 um PMOS,
whose threshold is 1.150 V, run from a rail under the 0.95 V floor. A 1.0 V peak leaves the
output under 1.0 V at every corner (0.94 V at tt, 0.95 V at ff_hot), below the specification's
output range, so this part asks more than the specification.

From 0 V the 1.07 and 1.1 V peaks, whose running outputs are 1.004 and 1.047 V, stall at 0.469
and 0.550 V after 40 cycles; 1.2 V starts in 8 cycles. Two losses hold the passive output there,
as a probe of the 1.07 V start's twelfth cycle shows (57.36 uA, extracted, out at 0.463 V, the
electrode from -0.415 to +1.088 V). The store's charge PMOS is gated from out, and the body
diodes keep in within about 0.6 V of out, so the store charges in weak inversion only, to 0.38 V:
gate_ls sits at 0.33 V at the electrode's negative peak, under the switch's 0.87 V threshold, and
the substrate diode clamps the electrode. In the positive half the power gate rises to 0.29 V
with the electrode, so the body diodes carry the current with about 0.6 V of drop; nbias stays at
0.03 V. The attempts above took each loss away in turn: a higher clip stalled at 0.56 V, a
stronger power PMOS at 0.50 V, and an ideal clamp with an ideal hold together still at 0.63 V
(57.8 uA). So no sizing of the holds starts these peaks; the 1.2 V start passes 0.59 V in its
third cycle and climbs on, while the 1.1 V start turns back at 0.56 V. What remains is the
takeover itself, by a bias and comparators that would have to run from about 0.6 V, near 0.3 V
under the NMOS threshold at ss, 0 C; that was not attempted. Taking the power gate below ground
from the opposite electrode, as a cross-coupled rectifier does, would remove the body diodes'
drop, but it needs a port from another channel and must keep the gate from turning the PMOS on
backwards while the electrode is low; that was not attempted either.
