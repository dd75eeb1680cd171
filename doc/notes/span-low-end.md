# The low end of range L holds no steady state at 1.0 V at tt

Seen in the first span_l runs at tt: the trim never settled at a 1.0 V peak. Below about 48 uA
the control drops out and the output collapses to about 0.3 V with a peak near 0.75 V; at and
above it the rectifier runs with a peak of at least 1.08 V. From a discharged output the drive
near 58.6 uA climbs slowly between the two.

Cause: near the floor the peak does not rise with the drive. A weaker drive stops the control,
which unloads the electrodes and raises the peak.

Fix: the span bench tries the low end of range L hot (from the expected output), then from a
discharged output, and where neither holds a settled state within 1% of the target, it takes
the lowest settled state above the target, prints its peak (min_peak_v) and says so in its log.
Reverse charge is largest there, since the control is weakest. At ss, 0 C and ff, 70 C the
target itself is reached (passive at ss, 0 C).

## The half-working state and the bench's cost

Seen later: one span_l run at tt took 1,110 to 1,323 CPU s (design review, R26). After a run
that dropped out, the trim started the next from its falling output, about 0.5 V, between the
passive and the running state. There the simulator's time step collapses at unpredictable
moments: the same five-cycle deck took 356 CPU s, with 17,100 time points in its second cycle
against about 1,630 in a passive one (about 3 CPU s), 15,600 of them within a twentieth of
that cycle, and a copy with its drive rounded to five digits ran in 40 s.

Cause: a trim run could start anywhere between the two states, and every run of the bench
took five cycles whether its output had settled or not.

Fix: no run starts or stays between the two states. A hot run starts at the running output
for the target or above it, with the electrodes charged as in the running state, and ngspice
ends it where its output falls 15% below its start; a discharged run starts from 0 V and ends
where its output climbs past half the running output. A hot run settles in one cycle from that
start, so it takes three cycles, the last two measured. Where every running peak lies above the
target, the hot trim looks for the lowest one to within 5% in current, since near the floor the
peak also rises as the drive falls. The discharged trim starts from a closed-form guess of the
passive state and stops where the target would need a drive more than 5% above one at which
the passive state was left. The middle point runs first and corrects the first guesses at the
ends for the corner.
