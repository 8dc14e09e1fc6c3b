# Run time of the benches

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

- The start-up delay went from 25 to 15 clocks, from the power-up measured at slow under mismatch (see the note on the search's trial length).
- A 0.3 ns kick across the tank replaces the noise source. The run starts from its operating point, so the noise only seeded the oscillation, and the startup and search_ramp benches still build up from noise.
- sar_io drives CODE, STROBE and DETEN from the bridges through the pull-down resistance of the kit buffer that each pin had (68 Ω to 1.08 kΩ, measured at tt), loads CMP with 5 fF, and takes CLK, RST_N, DONE and MISS straight from the bridges.
- The fast corner's calibrate runs, at 50 C and at −20 C, moved to signoff/vco_fast.toml with the other fast stand-ins, which runs beside signoff/vco.toml on two of the cores. In one configuration they started only after every run of the locked rows had been handed out.

The trial stays at 7 clocks. The detector's faster filter lets DETP settle in 4, but the search at slow then ended one code lower (below). The run now simulates 1595 ns instead of 1795 ns. The solver settings (reltol 1e-4, 5 ps steps at most) did not change.

## Check against the old timing

Each candidate ran calibrate on the same circuit (the extracted core with Rct 52 Ω and the 167 Ω replica drop) at tt and slow, against the old timing (25 clocks of start-up delay, 7 clocks a trial, 90 ns after DONE, the tank noise source and the kit logic cells). All runs are signoff sim of 2026-12-26, several side by side on the 8 cores.

| timing | corner | code | swing (mV) | f_low (GHz) | f_high (GHz) | peak VCE (V) | minutes |
|---|---|---|---|---|---|---|---|
| old | tt | 26 | 297.92 | 5.2684 | 5.6699 | 1.2984 | about 35 |
| start-up 15, trial 7, kick, no kit cells | tt | 26 | 299.11 | 5.2682 | 5.6712 | 1.2990 | 18.0 |
| the same, trial 6 | tt | 26 | 299.48 | 5.2682 | 5.6725 | 1.2992 | 17.0 |
| the same, trial 5 | tt | 26 | 299.87 | 5.2687 | 5.6734 | 1.2994 | 15.5 |
| the same, trial 4, 40 ns after DONE | tt | 26 | 300.60 | 5.2693 | 5.6757 | 1.2997 | 15.6 |
| old | slow | 36 | 296.24 | 5.1610 | 5.5227 | 1.1757 | about 39 |
| start-up 15, trial 7, kick, no kit cells | slow | 36 | 297.15 | 5.1610 | 5.5240 | 1.1763 | 20.2 |
| the same with the tank noise source | slow | 36 | 296.86 | 5.1616 | 5.5246 | 1.1760 | 21.9 |
| the same, trial 6 | slow | 35 | 291.78 | 5.1592 | 5.5233 | 1.1761 | 18.1 |
| the same, trial 5 | slow | 35 | 292.35 | 5.1600 | 5.5252 | 1.1764 | 17.0 |
| the same, trial 4, 40 ns after DONE | slow | 35 | 293.16 | 5.1608 | 5.5279 | 1.1769 | 16.7 |

The timing that was taken, start-up 15 and trial 7, keeps the code at both corners and moves the swing by +0.40% at tt and +0.31% at slow, the band ends by at most +0.024% and the peak VCE by at most 0.6 mV, inside the 0.5%, 0.1% and 5 mV that we accept for a change of a bench's timing. Shorter trials moved the code at slow, and with it the swing by 1.5%.

`make search-ramp`, the search released 10 ns after a supply ramp at fast process and supply and 45 C, ended on code 21 with the swing 1.4% above the target under the new timing (signoff sim on be532d2, 2026-12-26).

The swing and the top of the band also read lower the later they are read, because the macro drifts from its operating point for microseconds. At tt, with a 4-clock trial and 90 ns after DONE, they read 300.38 mV and 5.6747 GHz (signoff sim, 2026-12-26), against 299.11 mV and 5.6712 GHz with a 7-clock trial, whose reading comes 360 ns later. Part of the gap between the old and the new timing is that drift, which the shorter run reads earlier.

## TRTOL with the logic in the loop

Any XSPICE instance makes ngspice cut the truncation-error tolerance TRTOL from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in the log). That is why one adc_bridge alone raised the steps per nanosecond above. `set xtrtol=7` before `tran` keeps the default, and the steps then sit at the maximum step for the whole run. The trapezoidal rule lowers a simulated oscillator's frequency by about (ω·Δt)²/12, so the longer steps show first in the band ends: with the 5 ps maximum step the band ends fell by 0.09 to 0.125% against the TRTOL 1 run. We held xtrtol at 7 and tried shorter maximum steps on whole calibrate runs at tt and slow, against the TRTOL 1 run of CI on be532d2 (the same circuit and timing). All runs are signoff sim of 2026-12-26 on main at 9c364dc with the deck's `tran` line changed, seven of them side by side with other work on the 8 cores, so their minutes are longer than alone; the time points and Newton iterations are exact.

