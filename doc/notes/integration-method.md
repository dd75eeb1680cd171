# Integration method of the four-channel benches

Seen in the four-channel deck, range H, tt:
- With the default trapezoidal method and reltol, the current through each input ammeter alternated
  between about +7 uA and -7 uA from one time point to the next while the channel was idle. The
  reverse-charge figure counted the negative half and read 2.6 to 3.5% in two cycles out of three,
  and the closures per window (17 HS, 20 LS) and share_pct (89.8%) moved with the step size.
- With gear, the ringing went, but the efficiency read 100.02%: gear's charge integration lost about
  2.5% of the input energy.

Cause: trapezoidal integration rings on the 20 nF electrode capacitor, which reaches the input
only through a 0 V source, and gear damps the chatter and its energy with it.

Fix: the benches use the trapezoidal method at reltol = 1e-4 with a 1 us maximum step. Efficiency
moves by at most 0.06 points between reltol 1e-3, 1e-4 and 1e-5, and the closure counts are equal
from 1e-4 down. The reverse-charge figure still has a numerical floor of about 0.5 points (0.58% at
1e-4, 0.17% with a 0.5 us step, 0.07% at 1e-5 in one run), which is small against the 2% row. The
efficiency bench also checks that the energy at each input equals what its electrode model gave up,
within 0.5%.
