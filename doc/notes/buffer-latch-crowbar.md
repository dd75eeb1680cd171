# Input latch fighting the gain stage

Seen after adding the on_n latch to both buffers, range H, tt (ideal bias stand-in): the control
current rose from 1.4 uA to 7.1 uA, and the output fell from 4.0 V to 3.8 V.

Cause: the first latch was a 0.42 by 2 um PMOS, stronger than the gain stage's NMOS near its
threshold, so every switch-on was a long fight between the two. In the LS buffer the latch also
fought the gain stage's NMOS on the switch-off edge, which is the slow one there, since the
low-side sense node climbs slowly to end the minimum on-time.

Fix: the HS latch is two 0.42 by 20 um PMOS in series (about 1 uA), and the LS buffer has none.
The HS buffer's share of the control current fell from 150 nA to 33 nA a channel.
