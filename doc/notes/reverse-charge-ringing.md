# Reverse charge from the integration's ringing

Seen in efficiency_l at tt (extracted channel): 0.46% reverse charge, most of it a steady 0.1 to
0.2 uA from the rectifier into each input while that input sat above half the output with both
of its switches open. The model has no such current.

Trace: one channel at range L with the output held at 1.5 V and the input held at 0.6 to
1.45 V (extracted channel) gives at most 22 pA out of the rectifier (ss_cold, 0.6 V) and takes
up to 0.86 nA into it at tt, 0.60 nA at ss_cold and 2.1 nA at ff_hot. The largest part, at
1.45 V, is the high-side comparator's sense PMOS (w=20 l=5) starting to conduct as the input
nears the output. A ramp at the bench's 3.3 V/ms moves 2 nA either way, about 0.6 pF. In the
four-channel run the input current alternates in sign from one 1 us step to the next, -115.5
and +111.9 nA while the input falls through 0.9 V, with a mean of -1.8 nA. With an ammeter on
each block of a schematic channel, the alternation sits in the power PMOS's charges (34 nA at
its in terminal, 81 nA at its gate), while its channel and junction currents stay under 1 pA.
The same run with the trapezoidal rule slightly damped (`.option xmu=0.49`) keeps the mean
(-2.0 nA) and loses the alternation at the power PMOS.

Cause: the trapezoidal rule leaves a capacitive current alternating in sign from step to step,
undamped, after each switching edge, and reverse_pct took max(-i, 0) point by point, so half
of that alternation counted as reverse charge. share_pct's forward charges took it in too.

Fix: the measurement gives each step the mean of its end currents, the charge that the
trapezoidal rule moves through the meter, before it splits forward from reverse; a test adds
2 uA of such ringing to known charges, which read 2.6 points of reverse charge before.

| Run (tt, extracted) | reverse_pct before | after | share_pct before | after |
|---|---|---|---|---|
| efficiency_l, earlier comparator | 0.455% | 0.007% | 99.745% | 99.865% |
| efficiency_l, comparator of the 5 V fix | 0.532% | 0.007% | 99.645% | 99.876% |
| efficiency_h, earlier comparator | 0.056% | 0.011% | 99.360% | 99.387% |
| efficiency_h, comparator of the 5 V fix | 0.097% | 0.011% | 99.531% | 99.565% |

The last efficiency_l run repeated with `xmu=0.49` and the earlier measurement reads 0.0085%,
so the damped integration and the step means agree. Nothing needs adding to the model: what
remains at the input is the sense current and junction leakage above, a few nA into the
rectifier, and the input's 0.6 pF.
