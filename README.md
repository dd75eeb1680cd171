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

The channel is drawn (`layout/klara_channel.tcl`, below) and every four-channel bench runs its
extraction with parallel fingers merged; the block benches (switch_on, drain, bias) run the
leaves' schematics, with the drain and closure-time benches on the extracted channel too. Every
figure in this table comes from the whole CI run of `make test` on this version (report in
`build/signoff/klara/report.json`); the last column gives the previous version's CI run, before
the start-up holds and the buffer's switch-on path. Range H is driven to a 4.0 V electrode peak
and range L to 1.5 V, with a 47 kOhm and 100 nF load; the span rows drive both ends and the middle
of each span and give the worst of the three.

| Row | Source | Limit | tt | ss_cold | ff_hot | Previous, tt / ss_cold / ff_hot |
|---|---|---|---|---|---|---|
| function_tt: vcr, range H | extracted | at least 0.95 | 0.973 | | | 0.973 |
| function: share_pct, range L | extracted | at least 90% | 99.8% | 99.8% | 99.3% | 99.8 / 99.8 / 99.7% |
| eff_h: efficiency, range H | extracted | at least 90% | 97.85% | 98.19% | 97.25% | 98.14 / 98.47 / 97.56% |
| eff_l: efficiency, range L | extracted | at least 75% | 97.12% | 97.26% | 96.81% | 97.21 / 97.27 / 96.95% |
| eff_h_stretch (stretch) | extracted | at least 95% | 97.85% | | | 98.14% |
| iq_h: control current, range H | extracted | at most 4 uA | 0.97 uA | | | 0.74 uA |
| reverse_h | extracted | at most 2% | 0.012% | 0.457% | 0.012% | 0.012 / 0.012 / 0.012% |
| reverse_l | extracted | at most 2% | 0.013% | 0.010% | 0.019% | 0.013 / 0.011 / 0.016% |
| reverse_h_span: worst of 2.5, 3.5 and 5.0 V | extracted | at most 2% | 0.014% | 0.138% | 0.015% | 0.013 / 0.059 / 0.016% |
| reverse_l_span: worst of 1.0, 1.4 and 2.5 V | extracted | at most 2% | 0.026% | 0.056% | 0.026% | 0.022 / 0.018 / 0.023% |
| drain: idle drain at 4 V, worse range | extracted | at most 100 nA | | | 88.8 nA | 87.8 nA |
| hs_on_spread_h: mean -/+ 3 sigma, 30 samples | schematic | -40 to 40 mV | +29.0 mV | | | +27.4 mV |
| hs_on_spread_l | schematic | -40 to 40 mV | +22.2 mV | | | +22.4 mV |
| ls_on_spread_h | schematic | -40 to 40 mV | -33.9 mV | | | -31.9 mV |
| ls_on_spread_l | schematic | -40 to 40 mV | -27.7 mV | | | -27.1 mV |
| startup: cycles to 90%, range L | extracted | at most 20 | 5 | 5 | 4 | 5 / 8 / 4 |
| bias_start: bias current at vfloor | schematic | at least 50% | 64.9% | 64.4% | 66.4% | 64.9 / 64.7 / 66.3% |
| closure_time_l: project row, range L closure at a 1.2 V output | extracted | at most 20 us | 6.4 us | 16.5 us | 2.0 us | 7.4 / 16.6 / 2.8 us |
| low_end_at_target: worst of 1.0, 1.07, 1.1 and 1.2 V | extracted | at least 1 | 1 | 0 (1.0 V) | 1 | 0 / 0 / 1 (1.0, 1.1, 1.2 V) |
| low_end_share: worst measured | extracted | at least 90% | 99.46% | 99.68% | 99.09% | 99.78 / 99.62 / 99.74% |
| low_end_start: worst, cycles from 0 V | extracted | at most 40 | 34 | 41 (1.0, 1.07, 1.1 V) | 6 | 41 / 41 / 6 |
| klara_channel eff_h (its own row) | extracted | at least 90% | 97.85% | | | 98.14% |
| model_agreement: model against transistors, worse range | model, extracted | at most 2 points | 0.17 | 0.30 | 0.23 | 0.19 / 0.33 / 0.40 |
| ripple_stretch: no output capacitor (stretch) | model | at most 40% | 45.3% | | | 46.2% |

