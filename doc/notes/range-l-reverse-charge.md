# Reverse charge at range L

Seen in the first whole sign-off run: range L reverse_pct 38.8% at tt, 62% at ss_cold and 37% at
ff_hot, one HS closure a window, and a range L trim that did not converge at ss_cold.

Cause: to bring the range L switch-on point down for the spread row, the HS sinks had been set to
1 : 1.02 with a 100 fF load on the sense node. With the switch on, the input sits only a few
millivolts above the output, where the sense current nearly equals its sink, so the sense node
hardly discharged and the switch stayed on well past the current's zero.

Tried: an extra 8 nA sink on the sense node while the switch is on. Range L recovered (0.1%), but at
range H the extra sink fought the gain stage at every switch-on, the closures rose from 5 to 13 and
the control current from 0.55 uA to 2.6 uA, so it was taken out.

Fix: 1 : 1.15 at range L, which leaves a net discharge at zero input, and a 32 fF load, which takes
the charging delay out of the switch-on point. Range L reverse_pct is 0.2 to 0.3% at the three
corners.
