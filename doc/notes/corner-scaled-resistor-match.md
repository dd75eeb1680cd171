# Corner-scaled resistor lengths refused by the sign-off match

Seen in the first drawn klara_lowhold: `signoff extract signoff/klara_channel.toml klara_channel`
and the lvs and pex checks of `signoff run signoff/klara_channel.toml` stop with "cannot work out
the size {0.0592+(2700-0.0592)*xpo_tc}: it needs plain arithmetic on parameters set in the
schematic's files". The efficiency_h row, which simulates the extraction, and the layout fault,
which needs lvs to pass without it, fail with them; DRC passes.

Cause: the match evaluates every device size from the `.param` cards of the files that it reads,
in the schematic and in the project's merged extraction alike, and the corner's xpo_tc reaches
only the simulations. A default `.param xpo_tc=1` in those files would give the match its value,
but it would also reach the simulations: the command benches include the corner's header before
the netlist, so the later default would replace every corner's xpo_tc, the bias resistor's too.

Fix: none in the project yet. The schematic keeps the scaled length and `layout/merge_fingers.py`
writes the same expression into the merged extraction. A copy of the project that gave the match
`.param xpo_tc=1` in a schematic file of its own and left the merged length plain passed DRC,
LVS, extraction and the layout fault in `signoff run signoff/klara_channel.toml`, with
klara_channel.area_um2 of 48,716 um2 and efficiency_h at 98.04% at tt (285 CPU s). That copy
is no sign-off: its default would replace the corner's xpo_tc in a `--schematic` run.