The spread rows give the end nearer its bound. The start-up holds and the buffer's switch-on path
leave every row of the previous version met at every corner, and cost range H 0.3 points of
efficiency and 0.23 uA of control current. At ss_cold range H now returns 0.457% reverse charge at
the 4 V peak (0.012% before) and 0.138% at the worst span point, and range L 0.143% at its 1.2 V
low_end point, all inside the 2% bound; the cause was not traced. Every other reverse-charge
figure of the run is under 0.06%. The low_end rows fail at ss_cold and stand in `signoff/pending`
(Low end of range L, below). The model rows and the model bench's goals are in "Loss and error
model" (`doc/model.md`); two goals are still missed and stand in `signoff/pending`. The datasheet
(`doc/datasheet.md`) gives every row with its source.

"Crossings" (`make crossings`) and "Mismatch record" (`make mismatch`) ran on this version; "Peak
sweep" (`make peaks`) ran on the previous version, before the start-up holds and the buffer's
switch-on path, and was not run again. All three run the merged extraction of the drawn channel
where they run the channel. Their worst figures:

| Record | Version | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| crossings, high-side switch-on point with the output at 1.0 V, range H / range L | this | 34.2 / 22.0 mV | 38.7 / 39.6 mV | 33.0 / 17.6 mV |
| mismatch, reverse charge of the worst of 8 samples, range H / range L | this | | 0.87 / 0.048% | 0.014 / 0.024% |
| peak sweep, reverse charge of any running state, both spans | previous | 0.023% | 0.018% | 0.024% |
| peak sweep, range L floor running / from 0 V | previous | 1.1 / 1.1 V | 1.2 / 1.3 V | 1.0 / 1.0 V |

Every crossing and mismatch figure is inside its row's bound, and no high-side switch opens below
the output. The low_end rows below take the place of the peak sweep's range L floors on this
version.

### Low end of range L

The low_end rows judge range L at peaks of 1.0, 1.07, 1.1 and 1.2 V (their `at` key); 1.07 V is
the peak whose running output at ss_cold is 1.0 V, the bottom of the specification's output
range. One run of `benches/peaks.py --hot --no-stand-in --start-cycles 40` at each corner and
peak serves all three rows. The trim starts hot, as the span bench's does, and only a settled run
within 1% of the target counts (at_target); no state above the target stands in. share_pct is
that run's, and cycles_90 the first cycle whose mean reaches 90% of that run's output in a start
from 0 V at the same drive, a run that ends at that cycle or after 40. Where no running state
sits at the target, share_pct is not printed and cycles_90 reads 41. From the whole CI run of
this version, extracted; the CPU time is the case's ngspice runs:

| Corner | Peak | at_target (peak, output) | share_pct | cycles_90 | CPU |
|---|---|---|---|---|---|
| tt | 1.0 V | 1 (0.997, 0.941 V) | 99.79% | 34 | 191 s |
| tt | 1.07 V | 1 (1.065, 1.015 V) | 99.90% | 9 | 112 s |
| tt | 1.1 V | 1 (1.101, 1.053 V) | 99.46% | 8 | 127 s |
| tt | 1.2 V | 1 (1.192, 1.143 V) | 99.61% | 6 | 147 s |
| ss_cold | 1.0 V | 0 (lowest running peak 1.033 V) | not measured | 41 | 107 s |
| ss_cold | 1.07 V | 1 (1.069, 1.004 V) | 99.68% | 41 (0.469 V after 40 cycles) | 252 s |
| ss_cold | 1.1 V | 1 (1.106, 1.047 V) | 99.94% | 41 (0.550 V after 40 cycles) | 221 s |
| ss_cold | 1.2 V | 1 (1.210, 1.155 V) | 99.76% | 8 | 227 s |
| ff_hot | 1.0 V | 1 (0.990, 0.947 V) | 99.82% | 6 | 181 s |
| ff_hot | 1.07 V | 1 (1.068, 1.025 V) | 99.63% | 5 | 315 s |
| ff_hot | 1.1 V | 1 (1.092, 1.049 V) | 99.09% | 5 | 226 s |
| ff_hot | 1.2 V | 1 (1.200, 1.158 V) | 99.77% | 4 | 360 s |

