# Low-side switch-on overshoot

Seen in the four-channel deck, range H, tt (ideal bias stand-in): with a 128 fF MIM load on the LS
sense node, and more so with the LS gain stage's pull-up cut to 12 nA, each electrode dipped to
-0.15 V and -0.38 V before its NMOS closed, and the output fell by 40 mV.

Cause: the LS sense node rests at vctl and must fall to the gain stage's threshold near 0.7 V
before the switch closes, a 3.3 V swing at range H. The MIM load, sized for the minimum on-time on
the climb back, slowed this switch-on edge more, and the charge that the electrode gathers below
ground is lost when the switch closes.

Fix: the load is 32 fF (4 by 4 um) and the pull-up a few tens of nA. The dip is -0.11 V, with
about 12 LS closures a window.
