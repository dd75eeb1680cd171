# Corner-scaled length of the start-up level's resistor

Seen in the first drawn klara_lowhold, whose schematic scaled the resistor body by xpo_tc as the
bias resistor's does: `signoff extract signoff/klara_channel.toml klara_channel` and the lvs and
pex checks of `signoff run signoff/klara_channel.toml` stopped with "cannot work out the size
{0.0592+(2700-0.0592)*xpo_tc}", and the drawn channel's efficiency row and layout fault failed
with them. DRC passed.

Cause: the layout match sizes every device from the `.param` cards of the netlists that it
reads, and compares resistor lengths, while the corner's xpo_tc reaches only the simulations. A
default `.param xpo_tc=1` in a netlist would reach the simulations too, since the benches include
the corner's header first, and would replace every corner's value, the bias resistor's as well.

Fix: the start-up level's resistor has a plain length, 2700 um, in the schematic and in the
extraction. Only its size matters there: ngspice runs it at its 25 C value, about 6% under its
resistance at ss, 0 C and 12% over it at ff, 70 C.