| setting | corner | code | swing (mV) | supply (mA) | peak VCE (V) | f_low (GHz) | f_high (GHz) | time points (rejected) | iterations | minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| TRTOL 1, 5 ps | tt | 26 | 299.11 | 6.929 | 1.2990 | 5.26815 | 5.67118 | 682 597 (176 770) | 2 243 043 | 45.4 |
| xtrtol 7, 3 ps | tt | 26 | 299.15 | 6.929 | 1.2991 | 5.27065 (+0.047%) | 5.67279 (+0.028%) | 532 635 (0) | 1 704 619 | 38.0 |
| xtrtol 7, 3.5 ps | tt | 26 | 299.15 | 6.929 | 1.2991 | 5.26898 (+0.016%) | 5.67086 (−0.006%) | 456 873 (0) | 1 494 373 | 34.4 |
| xtrtol 7, 4 ps | tt | 26 | 299.15 | 6.929 | 1.2991 | 5.26732 (−0.016%) | 5.66829 (−0.051%) | 399 785 (2) | 1 338 690 | 31.4 |
| TRTOL 1, 5 ps (CI on be532d2) | slow | 36 | 297.16 | 6.755 | 1.1764 | 5.16102 | 5.52395 | | | 19.8 |
| xtrtol 7, 3 ps | slow | 36 | 297.29 | 6.756 | 1.1764 | 5.16369 (+0.052%) | 5.52608 (+0.039%) | 532 635 (0) | 1 860 756 | 41.2 |
| xtrtol 7, 3.5 ps | slow | 36 | 297.27 | 6.755 | 1.1764 | 5.16209 (+0.021%) | 5.52425 (+0.005%) | 456 873 (0) | 1 658 835 | 37.7 |
| xtrtol 7, 4 ps | slow | 36 | 297.27 | 6.755 | 1.1764 | 5.16049 (−0.010%) | 5.52181 (−0.039%) | 399 773 (0) | 1 533 064 | 35.8 |

The TRTOL 1 run at tt repeated CI's figures to the last digit. Its own steps carry a phase error too, which is why 3 ps reads the band higher than it. We took xtrtol 7 with a 4 ps maximum step for calibrate and search_ramp: the code stays, the swing moves by +0.01% (tt) and +0.04% (slow), the peak VCE by less than 0.1 mV and the supply by less than 1 µA, and the band ends by at most 0.051%, inside the 0.5%, 5 mV and 0.1% that we accept. It takes 41% fewer time points and 40% fewer Newton iterations than TRTOL 1 at tt. 3.5 ps sits closer still but costs 14% more points.

`make search-ramp` (fast process and supply, 45 C) with the new setting ended on code 21 with the swing 1.60% above the target, against code 21 and +1.4% before (signoff sim on 8002087, 2026-12-26, 20.0 min beside other work). sar_io_check, the only other deck with XSPICE instances, checks logic levels and edges on a 100 ps step and keeps ngspice's TRTOL 1.

The same trade does not pay where the step is already set by the truncation error. ccnf_loop and detector_off have no XSPICE instance, so TRTOL is 7 there, and at tt their steps average 5.0 and 4.7 ps against the 5 ps maximum. A 10 ps maximum step gave ccnf_loop 15% fewer time points but a quarter of them rejected (267 against 290 s, phase margin 68.59 against 68.75°, settling 22.6 against 22.4 ns), and detector_off 8% more time points with 28% rejected (250 against 216 s). Both stay at 5 ps.
