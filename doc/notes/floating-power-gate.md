# Power gate floating at mid-rail

Seen in the first four-channel run, range H, tt (bias replaced by ideal 5 nA sources while the bias
cell did not yet exist): after each switch-on the power gate sat at 1.7 V or 2.7 V for up to 45 us,
with the PMOS half on, and a quarter of the forward charge flowed while the gate was above vctl/2.

Cause: the HS gain stage lifted on_n with a 10 nA starved pull-up into the 100 fF of the buffer's
long-channel first stage, so on_n took tens of microseconds to rise. In that time the buffer's early
stage had released the final NMOS and the late one had not yet turned the final PMOS on, and the
gate was left floating.

Fix: the pull-up is 100 nA, and a 1 uA PMOS latch in the buffer lifts on_n to the rail once the
early stage has switched. The share of forward charge carried with the gate below vctl/2 rose
from 74% to over 99% in the same deck.
