# Bias start-up and the ff, 0 C floor

The bias is a beta multiplier with its degeneration on the PMOS side, so that the pbias diode and the nbias diode each sit in their own branch and each needs only one gate voltage plus about 0.1 V of headroom. Its start-up arms a kick on pbias with a capacitor from vctl and disarms it with a unit sink on nbias. Two earlier start-ups failed, and one corner crossing misses the start row. All figures below are schematic runs of the bias bench or of a ramp deck with the same loads.

## Start-up

| Start-up | Result | Cause |
|---|---|---|
| PMOS injector (1/4) into nbias, its gate held by a gate capacitor and charged by a pbias copy | tt: unit currents 0.9 pA at 11 ms, start_pct 0.01%; the core only started on the ramp to 4 V | The 24 source gates hold pbias near 0.8 vctl. The held gate followed vctl to 0.2 V through the charger's drain junction, so the injector gave pA into the 48 sink gates. |
| Same, 4/1 injector, 4/1 charger, MIM capacitor | passed the 10 ms ramp, but at ss, 0 C the currents settled 0.7 ms after the ramp, and after a 100 ms ramp they were at 7% of their final value 1 ms later | The injector into nbias is weak at ss, 0 C, where the PMOS threshold (1.08 V) is above the 0.95 V floor, and the nbias line soaks up its current. |
| NMOS kick on pbias through an inverter from the held gate, charger still a pbias copy | start_pct 9.6% at ss, 0 C | The charger's gate is the line that the kick pulls, so the kick ended near vctl = 0.85 V, before the core could hold its current, and the core then climbed on its own nA. |
| Kick (1/4) on pbias armed from vctl, disarmed by a unit sink on nbias | passed the 10 ms ramp, but after a 300 ms ramp at ss, 0 C the core sat at 28 pA 20 ms later | On a slow ramp the armed node lags vctl (0.4 V at vctl = 0.6 V), where a 1/4 kick does not pull. |

The fix is the last circuit with a 4/1 kick. Ramps to the floor from 10 us to 3 s at tt, ss 0 C and ff 70 C now reach at least 97% of the settled current 1 ms after the ramp, and in the bias bench the unit currents are within 2% of their settled values 0.13 ms after the ramp at the worst corner. Once started, the kick's leakage (20 pA at ff, 70 C, 4 V) is all that the start-up draws.

## Floor at ff, 0 C

At the crossing of ff models with 0 C, run at the ff, 70 C floor of 0.75 V, start_pct is 27%. A unit source there needs 0.746 V of gate drive at 5 nA, so neither it nor the pbias diode has headroom at 0.75 V, and no bias built on the unit source can pass. The 10/0.5 power PMOS threshold at ff, 0 C is 0.970 V (the threshold bench run with the ff models at 0 C), so the pin rule puts the floor there at 0.82 to 0.87 V, where start_pct is 53% at 0.82 V and 59% at 0.85 V. The case is not mended and stays listed until the floor at this crossing is decided. The other crossing, ss at 70 C, passes with 73% at 0.95 V and 70% at 0.82 V.
