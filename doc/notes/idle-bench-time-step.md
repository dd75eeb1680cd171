# Idle current swinging in the model's idle deck

Seen in the model bench of the CI run with the start-up holds: the idle deck's supply current at
the 1.4 V rails swung by about 5% with a 1 ms period after the bias had settled (48 to 56 nA at
range H, tt), so the fit stopped with "i(vsupply_h_low) has not settled" at tt and ss_cold.

Cause: the integration, not the circuit. The deck let ngspice take steps of up to 20 us, and
with the gate hold's detect node, settled within nanovolts of ground under its bias sink, the
trapezoidal method carried a slow error in the supply current. The same deck without the
detect clamp settled at 52.2 nA, and with the clamp and steps of at most 2 us it settled at
52.3 nA (schematic leaves, tt).

Fix: the idle deck takes steps of at most 2 us; it runs in about 48 CPU s.