Range L runs at every peak and corner but ss_cold 1.0 V, and starts from 0 V at every peak at tt
and ff_hot. At ss_cold and 1.0 V the lowest running peak is 1.033 V, at 52.1 uA with the output
at 0.86 V, and weaker drives drop out; a 1.0 V peak leaves the output under 1.0 V at every
corner. At ss_cold the starts at 1.07 and 1.1 V stall in the passive state, and 1.2 V starts in
8 cycles. These misses stand in `signoff/pending`, with their cause and attempts in the note
"Range L at the low end of its span". The start at tt and 1.0 V rests near 0.52 V from cycle 13
to cycle 24 before the control takes over, and reaches 90% in cycle 34.

### Idle drain by part

From `signoff sim signoff/klara.toml drain_parts --corner ff_hot` on this version (schematic
leaves, range H, inputs at 0 V, output at 4 V), each part of the four channels on its own
ammeter. The drain row above is on the extracted channel.

| Part | Drain |
|---|---|
| bias | 9.5 nA |
| four high-side comparators | 29.3 nA |
| four high-side buffers | 2.5 nA |
| four low-side comparators | 45.9 nA |
| four low-side buffers | 0.7 nA |
| switch, well and junction leakage | 0.4 nA |

## Use

The project needs ngspice, Magic, Netgen and KLayout, the sky130A kit under `$PDK_ROOT`, Python 3
with NumPy and Matplotlib, and `signoff`, the sign-off command installed on the design machines. Its last line
is the verdict, and only SIGNOFF PASS is signed off; while rows stand in `signoff/pending` a
whole run ends in SIGNOFF OPEN.

```
make main       # four-channel range H bench at the typical corner, on the extracted channel
make test       # the project's unit tests, then the whole sign-off run
make layout     # the drawn channel, build/layout/klara_channel.gds
make extract    # its extraction, matched, then its fingers merged
make crossings  # record outside CI: the blocks at the corners' crossings and the rails
make mismatch   # record outside CI: eight mismatch seeds of both ranges at ss_cold and ff_hot
make peaks      # record outside CI: range L from 1.0 to 1.6 V running and from 0 V, points inside both spans running
make load-sweep # model records outside CI, into doc/records: output and efficiency against load,
make imbalance  #   ripple against electrode imbalance, five seconds of seeded vibration,
make vibration  #   and efficiency against peak over both spans
make efficiency-peak
make model-speed # benchmark: a model cycle against a transistor cycle at tt
make datasheet  # the datasheet's plots in doc/plots from doc/records and a start-up run
```

`make datasheet` reads the start-up waveform from the last sign-off run; give another run's
`startup.data` with `STARTUP_DATA=path`.

`make thresholds` rewrites the device threshold table in `doc/thresholds.md`. CI runs `.ci/run`,
which installs what the project uses and calls `make test`. That runs two configurations:
`signoff/klara_channel.toml` (the drawn channel: DRC in both of the kit's decks, LVS,
capacitance-only extraction, its own locked row and the layout fault) and `signoff/klara.toml`
(every row of the specification, on the extracted channel, the model bench with its goals, and the two circuit faults).

## Cells

One block a file under `cells/`, as SPICE subcircuits. The top is `klara`, with ports
in1 in2 in3 in4 out vctl range gnd; RANGE is strapped to vctl for range H and to gnd for range L.

| Cell | Ports | Content |
|---|---|---|
| klara | in1 in2 in3 in4 out vctl range gnd | four channels and the bias |
| klara_channel | in out vctl range nbias pbias gnd | the nine leaves below; drawn, see Layout |
| klara_pswitch | in out gate well | 300/0.5 um power PMOS in 30 fingers |
| klara_wellsel | in out well | cross-connected PMOS pair, well at the higher of in and out |
| klara_gatehold | in out gate nbias gnd | grounds the power gate from in while out is still low, and holds it there until the bias runs |
| klara_hscomp | in vctl range nbias gnd on_n gate | common-gate stage, inverting gain stage, a turn-off leg that follows gate, and a range L boost while its input is up; on_n low turns the PMOS on |
| klara_hsbuf | on_n gate vctl pbias gnd | skewed first stage with a switch-on path of eight bias units, on_n latch and final stage; non-inverting |
| klara_nswitch | in gate_ls gnd | 60/0.5 um low-side NMOS in 6 fingers |
| klara_lowhold | in out gate_ls gnd | until the control runs, holds gate_ls just under an NMOS threshold from the electrode's peaks through 20 MOhm |
| klara_lscomp | in vctl pbias gnd on_ls | common-gate stage and inverting gain stage; on_ls high turns the NMOS on |
| klara_lsbuf | on_ls gate_ls vctl gnd | skewed first stage and final stage; non-inverting |
| klara_bias | vctl nbias pbias gnd | nano-amp beta multiplier with start-up, about 5 nA a branch |

