# Layout build refused in the planted-fault copy

Seen in CI: the layout fault's build was judged failed, and its log held "Magic error: writing
out-of-date timestamp" for two generated PMOS cells. The clean build printed the same lines and
passed, because its result was the GDS file alone.

Cause: the layout script read each device's contacts from the cell's .mag file, written again
for every instance. The generator repaints a cell of the same parameters, and Magic prints this
line when a cell is written within the same second as its previous stamp. Whether it appears
depends on timing.

Fix: each device cell is written and read once, and the script writes no .mag file at the end,
only the GDS. The planted fault itself was also replaced: tying the sense dummy's gate to gnd
left its strap with one joint, and the script stopped before LVS could run. The fault now wires
the low-side gain stage's NMOS gates to the strap beside theirs.
