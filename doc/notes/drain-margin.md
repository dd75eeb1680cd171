# Drain margin with the bias resistor's temperature coefficient

Seen once the bias resistor's body followed xpo_tc: 97.1 nA at ff, 70 C against 100 nA, where
the plan wants 90 nA.

Parts at ff, 70 C, range H, inputs at 0 V, output at 4 V (schematic, after the fix): bias
9.5 nA, four high-side comparators 29.6 nA, four low-side comparators 47 nA, buffers 3.2 nA,
switch and well leakage under 1 nA.

Cause: each low-side comparator carries two branches of 0.6 of the unit source, and its idle
point at 0 V input sits only about 25 mV from its trip point, so a smaller branch current lets
the sense node leave the rail and the gain stage conduct.

Tried:
- Longer low-side sources (l=2): 97.5 nA; at 0.7 of the current, 830 to 1,090 nA, since the
  idle sense node fell to mid-rail and the buffers conducted.
- Narrower sources at l=1 (0.7 of the width): 117 to 581 nA, the same failure.
- The bias resistor 7 and 11% longer: 96.1 and 93.5 nA, since the low-side comparators drew
  more as the bias fell.
- The high-side converter sink halved and a longer low-side gain PMOS: 93.9 nA.
- Low-side sources at 0.9 of the width with the ratio kept at 1 : 1.42: 88.9 nA.

Kept: the last, with the converter sink halved and the low-side gain PMOS at 1/2 um.
