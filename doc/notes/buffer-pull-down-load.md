# The high-side buffer's pull_down loaded by its latch's well

Seen in the merged extraction of the drawn channel: the high-side buffer's pull_down, the node
that sets the switch-on delay at a 1.0 V rail, carried 28.6 fF of wiring capacitance, 17.3 fF of
it to vctl. Its strap ran beside vctl's in the buffer's routing channel.

Cause: the strap was the smaller part. Moving vctl's strap a lane away took 0.9 fF off its
share; with the input latch's gate row left unwired, that gate alone carried 14.8 fF to vctl.
The latch's two 20 um fingers had gate pads (poly, li and metal1) on both sides, over the
latch's n-well on vctl, although only the lower row is wired.

Fix: the latch is drawn without its upper gate pads (3.0 fF less), pull_down has the channel's
top lane with an empty lane between it and vctl, and every PMOS pull_down (latch gates, stack
drain, boost switch drain) lands on the latch's gate row, which drops once between the two NMOS
drops, so the strap is 9 um long instead of 26 um. With the boost switch's drain added,
pull_down carries 21.6 fF, 13.8 fF of it to vctl.
