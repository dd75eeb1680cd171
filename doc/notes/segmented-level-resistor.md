# Level resistor split into segments stalls the four-channel runs

Seen in the first drawn klara_lowhold, whose 2700 um resistor was drawn as 45 separate segments of
60 um joined on metal1, with the schematic split into the same 45 resistors. The efficiency_h
bench at tt (`signoff sim signoff/klara_channel.toml efficiency_h --corner tt --schematic`) ran
its first trim at 209 CPU s a cycle and reached a peak of 1.79 V against the 4.0 V target, with
two channels' gate_ls held near -0.78 V; on the merged extraction the third trim stopped with
"Timestep too small". The same bench on the schematic with the resistor as one device took 99 CPU
s a cycle and gave 97.97%.

Cause: the split alone; each of the 45 kit resistors brings its own head resistors and
voltage-dependent body.

Fix: the resistor is drawn as one serpentine of the kit's generator (`snake 1`), which Magic
extracts as one device. Magic counts its turns into the length, unevenly, so the segment length
is fitted: 46 segments of 58.455 um extract as 2700 um, the schematic's one resistor. The
generator leaves the serpentine's two contacts on li, so the cell adds their mcon.
