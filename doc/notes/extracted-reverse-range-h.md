# Range H reverse charge on the extracted channel

Seen in the first range H run on the extracted channel at tt: reverse charge 2.77% against
0.08% on the schematic, with efficiency 98.5%.

Cause: the drawn high-side sense node carries about 20 fF of wiring to ground and to in beside
its 4 x 4 um MIM load, so it fell more slowly and the last closure of a window outlasted the
current's zero.

Fix: the MIM load is 2 x 2 um. The extracted channel then read 0.05% at tt and 0.10 to 0.21% at
the other corners, and the switch-on points fell by about 1.5 mV.
