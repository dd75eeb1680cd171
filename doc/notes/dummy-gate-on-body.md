# Dummy finger with its gate on the body kept by LVS

Seen in the redrawn klara_lscomp: the sense device's outer dummy shares the sense source on in,
so its drain and source are on in; with its gate on gnd (its body) `signoff extract` failed with
one NMOS more in the layout than in the schematic, on in and gnd.

Cause: the sign-off match drops a dummy only when its drain, source and gate are one net. A gate
tied to the body is not enough there, although layout/merge_fingers.py drops such a device too.

Fix: the dummy's gate goes to in (a gate strap for in below the row), so all three terminals
are on in and the dummy is dropped. Every dummy in the low side has drain, source and gate on one
net.
