# The channel before and after extraction

The four-channel benches at tt, run once each with `signoff sim signoff/klara.toml BENCH --corner
tt`, on the schematic channel (`--schematic`, no wire loads) and on the merged extraction
(`make extract`). Both ran at the same time as fourteen other ngspice runs on eight cores, so
the CPU seconds carry the same contention and compare with each other only.

| Figure | Range H schematic | Range H extracted | Range L schematic | Range L extracted |
|---|---|---|---|---|
| efficiency | 98.33% | 98.35% | 97.00% | 96.88% |
| reverse charge | 0.19% | 0.06% | 0.59% | 0.46% |
| closures a window, HS / LS | 14 / 10 | 8 / 6 | 10 / 6 | 5 / 4 |
| control current | 0.66 uA | 0.57 uA | 0.056 uA | 0.051 uA |
| CPU seconds a cycle | 61.5 | 48.8 | 30.4 | 18.9 |

The parasitic that moved most is the wiring on the comparators' sense nodes: 45.5 fF on each of
the high-side and low-side sense nodes in the extraction, against the 2 x 2 um MIM load of about
8 fF that the schematic carries. The sense node falls back to the gain stage's trip point more
slowly, so each closure lasts longer and a window needs about half as many. Fewer closures give
the control current (each closure charges and empties the power gate, 105 fF of wiring besides
the device) and the CPU time (each closure is a run of short time steps); they also end fewer
closures near the current's zero, which lowers the reverse charge. Efficiency moves by at most
0.12 points, since conduction loss, not the closures, sets it. The 180 capacitors of the
extraction cost less CPU time than the closures that they remove.
