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

The trial stays at 7 clocks. The detector's faster filter lets DETP settle in 4, but the search at slow then ended one code lower (below). The run now simulates 1595 ns instead of 1795 ns. The solver settings (reltol 1e-4, 5 ps steps at most) did not change in that step; TRTOL and the step changed later (below).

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

reltol 1e-3 in the deck on top of xtrtol 7 and 4 ps took only 6% fewer Newton iterations (1 260 620 at tt, 1 434 403 at slow, the time points unchanged) and ended the search at slow on code 35 instead of 36, with the swing at −2.72%. It was not taken.

`make search-ramp` (fast process and supply, 45 C) with the new setting ended on code 21 with the swing 1.60% above the target, against code 21 and +1.4% before (signoff sim on 8002087, 2026-12-26, 20.0 min beside other work). sar_io_check, the only other deck with XSPICE instances, checks logic levels and edges on a 100 ps step and keeps ngspice's TRTOL 1.

The same trade does not pay where the step is already set by the truncation error. ccnf_loop and detector_off have no XSPICE instance, so TRTOL is 7 there, and at tt their steps average 5.0 and 4.7 ps against the 5 ps maximum. A 10 ps maximum step gave ccnf_loop 15% fewer time points but a quarter of them rejected (267 against 290 s, phase margin 68.59 against 68.75°, settling 22.6 against 22.4 ns), and detector_off 8% more time points with 28% rejected (250 against 216 s). Both stay at 5 ps.

## Start-up and swing against code

The startup bench spent most of its steps before the core oscillates, on the tank noise source. A trrandom source sets a breakpoint at every 50 ps sample for as long as the run lasts, and ngspice shortens the step after each one, whatever the source's value. At slow the swing stands 60 dB above the noise (0.17 mV differential) by 340 ns, in the nominal run and in the samples that we looked at, so the run now stops at 350 ns and resumes with the noise at zero and its sample period past the end of the run. Until then the noise is the same, sample for sample. If a core had not started by 350 ns its tank would decay, so ending the noise can make a late start fail but never pass. The maximum step went from 5 to 10 ps, which lengthens the steps between noise samples; once the core oscillates, the truncation error keeps most steps below 7 ps. reltol went from 1e-4 to 5e-4 in the deck.

swing_code runs at reltol 1e-3 and at most 5.8 ps. The trapezoidal rule's frequency error sets how far its step can go, since the bench also prints f_mid_ghz. A 5.8 ps step alone saved only 2% of the iterations, because the rejected steps tripled; at reltol 1e-3 none was rejected.

All runs are signoff sim of 2026-12-26, one thread each, with other work beside them, so the iterations are the measure of cost. Each figure is compared with the bench as it was (reltol 1e-4, 5 ps, noise for the whole run).

| bench, run | setting | iterations | swing (mV) | power-up (ns) |
|---|---|---|---|---|
| startup, tt | as it was | 367 982 | 416.51, 416.53 | 205.01 |
| startup, tt | noise ends, 10 ps | 303 680 | 416.50, 416.50 | 205.46 |
| startup, tt | the same at reltol 1e-3 | 186 226 | 418.06, 418.07 (+0.37%) | 205.48 |
| startup, slow | as it was | 360 768 | 334.92, 334.93 | 242.55 |
| startup, slow | noise ends, 5 ps | 337 375 | 335.83, 335.82 | 242.55 |
| startup, slow | noise ends, 10 ps | 283 223 | 335.26, 335.26 | 243.22 |
| startup, slow | the same at reltol 1e-3 | 198 441 | 336.18, 336.17 (+0.38%) | 243.23 |
| startup, fast at 50 C | as it was | 409 169 | 474.80, 474.79 | 175.35 |
| startup, fast at 50 C | noise ends, 10 ps | 348 787 | 476.25, 476.19 (+0.31%) | 176.15 |
| startup, fast at 50 C | the same at reltol 1e-3 | 201 751 | 475.40, 476.29 (+0.32%) | 176.35 |

