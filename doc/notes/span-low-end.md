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
