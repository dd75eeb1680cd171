# Planted fault: bias resistor drawn at half length

`tests/faults/bias_resistor_short.patch` draws the bias's poly resistor 1350 um long instead of
2700 um. In a beta multiplier the current is set by Ut ln 4.5 over that resistor, so every
comparator's bias doubles. It is the slip of a length typed for half the resistance, and it
moves the model, which fits the bias through its idle current and through the comparators'
timing.

The drain row catches it: the drain bench at ff_hot reads 177.4 nA with the patch against the
100 nA limit (89.4 nA without), from `signoff sim signoff/klara.toml drain --corner ff_hot` on a
patched copy. The model bench at tt on a patched copy (`signoff sim ... model --corner tt`) gave
these figures against the same bench on this version:

| Figure at tt | Without | With the patch |
|---|---|---|
| idle current, range H, 4.0 V | 60.2 nA | 120.1 nA |
| high-side on-time, range H, 3.9 V | 22.2 us | 9.8 us |
| high-side point at 11 mV/us, range H | 134.3 mV | 100.8 mV |
| model control current, range H | 0.32 uA | 0.50 uA |
| model efficiency, range H | 98.32% | 98.11% |
| model efficiency, range L | 96.61% | 96.86% |

The patch stays out of the product; sign-off applies it to a copy and requires the drain row to
fail.
