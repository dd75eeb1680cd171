# Reverse charge at the ends of the span and under mismatch

Seen in the first span runs: range L read 2.8% reverse charge at a 1.1 V peak at tt and 3.8% at
a 1.0 V peak at ff, 70 C; review runs of the first cut had 7.2% at a 2.5 V peak at ff, 70 C.

Cause: a closure ends when the high-side sense node has fallen from vctl to the gain stage's
trip point, at the small net current that the sink ratio leaves at zero input. The last closure
of a window therefore outlasts the current's zero by a time that grows with the rail.

Tried, in order:
- A sink of one bias unit on the sense node while on_n is low, at range L only. The span ends
  fell to 0.02 to 0.3%, but the leg engaged before the gate had fallen, so the range L switch-on
  point rose from 34 to 60 mV at a 0.2 mV/us ramp (hs_on_spread_l failed).
- The same leg at a quarter of the unit, and then driven from the power gate instead of on_n.
  The point came back to 27 mV and every span end held at the three corners (0.05 to 0.4%). In
  the mismatch run on the extracted channel, though, 5 of 8 range H samples and 2 of 8 range L
  samples at ss, 0 C read 2.6 to 5.5%: a closure that starts at the tail of the window still
  lasts 70 to 100 us, because the gate buffer's opening path (two 0.42/20 um NMOS in series)
  is slow at a 1.4 V rail, and range H had no leg at all.
- A full bias unit on the leg at both ranges, with the opening path at 0.42/4 um: at ss, 0 C
  all 16 samples held, range H at most 1.22% and range L at most 2.00%.
- Twice that leg with the opening path at 0.42/2 um: range H at most 0.70%, but range L rose
  to 2.66%, since the shorter closures start more often at the tail of the window.

The third was kept at first, and on the extracted channel it failed at ff, 70 C: reverse_l read
2.61% and the range L span 2.46% at its 1.0 V end, where the closures restart at the tail of the
window. Then, on the extracted channel, one bench and corner each:
- The quarter leg at range L only, opening path 0.42/20 um: range L held at every corner (at most
  0.12%), but the range H span read 2.45% at its 5 V end at ss, 0 C.
- The quarter leg at both ranges, opening path 0.42/4 um: range H span at ss, 0 C 0.36%, but at
  ff, 70 C reverse_l 1.55% and the range L span 3.44% at its 1.0 V end.
- The quarter leg at both ranges, opening path 0.42/20 um: range H span at ss, 0 C 0.44%, at
  ff, 70 C reverse_l 0.65% and the range L span 0.28%.

Kept: the last. The leg follows the power gate at both ranges; RANGE only switches the
high-side sink legs.

It still misses under mismatch at ss, 0 C: 3 of 8 range L samples read 2.1 to 4.5% (the
mismatch record of the channel). In the worst sample one channel closes a third time with its
electrode 35 mV above the output, just before its peak, and the closure lasts 72 us, so the
electrode's current reverses through the closed switch for most of it. Closures at range L and
ss, 0 C last 60 to 100 us; to stay under 2% a closure begun at the peak must end within about
40 us. Tried on the extracted channel, eight samples of range L at ss, 0 C each:
- Opening path 0.42/8 um: 4 of 8 over 2%, at most 3.35% (ff, 70 C: reverse_l 0.73%, span 0.07%).
- Leg at half a unit (5/10), opening path 0.42/20 um: 6 of 8, at most 5.41%.
- Leg 5/10, opening path 0.42/8 um: 2 of 8, at most 4.18%.

None holds every sample; the closure's length at a 1.4 V rail, not the leg or the opening path
alone, sets the reverse charge. The miss was listed in the pending list until the closure-time
change below.

## Range L's closure time

The mismatch misses above, and the peak sweep's 2.2% at 1.3 V and 8.7% at 1.4 V at ss, 0 C,
came from closures begun near the electrode's peak that lasted 60 to 100 us. The closure-time
bench now bounds the time from the current's zero to the gate opening at 20 us. The attempts
below ran on Magic's extraction of the previous channel with the new devices written in beside
it, one channel on its own bias at a 1.2 V rail (closure time at ss, 0 C / tt / ff, 70 C), and
on the four-channel bench at fixed drives (tt 79.3 uA, the others 80.2 uA) for range L and
227 uA at tt for range H.

