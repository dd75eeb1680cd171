# Low-side comparators at a 5 V output

Seen in the drain parts with the output raised from 4 to 5 V (schematic leaves): the four
low-side comparators drew 31.8 nA at 4 V and 525.5 nA at 5 V at tt, 23.9 and 364.7 nA at
ss_cold, 47.6 and 767.6 nA at ff_hot.

Cause: the source pair mirrored pbias with bare l=1 PMOS. At pbias, one such source of 22.5 um
carries 3.03 nA at 0.25 V across it and 5.15 nA at 5.5 V (tt), about 13% a volt. The replica's
source always has vctl less gate_cg across it, so its current, and the sense device's with it,
rose with the rail, and the 1.42 times wider sense source matched it only with its drain pulled
further from vctl. With the input at 0 V the idle sense node sat 0.55 V under vctl at 4 V, 1.10 V at 5 V and
1.48 V at 5.5 V (tt), so the gain stage's PMOS opened and its starved pull-up ran 10 pA, 123 nA
and 180 nA through both gain devices. At ff_hot the node sat 0.64 V under vctl already at 4 V
(1.6 nA through the gain stage).

Tried, on one comparator with its bias and the input ramped at 0.2 mV/us (tt, 4 V):
- The replica's source alone cascoded, the sense source bare: the idle node stays within
  0.3 V of vctl at 5 V only with a replica current that moves the switch-on point from -24 to
  -29 mV at range H, and the point then depends on the rail (-19 mV at 1.5 V).
- Both sources l=2 or l=4: at l=2 the node fell further (0.86 V at 4 V); at l=4 the point moved
  to -37 mV and the switch opened 5 mV above ground.
- Both sources under three l=1 shields of their own width, as in the bias's pbias diode: the
  node stays at the rail, but the shields' drains took the sense node from 41 to 77 fF and the
  point moved to -40 mV.

Fix: each source is a wide l=1 unit under a short shield (l=0.5, a quarter of the unit's width)
with its gate on pbias, which holds the unit at 0.06 to 0.13 V: the 34 um replica carries
3.98 nA with 0.5 V across it and 4.35 nA with 5.5 V (tt). Replica 34 um, sense 47 um
(1 : 1.38), shields 8.5 and 11.75 um. The idle node now sits within 0.11 V of vctl from 1 to
5.5 V at all three corners. Only the small shield's drain sits on the sense node, which carries
28 fF with its delay capacitor, against 41 fF before.

| Figure (schematic leaves) | before | after |
|---|---|---|
| drain_parts supply, 4 V then 5 V, tt | 59.6, 555.2 nA | 58.5, 63.5 nA |
| the same, ss_cold | 45.7, 388.0 nA | 44.6, 48.4 nA |
| the same, ff_hot | 87.0, 810.0 nA | 85.3, 93.3 nA |
| four low-side comparators at 4 V, ff_hot | 47.6 nA | 45.9 nA |
| low-side point, range H / L, tt | -24.7 / -22.7 mV | -26.2 / -20.7 mV |
| low-side point, range H / L, ss_cold | -26.2 / -25.5 mV | -27.7 / -22.8 mV |
| low-side point, range H / L, ff_hot | -23.2 / -20.7 mV | -24.7 / -19.1 mV |
| low-side opening, range H / L, tt | -1.5 / -1.5 mV | -0.6 / -1.4 mV |
| low-side opening, range H / L, ss_cold | +2.0 / +2.4 mV | +2.9 / +2.0 mV |
| ls_on_spread_h / _l, 30 samples, tt | -32.6 / -28.8 mV | -33.8 / -26.5 mV |

The drain row reads 87.7 nA at ff_hot on the extracted channel (89.4 nA before). The channel
grew from 33,939 to 36,085 um2, since the sense unit is a 47 um finger.