The deck as taken (noise ends at 350 ns, 10 ps, reltol 5e-4) read 417.32 mV and 205.48 ns at tt (+0.19%, +0.47 ns), 335.94 mV and 243.23 ns at slow (+0.31%, +0.69 ns) and 476.27 and 476.31 mV and 176.35 ns at fast and 50 C (+0.31%, +0.99 ns), in signoff sim of 2026-12-26 on the merged tree. Over four mismatch samples at slow, the same deck at reltol 1e-3 moved the swing by +0.38 to +0.52%, past the 0.5% that we accept, and at 5e-4 by +0.19 to +0.34% with the power-up 0.66 to 1.82 ns later, for 201 000 to 215 000 iterations a sample against about 360 000 before. We took 5e-4.

| swing_code at slow | iterations | swing at codes 59, 48, 40, 32 (mV) | f_mid (GHz) |
|---|---|---|---|
| as it was | 114 894 | 410.43, 352.52, 306.22, 256.28 | 5.31271 |
| 5.8 ps | 112 352 | 410.38 at code 59 | 5.30993 (−0.052%) |
| reltol 1e-3 | 103 098 | 410.63 at code 59 | 5.31228 |
| reltol 1e-3 and 5.8 ps (taken) | 94 394 | 410.57, 352.76, 306.55, 256.61 (at most +0.16%) | 5.30800 (−0.089%) |

## The model

A model run at tt spent half its time in the small-signal decks, although their sweeps take milliseconds. Every .ac and .noise in ngspice solves its own operating point, and on the macro each one failed the plain Newton run and the last step of gmin stepping, and went on through true gmin and source stepping, about 740 iterations a point. The small-signal decks now start with gmin stepping and give its last step 1000 iterations (noopiter, itl1), take the .op values from the operating point that the first .ac keeps (keepopinfo), give a code an .op alone where only its DC current is read, run the two searches a bit at a time in one deck, and never repeat a noise point as a tuning point. The detector run ends 1 ns after its ramp instead of 5 ns. The small-signal decks went from 126 to 30 s at tt and from 26 to 33 s to 18 to 20 s at slow and in the samples. Every figure that the model prints stayed the same to six digits at tt, slow and fast; in one mismatch sample the detector's lag moved by 0.09% and the trip by 0.002%, because code 63's frequency, which drives the detector run, moved in its tenth digit (signoff sim, 2026-12-26). The planted DAC slip still ends on code 51, outside model_code_tt.

The transient and the detector run, now 85 to 90% of a run at slow and in every sample, keep their steps and lengths. The transient reads its frequency 0.07% higher at 4 ps than at 5 ps, its swing is still moving at the end of each window, and a 7 ps limit on the detector run moves its trip by 0.5%.

## Where CI's time went after the settings

CI on c1ea5c8 (2026-12-26, a clean clone, 8 cores) took 42.9 min and 294.6 CPU-min, against 51.0 min and 348 CPU-min on 9c364dc on a machine of the same speed. By bench: calibrate 93.5 core-minutes (four runs of 21.6 to 25.0 min), the model 80.1 (20 runs), startup 67.2 (20 runs of about 3.5 min), swing_code 23.2, ccnf_loop 15.8, detector_off 12.1, the rest a few minutes. The budget of 140 CPU-min and 20 min on 8 cores is not met. Runs on this machine are also 10 to 20% slower when all 8 cores are busy than with a few, which is why the CI minutes are longer than the hand runs above.

Most of a run is the evaluation of the kit's device models: in startup at slow 79% of ngspice's time is the matrix load, 10% the factoring. The comparator's 45 transistors are a large share of it, although nothing strobes the comparator in startup, swing_code, ccnf_loop or the model's transient. A probe on a copy of the macro with the StrongARM taken out and CMP tied to VSS through 1 MΩ ran startup at slow in 88.5 s against 154.3 s for the macro as it is, with the same 202 600 iterations and the swing within 0.01% (plain ngspice through signoff sim, side by side, 2026-12-26). A bench that leaves out a block it never exercises is a change of what the bench simulates rather than of its settings, so it was left for the next step, below, with its own check.

