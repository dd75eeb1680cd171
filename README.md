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
the range L boost. Range H is driven to a 4.0 V electrode peak and range L to 1.5 V, with a
47 kOhm and 100 nF load; the span rows drive both ends and the middle of each span and give the
worst of the three.

RESULTS_TABLE

(1) The previous version's reverse charge was taken sample by sample, which counted the
trapezoidal method's step-to-step ringing of the input current (note "Reverse charge from the
integration's ringing"); on the same circuit the charge per step reads 0.011% (range H) and
0.007% (range L) at tt. Its span rows drove the two ends only.

The spread rows give the end nearer its bound. Range L's closures now end within 20 us of the
current's zero at every corner (closure_time_l, note "Range L's closure begun at the current's
zero"), and every reverse-charge figure of the run is under 0.1%. The boost costs range H
a little: its efficiency falls by 0.2 to 0.45 points and its control current rises, from the
8 um stacks of the gate buffer that the closure time at ss_cold needs (note "Reverse charge at the
ends of the span and under mismatch"). The model rows and the model bench's goals are in "Loss and
error model" (`doc/model.md`); two goals are still missed and stand in `signoff/pending`. The
datasheet (`doc/datasheet.md`) gives every row with its source. Open rows, the records not run to
their end on this version and the misses of the records stand in `signoff/pending`. The records
outside CI are "Crossings" (`make crossings`), "Mismatch record" (`make mismatch`) and "Peak
sweep" (`make peaks`); all are listed under Documents.

### Idle drain by part

From `signoff sim signoff/klara.toml drain_parts --corner ff_hot` on this version (schematic
leaves, range H, inputs at 0 V, output at 4 V), each part of the four channels on its own
ammeter. The drain row above is on the extracted channel.

| Part | Drain |
|---|---|
| bias | 9.5 nA |
| four high-side comparators | 29.3 nA |
| four high-side buffers | 1.5 nA |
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
| klara_channel | in out vctl range nbias pbias gnd | the eight leaves below; drawn, see Layout |
| klara_pswitch | in out gate well | 300/0.5 um power PMOS in 30 fingers |
| klara_wellsel | in out well | cross-connected PMOS pair, well at the higher of in and out |
| klara_gatehold | in out gate gnd | grounds the power gate from in while out is still low |
| klara_hscomp | in vctl range nbias gnd on_n gate | common-gate stage, inverting gain stage, a turn-off leg that follows gate, and a range L boost while its input is up; on_n low turns the PMOS on |
| klara_hsbuf | on_n gate vctl gnd | skewed first stage, on_n latch and final stage; non-inverting |
| klara_nswitch | in gate_ls gnd | 60/0.5 um low-side NMOS in 6 fingers |
| klara_lscomp | in vctl pbias gnd on_ls | common-gate stage and inverting gain stage; on_ls high turns the NMOS on |
| klara_lsbuf | on_ls gate_ls vctl gnd | skewed first stage and final stage; non-inverting |
| klara_bias | vctl nbias pbias gnd | nano-amp beta multiplier with start-up, about 5 nA a branch |

klara_gatehold is an addition to the plan's blocks: without it the power gates float up with their
electrodes at start-up and the output never starts (see `doc/notes/start-up-gate-float.md`).

## Layout

![klara_channel layout](doc/plots/klara_channel_layout.png)

`layout/klara_channel.tcl` draws the channel in Magic with the kit's device generators and
straight wires, from one script a block (`layout/power.tcl`, `layout/high_side.tcl`,
`layout/low_side.tcl`, with `layout/common.tcl`). It follows the plan's floorplan, turned to
fit: the power PMOS at the top, the comparators and buffers in an n-well ring on out, and the
NMOS switch at the bottom. Its area, klara_channel.area_um2, is 45,268 um2, over the plan's 150
by 150 um; the range L boost widened the high-side comparator's bottom row. The high-side sinks sit in a two-dimensional common-centroid
array with a dummy ring, the high-side common-gate pair in two mirrored n-wells, and every n+
diffusion and n-well on in has its own p+ guard ring to gnd. Every port is labelled on metal in
the top cell. `layout/merge_fingers.py` merges Magic's parallel fingers and drops its shorted
dummies, keeping Magic's capacitance; the merged netlist still matches the schematic.

## CI time

The last whole CI run (`bash .ci/run` on a clean clone of this version, with an empty HOME)
took 24.4 minutes of wall time on 8 cores. The two runs before it took 25.7 minutes (the same
benches before a refactoring that changed no output) and 27.2 minutes (with the model goals not
yet wired to rows), and every figure of the three was equal. In the 25.7-minute run the command
benches' ngspice runs, summed from their logs over the three corners, took
6,233 CPU seconds (104 CPU minutes): span_l, startup, span_h, efficiency_h and efficiency_l as
before, and the model bench 949 s (its block fits 144 s, its two transistor runs at each
corner 805 s). The deck benches (switch_on, drain, bias) take a few seconds a run and the
drawn channel's configuration about 3 minutes, so the whole run comes to about 110 CPU minutes,
inside the 150 of the plan; the last run's came to 5,924 CPU seconds. span_l tt remains the longest single run and so the wall time's
floor. On 2 cores the same CPU time would come to about 55 minutes of wall time; that was not run.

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