klara_gatehold and klara_lowhold are additions to the plan's blocks. Without the gate hold the
power gates float up with their electrodes at start-up and the output never starts (see
`doc/notes/start-up-gate-float.md`); without its second clamp and the low-side level, range L
does not start from 0 V at the low end of its span (see `doc/notes/range-l-low-end.md`).

## Layout

![klara_channel layout](doc/plots/klara_channel_layout.png)

`layout/klara_channel.tcl` draws the channel in Magic with the kit's device generators and
straight wires, from one script a block (`layout/power.tcl`, `layout/high_side.tcl`,
`layout/low_side.tcl`, with `layout/common.tcl`). It follows the plan's floorplan, turned to
fit: the power PMOS at the top with the gate hold beside it, the comparators and buffers in an
n-well ring on out, and the NMOS switch at the bottom beside the low-side start-up level. Its
area, klara_channel.area_um2, is 49,398 um2, over the plan's 150 by 150 um; the range L boost
widened the high-side comparator's bottom row, the start-up level's 20 MOhm resistor and
16 by 16 um MIM raised the bottom row from 19 to 43 um, and the buffer's switch-on path, eight
40/1 um fingers across its top, raised the buffer by 4.8 um. The resistor is one serpentine of
the kit's generator, 46 segments of 58.455 um, which Magic extracts as the schematic's 2700 um.
The MIM capacitors stand well inside their cells, so the channel's metal3 keeps the 1.2 um that
a bottom plate needs. The high-side sinks sit in a two-dimensional common-centroid array with a
dummy ring, the high-side common-gate pair in two mirrored n-wells, and every n+
diffusion and n-well on in has its own p+ guard ring to gnd. Every port is labelled on metal in
the top cell. `layout/merge_fingers.py` merges Magic's parallel fingers and drops its shorted
dummies, keeping Magic's capacitance; the merged netlist still matches the schematic.

## CI time

Two whole CI runs of this version's circuit (`bash .ci/run` on clean clones of 1e35202 and of
7baae2b, with an empty HOME, 8 cores) took 44.0 and 44.6 minutes of wall time and 227 and 269 CPU
minutes, over the plan's 30 minutes and 150 CPU minutes; the previous version's took 40.9
minutes and 186 CPU minutes. Their figures are equal, but the same ngspice runs took 18% more CPU
time in the second, so CPU minutes vary by that much from run to run. In the first the command
benches' ngspice runs, summed from their logs, took 12,166 CPU seconds (203 CPU minutes), 2,466
of them in the low_end bench's twelve cases (Low end of range L, above):

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| model (transistor runs and block fits) | 665 s | 523 s | 884 s |
| startup | 536 s | 344 s | 857 s |
| span_l | 490 s | 659 s | 708 s |
| span_h | 514 s | 413 s | 660 s |
| efficiency_l | 470 s | 300 s | 734 s |
| efficiency_h | 286 s | 259 s | 398 s |

Seven runs take more than 10 CPU minutes, five of them at ff_hot, where range L's transistors make
24 high-side closures a window (model bench). The start-up bench now ends at the first cycle whose
mean reaches 90% (startup at ff_hot took 1,540 CPU s before). The deck benches take a few seconds
a run and the drawn channel's configuration about 5 minutes. The miss stands in `signoff/pending`.
On 2 cores the same CPU time would come to about 115 to 135 minutes of wall time; that was not
run.

## Documents

- `doc/datasheet.md`: the datasheet.
- `doc/model.md`: Loss and error model, its equations, its agreement with the transistors and its speed.
- `doc/peaks.md`: Peak sweep, the record of `make peaks`.
- `doc/records/`: the model records' tables, generated by their make targets, and the transistor points of the datasheet.
- `doc/design_review.rst`: the review findings R1 to R31 and R34 and what covers each.
- `doc/thresholds.md`: device thresholds of every bin used, at the sign-off corners and their crossings.
- `doc/crossings.md`: Crossings, the record of `make crossings`.
- `doc/mismatch.md`: Mismatch record, the record of `make mismatch`.
- `doc/notes/`: each design failure met, with its cause and fix, and the channel before and after extraction.