| Attempt | Closure time | Other figures | Kept or dropped |
|---|---|---|---|
| a range L sink of 5/2.5 on the turn-off leg, gain PMOS 1/0.5, buffer stacks 4 um | 12.2 / 5.5 / 2.2 us | range L efficiency 95.9 / 95.8 / 95.9% against 96.9%, 9 to 13 closures a window; at tt a closure 68 us after the current's zero (0.9%) | dropped: each closure ends at once, so the dumps cost a point, and the 1 : 1 pair still closes late near the peak |
| the turn-off leg's own sink at 5/2.5 at both ranges, same buffer | 15.4 / 7.4 / 3.2 us | | dropped with the one above |
| pair and leg boosted at range L, pair 1 : 1, leg 5/5, gated by the input | 15.7 / 6.9 / 2.5 us | range L efficiency 97.4 / 97.4 / 97.3%; range L switch-on point over 30 samples (schematic) +1.0 to +15.5 mV at mean -/+ 3 sigma | dropped: too little margin against a negative point |
| the same boost at both ranges | | range H 96.7% against 98.35%, control current 2.16 uA, 34 closures | dropped: the boost stays at range L |
| pair 8 : 12 | 16.3 / 8.0 / 3.3 us | range L point +16.1 to +30.6 mV; at ss, 0 C with the output at 1.0 V the points are 49.4 (H) and 48.4 mV (L) | dropped for the 1.0 V points |
| pair 8 : 10, leg 5/1.25, stacks 8 um (first stage's NMOS) and 20 um (PMOS) | 13.7 / 6.3 / 2.6 us | range L efficiency 97.0 / 97.1 / 96.8%; range H 98.35%; 1.0 V points 52.2 (H) and 45.7 mV (L) | dropped for the 1.0 V points |
| pair 8 : 9, leg 5/1.25, both stacks 8 um | 12.0 / 5.4 / 2.3 us | 1.0 V points 48.0 (H) and 38.3 mV (L); range L point +3.0 to +17.7 mV | dropped: 4.2 sigma from a negative point |
| pair 8 : 10, leg 5/1.25, both stacks 4 um | | range H control current 0.84 against 0.62 uA, efficiency 98.14%; 1.0 V points 48.5 (H) and 41.1 mV (L) | dropped: the first stage's crowbar at range H |
| pair 8 : 10, leg 5/1.25, both stacks 8 um | 11.8 / 5.3 / 2.2 us | 1.0 V points 48.9 (H) and 42.4 mV (L) | drawn, then changed below |
| the same, drawn, with the gain PMOS at 1/0.5 as in every row above | 13.0 us at ss, 0 C on the whole IP | range H at tt, 218.8 uA: 0.75% reverse charge, a closure 25 to 50 us after the current's zero; 98.32%, 0.65 uA | dropped: the stronger gain PMOS raises range H's trip point |
| the same with the gain PMOS back at 1/1 | 15.8 us at ss, 0 C on the whole IP | range H at the same drive: 0.01%, 98.37%, 0.60 uA | kept |

Kept: the last, drawn. In the CI run of this version the closure-time row reads 7.4 us at tt,
16.6 us at ss, 0 C and 2.8 us at ff, 70 C on the drawn channel, and 3.6 to 12.7 us at the
crossing corners. The switch-on points at a 1.0 V output stay past 40 mV at ss, 0 C, as before;
the crossing record gives the drawn figures.

On the drawn channel the reverse-charge records that missed now hold: the mismatch record's
range L samples read at most 0.068% (4.52% before) and the peak sweep's running states at most
0.024% on both spans (8.7% at 1.4 V, ss, 0 C before). Range H at ss, 0 C still reads up to 1.44%
in one mismatch sample, under the limit but over the 1% aim. The boost is off at range H; of
range H's control only the gate buffer's stacks changed (20 to 8 um).
