# Drawn fingers leave the schematic's model bin

Seen in the first drawn klara_lscomp (schematic source pair w=25 and w=34 at l=1, drawn as 28 and
38 fingers of 0.89 um): with pbias from a 40 um diode at 3.75 nA and in at 0 V (ngspice, tt),
the extracted comparator draws 66 nA from vctl against 8.0 nA for the schematic, and gate_cg
sits at 0.70 V against 0.57 V.

Cause: the g5v0d10v5 models are binned on the device's w (0.42, 0.7, 0.75, 1, 1.5, 3, 5, 7, 10,
15 and 20 to 100 um), with a strong narrow-width shift in weak inversion. Mirrored from the same
40 um diode into 2 V, 25 um of PMOS at l=1 carries:

| Drawn as | Current |
|---|---|
| one device, w=25 | 2.77 nA |
| 5 fingers of 5 um | 5.37 nA |
| 10 fingers of 2.5 um | 8.38 nA |
| 28 fingers of 0.89 um (w=0.89 m=28) | 26.7 nA |
| w=24.92 nf=28 | 4.60 nA |

The last row also shows that merging fingers into one device with w and nf summed changes the
device: it matches neither the drawn fingers nor the schematic.

Fix: every matched device in the schematic is now written as it is drawn, with w for one finger
and m for the count, and the mirrors keep wide fingers (the low-side sources are one finger of
22.5 and 32 um, the high-side sinks units of 5 um like the nbias diode). layout/merge_fingers.py
merges identical fingers as w=finger, m=count, which ngspice simulates exactly as the separate
fingers. A pair written with m shares one mismatch draw sized for a single finger, so the
common-gate pairs stay single fingers.