## Fewer transistors to evaluate

Two things set the count of kit transistors that ngspice evaluates at every Newton iteration, beside the circuit itself.

Magic writes each finger of a transistor as its own device. The drawn core's four pMOS base and level-shift feeds (9 and 2 fingers of 5 µm a side) come out as 22 kit transistors, each with its own PSP evaluation, where the schematic has 4. `layout/merge_fingers.py` types out the extraction again with the fingers of each transistor merged, as an LVS tool merges them: fingers on the same gate, bulk, length and finger width, between the same two nets in either order, become one device with their widths, diffusion areas and perimeters added and ng counting them. Every net, the 243.2 fF of wiring, the resistors and the npn stay as Magic wrote them. The merged devices carry the schematic's own sizes (for the base feed w 45 µm, ng 9, as and ad 9.3 µm², ps and pd 53.72 µm). The kit's threshold and mobility mismatch of a device scale as 1/√(w·l) of the whole device, which is what the average of its fingers' own draws has. Its width and length terms (3 nm a device) do not average: the merged base feed draws its length term once, 0.3% of its current where nine fingers would average it to 0.1%, as the schematic's own device does, against about 0.5% from its threshold. Every configuration simulates the merged netlist (`extracted` of vco_core), and `signoff/core.toml` signs it off: its pex check takes it against the schematic and Magic's capacitance, and its lvs check still extracts the GDS itself. The planted CCNF slip, which changes the drawn core and its schematic alike, builds the merged netlist again, and the planted layout slip is still caught by lvs on the GDS, since Magic's own extraction refuses it before any merge.

The comparator's 45 transistors cost about half of every run in which nothing strobes it. In startup, swing_code and the model's transient STROBE stays low and DETEN high, so the StrongARM's tail is off and its latch is reset, and the rest of the macro sees only the gate load of its input pair on DETP and DETM. `benches/held_top.py` types out `benches/ccnf_vco_held.sp`, the macro's top level with the comparator as that load: 16 fF on each input, against 16.4 fF at tt and 16.2 fF at slow read as the imaginary part of the input admittance at 100 MHz with both inputs at 0.25 V, and pA to nA of supply current in the same run. Those benches read neither CMP nor the supply current. calibrate, detector_off, search_ramp, trial_settle and supply_split, which strobe the comparator or read CMP or the supply, keep the whole macro. The comparator is now the last block of the top level: with the mismatch libraries ngspice draws each device's mismatch in netlist order, so with the comparator in the middle the held copy gave the bias tree and the buffer other draws than the whole macro in the same sample (PB 233.0 against 236.2 mV in the first sample at slow), and the model's transient would not have matched its own small-signal decks. With it last, an operating point of that sample gave the same node voltages in both to eight digits.

Each step was checked on a probe: 40 ns of swing_code's deck at slow from its operating point, one thread each, four side by side (plain ngspice, 2026-12-26):

| netlist | seconds | iterations | time points | TP at 35 to 40 ns, max and min (V) |
|---|---|---|---|---|
| the macro as it was | 25.9 | 29 149 | 6 917 | 1.321361, 0.500222 |
| fingers merged | 17.6 | 29 148 | 6 917 | 1.321360, 0.500226 |
| comparator held | 13.7 | 28 850 | 6 917 | 1.321360, 0.500208 |
| both | 9.4 | 28 852 | 6 917 | 1.321360, 0.500212 |

Whole runs with both, against CI on c1ea5c8 (signoff sim, one thread each, up to eight side by side, 2026-12-26):

