# Range L's closure begun at the current's zero

Seen in the closure-time bench (a range L high-side closure begun at the electrode current's
zero, output held at 1.2 V, extracted channel): the power gate opened 31.1 us after the zero at
tt, 62.4 us at ss, 0 C and 10.6 us at ff, 70 C. A closure that begins near the electrode's peak
returns Ip w T^2 / 2, so at ss, 0 C one such closure returned 2 to 9% of the forward charge in
the peak sweep and in the mismatch record.

Cause: at range L the comparator runs on the bias alone, a few nA. Once the switch is on, the
sense node has to fall from near the rail to the gain stage's trip point through the quarter-unit
turn-off leg, and at a 1.2 V rail and ss, 0 C the gain stage only lifts on_n once that node is
within about 0.3 V of ground. The 20 um stacks of the gate buffer's first stage then added a few
us more, and their gates loaded on_n. With the sink pair at 1 : 1 the node also keeps whatever
charge it has integrated near the peak, so the switch could close 60 to 70 us after the
current's zero.

Fix: while its input is above an NMOS threshold at range L, each comparator switches in a
second sink pair, 8/2 on the replica and 10/2 on the sense node (W/L 4 and 5 beside the base
pair's 0.5 each), and a 5/1.25 sink beside the turn-off leg's 5/20. The pair's 8 : 10 puts range L's static
point at about +8 mV, so the node leaks away what it gathered once the input falls back. The
input gates the boost, so it is off with the inputs at ground (the drain row) and switches on and
off far from the switch-on point. The buffer's stacks are 8 um long.

The figure shows the closure on the closure-time bench with the output held at 1.31 V, the
output at a 1.4 V peak, before (the previous commit's extracted channel) and after (the drawn
channel of this change), both on the whole IP with the bias settled. The gate opens 53.0 us after
the zero at ss, 0 C before and 9.7 us after; at ff, 70 C 9.5 us before and 1.9 us after.

![closure begun at the current's zero, before and after](../plots/closure_l.png)

The attempts, their figures and why each was kept or dropped are in "Reverse charge at the ends
of the span and under mismatch".
