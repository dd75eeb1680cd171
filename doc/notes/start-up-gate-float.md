# Power gate floating at start-up

Seen in the first start-up run, range L, 1.5 V peak, ss_cold: from a discharged output the output
rose to 0.24 V in the first cycle and then decayed to 0.1 V, and never started.

Cause: with out near 0 V the gate buffer has no supply, so nothing holds the power gate low. The
gate followed its electrode through the 0.6 pF of Cgs, to about half of the electrode voltage, and
Vsg stayed near 0.7 V against a |Vtp| of 1.08 V at ss, 0 C. The switch never conducted, and the
body diodes have no path from in to out.

Fix: a new leaf cell, the start-up gate hold (klara_gatehold), which is an inverter powered from
the electrode that grounds the power gate while in is a PMOS threshold above out, and lets go once
out passes an NMOS threshold, where the buffer's resting state holds the gate low. The same run then
reached 90% of its final output in cycle 6. The cell is an addition to the plan's block list.
