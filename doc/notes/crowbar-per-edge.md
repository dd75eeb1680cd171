# Crowbar charge above the plan's 1 pC per edge

Seen in a four-channel run at range H, tt (schematic, trapezoidal at reltol 1e-4, Ip 220.6 uA),
with channel 1's comparators and buffers on their own ammeters from vctl:

| Block | Mean current | Closures a window | Charge a closure |
|---|---|---|---|
| klara_hscomp | 8.7 nA | 9 | static only |
| klara_hsbuf | 33 nA | 9 | 6.0 pC, of which about 2.6 pC is the power gate |
| klara_lscomp | 55 nA | 13 | 5.9 pC above its 8 nA of static current |
| klara_lsbuf | 52 nA | 13 | 6.5 pC, of which about 0.6 pC is the switch gate |

So the HS chain passes about 1.7 pC of crowbar charge an edge and the LS chain about 6 pC, against
the plan's 1 pC. The whole control current at range H is 0.60 uA, inside the 4 uA row, and the
efficiency rows hold with a wide margin, so this is left open.

Cause: the buffers have no bias line, so their first stages are limited only by long-channel
devices (0.42 by 40 um stacks, about 1 uA at 4 V), and they see on_n and on_ls edges that the
starved gain stages make in about a microsecond. The LS gain stage sees the slow climb of its
sense node at the end of every closure, with its pull-up at a few tens of nA.

Not fixed: a starved first buffer stage would need a bias port on the buffers, which the plan's
port list does not have.
