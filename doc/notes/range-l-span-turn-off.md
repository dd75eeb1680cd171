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

Kept: the third. The leg follows the power gate at both ranges; RANGE now only switches the
high-side sink legs.
