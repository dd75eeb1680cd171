# Start-up stall at ff, 0 C on the extracted channel

Seen in the crossing runs: from a discharged output at a 1.5 V peak, the extracted channel
stalled at 0.63 to 0.75 V at ff, 0 C and at ss, 0 C with low resistors and capacitors, and took
23 cycles at ss_cold, while the schematic started in 6 cycles.

Cause: below the floor the low-side comparator half works and drops on_ls, but the low-side
buffer opens its switch only when its pull_down node has risen through two 0.42/20 um PMOS in
series. At a 0.7 V rail these are deep in weak inversion, and the 13 fF of wiring that the
drawn node carries was enough to keep the switch gate near the rail through the positive half,
which shunted the electrode to ground. Runs with the wiring capacitance removed net by net
pointed at that node.

Fix: the two PMOS are 0.42/4 um. The extracted channel starts in 6 cycles at ff, 0 C, 11 at ss,
0 C with low passives and 9 at ss_cold.
