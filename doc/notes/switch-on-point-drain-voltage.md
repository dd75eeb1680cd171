# Switch-on points off target, and the spread row

Seen in the first switch_on run, tt, no mismatch (ideal bias stand-in): HS +38 mV at range H and
+51 mV at range L, LS -45 mV and -39 mV, against +30 mV and -30 mV, with a 1 : 1.9 ratio in both
comparators.

Cause: in the common-gate pair the sense device works at a drain voltage near the rail while the
replica is diode-connected, so drain-induced lowering adds to the designed ratio, more so at range H
where the rail is higher. The 100 fF load on the HS sense node added a charging delay of several
millivolts at the bench's 0.2 mV/us ramp.

Then, with 30 mismatch samples and the real bias, the sign-off judged the HS range L row at
43.6 mV: it holds the mean plus 3 sigma to the 40 mV bound, so with a +30 mV point the sigma must
stay near 3 mV.

Fix: the HS common-gate pair is 100 um2 and each sink 200 um2 (sigma 2.1 mV at range L, 1.6 mV at
range H), the sense node load is 32 fF, and the sinks are 1 : 1.15 at range L and 1 : 1.72 with the
range H legs; the LS sources are 1 : 1.45. A switch_on run at tt with 30 samples gave means of
+29.5 mV (H) and +32.6 mV (L), and mean plus 3 sigma of 34.3 mV and 38.9 mV.
