# Guard-ring ties placed from the device's bounding box

Seen in the first drawn gate hold: 4 li.3 (local interconnect spacing) errors in both Magic's
full rules and the KLayout deck, at the guard rings of the two NMOS.

Cause: the ties (mcon and metal1 on the ring's li) were placed at a fixed offset inside the
device's bounding box, taken from a 10/0.5 PMOS. The generator's bounding box is not a fixed
distance from its ring: for an NMOS it reaches past the ring, by an amount that depends on the
size, and with gate contacts on one side only the diffusion moves off the cell's centre (by
0.18 um for a 10 um PMOS, 0.155 um for a 10 um NMOS). The ties landed beside the ring, next to
the gate contact's li.

Fix: `klara_device_pads` in layout/common.tcl reads the generated cell's own contacts (source and
drain strips, gate pads, ring taps), and every block places its vias and ties on those.
