# Calibrate's run time

One calibrate run simulated 1795 ns in 33 to 35 min, about 720 000 steps at 2.8 ms each, and its three corners set CI's wall time of 52 min. The run time is the simulated time, times the steps per nanosecond, times the cost of a step, and each of the three moved.

## Where the steps and their cost go

We timed 120 ns of the tt deck by hand, from its operating point, on one thread each, with variants side by side (2026-12-26):

| deck | steps per ns | seconds |
|---|---|---|
| calibrate as it was (tank noise, sar_cal in d_cosim, 13 kit logic cells) | 376 | 121 |
| the same without the 13 kit cells | 376 | 85 |
| the same without any XSPICE instance (code held by resistors) | 260 | 49 |

Over 60 ns of steady oscillation, the tank noise source took 391 steps per ns against 329 with a kick in its place (the same deck with the logic). Without any XSPICE instance a kicked run took 203 steps per ns, and one adc_bridge alone, with no logic behind it and no input edge, already brought it to 330. We did not find why an event-driven instance shortens the analog steps; the clock's edges do not, since a run with the clock held still took as many. KLU in place of the default matrix solver saved 3% and was not taken.

## What changed

- The detector's filter went from 45 to 22 kΩ, so DETP follows the swing with 15 ns at slow instead of 28 ns, and a trial needs 4 clocks instead of 7 (see the note on the search's trial length).
- The start-up delay went from 25 to 15 clocks, from the power-up measured at slow under mismatch (the same note).
- The final code settles for 40 ns after DONE instead of 90 ns. Its step is one code, and the detector turning off moves the swing by less than 0.1% (detector_off).
- A 0.3 ns kick across the tank replaces the noise source. The run starts from its operating point, so the noise only seeded the oscillation, and the startup and search_ramp benches still build up from noise.
- sar_io keeps kit cells on CODE, STROBE and DETEN, which drive the macro, and on CMP, which the macro drives. CLK, RST_N, DONE and MISS connect to the bridges directly.

The run now simulates 1185 ns. The solver settings (reltol 1e-4, 5 ps steps at most) did not change.

## Check against the old timing
