# Idle drain through the switched-off boost

Seen in the drain bench at ff, 70 C on the first drawn range L boost: 118.5 nA at range H and
91.5 nA at range L, against 87.7 and 74.7 nA before the boost and the 100 nA row. The drain's
parts put the extra 30 nA in the four high-side comparators (59.8 against 29.3 nA).

Cause: the three boost sinks (on gate_cg, sense and on_sink) shared one source node above
their enable and range switches. With the switches off that node floated, and the sinks, gated
by nbias, joined gate_cg to the sense node through their channels. The replica diode then fed
the idle sense node, which rose into the gain stage, and the starved gain stage conducted.

Fix: each boost sink has its own enable and range switches, so a switched-off sink connects to
nothing but its own node.