| bench, corner | minutes (CI) | figures (CI) |
|---|---|---|
| calibrate, tt (fingers merged only) | 11.8 (21.6) | code 26 (26), swing 299.14 (299.146) mV, supply 6.9295 (6.92947) mA, peak VCE 1.29905 (1.29907) V, band 5.26732 to 5.66861 (5.26732 to 5.66829) GHz |
| calibrate, slow (fingers merged only) | 13.8 (25.0) | code 36 (36), swing 297.27 (297.269), supply 6.75515 (6.75515), peak VCE 1.1764 (1.17639), band 5.16049 to 5.52212 (5.16049 to 5.52181) |
| ccnf_loop, tt (fingers merged only) | 2.4 (5.1) | phase margin 68.76 to 75.60° (68.75 to 75.60), settling 22.4 (22.4) ns |
| startup, tt | 0.91 (3.2) | swing 417.32 (417.317) mV, power-up 205.48 (205.481) ns |
| startup, slow | 0.91 (3.6) | swing 335.95, 335.97 (335.944), power-up 243.23 (243.234) |
| startup, fast at 50 C | 1.16 (3.6) | swing 476.28, 476.32 (476.268, 476.306), power-up 176.34 (176.345) |
| swing_code, slow | 0.37 (1.2 to 1.7 a sample) | 410.57, 352.75, 306.54, 256.58 mV at codes 59, 48, 40, 32 and f_mid 5.308 GHz, against 410.57, 352.76, 306.55, 256.61 and 5.30800 for the deck as taken above |
| model, tt and slow (before the detector run's change below) | | window swings and crests within 0.004%, trip 279.576 (279.581) mV at slow |

Every figure holds to 0.01%, and the band's top end to 0.006%; the rest of the minutes is the machine being less busy than in CI.

The mismatch samples are new draws. ngspice draws each device's mismatch in netlist order from the sample's seed, and the merged core draws fewer numbers, so every block after the core's first pMOS gets other draws than before, and the comparator's now come last. In CI (below) the worst startup swing over the 16 samples is 297.9 mV in sample 3, against 319.9 mV in sample 8 before; swing_code59 372.07 against 393.58 mV; the model's calibrated code 34 to 43 against 33 to 39, also highest in sample 3. Their means moved too: the startup swing over the samples from 340.6 to 324.9 mV (336 mV without mismatch), the code from 36.3 to 38.6, with a standard deviation of 12 to 15 mV and 1.8 to 2.3 codes between samples, so the two sets of 16 draws sit about three standard errors apart. The first five draws of sixteen seeds in a bare deck showed no pattern across seeds. We did not look further; every row holds with room on both sets. The model's trip, whose detector run instantiates its own detector and comparator, drew as before and read the same in every sample.

## The model's detector run

After these changes the detector run is the largest part of a model run, 86 of about 135 s at slow: the detector and the comparator, which it strobes twice, on a 361 ns ramp at gear and at most 10 ps, with a quarter of its time points rejected. Its own deck at slow, plain ngspice one thread each with the others side by side (2026-12-26):

| method, maximum step | seconds | time points (rejected) | trip (mV) | lag (ns) |
|---|---|---|---|---|
| gear, 10 ps (as run) | 83.8 | 59 929 (15 941) | 279.577 | 14.988 |
| gear, 20 ps | 87.4 | 65 326 (23 071) | 279.240 | 15.095 |
| gear, 10 ps, reltol 1e-3 | 47.0 | 36 132 (0) | 281.308 | 15.058 |
| trapezoidal, 10 ps | 59.5 | 39 258 (2 506) | 280.582 | 15.049 |
| gear, 7 ps | 68.5 | 55 477 (3 015) | 280.647 | 15.046 |
| trapezoidal, 7 ps | 76.8 | 51 605 (2) | 280.769 | 15.056 |
| gear, 5 ps | 87.7 | 72 238 (4) | 280.853 | 15.056 |
| trapezoidal, 5 ps | 83.5 | 72 232 (0) | 280.877 | 15.055 |

The trip settles near 280.87 mV at 5 ps, so the run as it is reads it 0.46% low, and the trapezoidal rule at 10 ps would read it 0.10% low in 29% less time. With the trapezoidal rule the model's code at slow went from 37 to 38 (at tt it stayed at 28), which is the edge of model_code_slow, 36 ± 2 from the transistors. A cost step should not move a row's figure to its bound, so the run keeps gear at 10 ps, and the model document states this step error beside the transient's.

## CI after these changes

CI on c334260 (2026-12-26, a clean clone, 8 cores, nothing else running) took 18.5 min of wall time and 129.9 CPU-min (user 128.8, sys 1.2), against 42.9 min and 294.6 CPU-min on c1ea5c8, which meets the budget of 140 CPU-min and 20 min on 8 cores, and the specification's 30 min. Core-minutes by bench: calibrate 49.5 (four runs of 11.2 to 13.5 min), the model 36.0 (20 runs, about 1.4 min of each in its detector run), startup 20.6, ccnf_loop 7.0, swing_code 6.6, detector_off 6.6, the rest 2.7. vco.toml's runs took 16.3 min on six cores and vco_fast.toml's 15.7 min on two, so the wall time has about 2 min to spare, and calibrate, 38% of the CPU time, now sets both. In calibrate the comparator, strobed once a trial, is still 45 of the 81 kit transistors, and the kit's R3 resistors weigh on every bench: the 40 ns probe of swing_code's deck above, with the fingers merged and the comparator held, ran in 6.0 s with every rppd and rhigh as an ideal resistor against 8.5 s with the kit's (plain ngspice, 2026-12-26). Neither is a setting of a bench.


## The coarse bands

The band bank adds nine kit transistors, six rhigh and fourteen MIM to every bench of the whole macro, and the varactor lost four of its seven devices. In a 130 ns transient of the held top level at tt (the model's transient deck, plain ngspice, one thread, 2026-12-26) the Newton iterations rose by 3% (108 421 against 104 851) and the CPU time of each iteration by about 28%. The first bank drove each switch from a four-transistor level shifter. An inverter on VDDA a bit does the same with two, and with the machine shared the two versions could not be told apart in time.

Two changes pay for it:

- The model's detector run now uses the trapezoidal rule with 100 ns ramps and 40 ns of settling, where it used gear with 150 ns ramps and 60 ns. Its own deck at slow went from 98 to 33 s of CPU (three runs side by side, 2026-12-26), and its trip from 279.46 to 280.41 mV, against 280.70 mV at 5 ps. The model's codes stayed at 23 at tt and 38 at slow.
- The small-signal decks of the model drop their plots after each point, and the band runs start from node sets and read their two-ports from one S-parameter run (doc/model.md).

The model's bands add about a minute a nominal corner, and nothing in the mismatch samples. ccnf_loop now runs the core with the band bank in the default band. Without it the core oscillated at 6.35 GHz at tt in that bench (5.47 GHz with it), above every band, and at fast and 50 C the collector current still wobbled by 1.1% of the code step before it, which the settling reading rejects.

CI on f31f8f6, before the bank went into ccnf_loop, took 18.4 min of wall time and 133.5 CPU-min (user 132.4, sys 1.1), with calibrate at 56.2 core-minutes, the model at 26.8, startup 22.3, swing_code 8.2, ccnf_loop 8.0 and detector_off 7.8. CI on ad3b37d took 21.6 min and 156.6 CPU-min (user 155.2, sys 1.4) with every bench 11 to 27% slower than on f31f8f6, and sar_flow, whose inputs did not change, took 1.5 min against 0.9. A fixed deck (the model's detector run at slow, alone) took 36.9 s of CPU right after that run, against 32.7 s with two other runs beside it an hour before. The machine was therefore slower during that run, and the bank in ccnf_loop accounts for about 2.6 CPU-min of the difference.

CI on dea803b, the final commit of the step, took 23.1 min and 164.8 CPU-min (user 163.3, sys 1.5), with the same figures as ad3b37d to the last digit. sar_flow took 1.3 min, and the detector deck at slow took 55.4 s of CPU alone just after it, against 31.9 s half an hour before. Both CI runs on ad3b37d and dea803b therefore measure the machine as much as the benches, and the budget stays in signoff/pending until a run at the usual speed measures it.
