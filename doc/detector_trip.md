# Peak detector and comparator

The amplitude search asks one question per step: has the swing on TP and TN reached VTGT − VREF? The peak detector turns the swing into a DC level, the replica turns the target into another, and the StrongARM compares them once per strobe. Both blocks work only while DETEN is high, which the search logic drives from the release of reset until DONE. With DETEN low they draw no current, and CMP is held low.

## Peak detector

Two npn13G2 followers (Nx = 2) are AC-coupled to TP and TN through 300 fF MIM capacitors, with their bases biased at VREF (0.85 V) through 45 kΩ rhigh resistors. Their emitters share the hold node, a 0.1 pF capacitor with a 160 µA bleed, so each follower carries 80 µA on average and charges the hold at its own crest. The bleed slews the hold at 1.6 V/ns, so the hold sags by about 0.15 V between crests and follows a falling swing within a few periods. The replica follower (Nx = 3) sits on VTGT through a resistor of a fifth of the value and carries the sink's 400 µA (345 µA at tt), five times a follower's current at 3.3 times its density. A 167 Ω rppd resistor between the replica's emitter and its sink lowers the replica level by a fixed drop. Both outputs pass equal RC filters (22 kΩ, 0.38 pF) to DETP (followers) and DETM (replica below its drop).

### Trip level

The detector trips about 7% below the target on a pure sine, on purpose. The calibrate bench reads the calibrated swing as half the peak-to-peak of each collector, and the Colpitts collector's even harmonics depress its crest against that reading. A follower holds the crest, so a detector that tripped on 300 mV of pure sine left the calibrated swing 7.4% high at tt, 7.6% at slow, 9.5% at fast and 50 C and 12.0% at fast and −20 C. A first cut with a 186 Ω drop tripped 9.7% low at tt and left the calibrated swing 5.6% low there and 0.2% high at fast and −20 C (signoff sim of calibrate, 2026-12-26), so the drop went to 167 Ω, about 7% at tt, which centres the four calibrated runs within ±3% (see the note on the swing bias). VTGT and VREF keep their values.

The replica's extra Vbe against the followers' crest loss is a Vt term, and so is any error left in it. With the replica at ten times the followers' density (Nx = 1) that error moved the trip by 4.8 points between −20 C and 85 C at fast. At Nx = 3 the Vt terms cancel to within a 2.8 mV span over the corners in short runs of the detector alone (see the note on the trip error against temperature), and the replica drop (replica_drop_mv below) carries the rest. The drop is the sink current, a mirror of IREF, in rppd. The rppd sheet has a temperature coefficient of 170 ppm/K and its contacts −950 ppm/K, so the drop barely moves with temperature. It follows the rppd corner, about 9% low at bcs and high at wcs, and the sink current partly makes up for that, because the mirror gives 10% less at slow and 7% more at fast (85 C). What is left shows at fast and −20 C, where the sink current is back near its tt value while rppd is still at bcs, and the trip error sits about 2 points above tt. That is the case where the collector's crest is depressed most, so the two partly cancel.

### Enable

NB comes from the bias block, which also feeds the output buffer from it and mirrors it into PB for the core, so the detector must neither load NB nor pull it when it switches. Its own bias starts from one 5u/1u nMOS unit on NB, 10 µA, with the DETEN switch in that unit's drain as a cascode. The current turns around in a pMOS diode (PG), is mirrored four times into a local nMOS diode (NG), and NG carries the bleed and the replica sink. With DETEN low the switch opens, a pMOS pulls PG to VDDA and an nMOS pulls NG to VSS, so the bleed, the sink and the local mirrors all carry no current.

The pull-up on PG has its gate on DETEN, a VDDD signal, so with DETEN high its gate sits only 0.2 V below its source on VDDA. It is a long, narrow device, so that this weak leak stays far below the 10 µA in PG. NB moves by at most 2.1 mV at either DETEN edge.

When DETEN rises, NG reaches its level in about 20 ns, the hold falls from its idle level at once, and DETP and DETM settle through their filters. Both are within 1% of their final values 113 ns after DETEN rises at slow, well inside the 21 clocks (420 ns) from DETEN rising to sar_cal's first strobe. With DETEN low the hold and the replica rise to their idle levels, near the crest and VTGT less a small Vbe, and the outputs follow.

## Comparator

The StrongARM runs on VDDA with an hv pMOS input pair (10u/1u), a cross-coupled latch, reset switches to VSS and a NAND SR latch that holds the result between strobes. STROBE is gated with DETEN in a NAND on VDDD and shifted to VDDA by a cross-coupled level shifter. CLKB follows SHIFTB, so evaluation starts about 1 ns after STROBE rises even at slow. A NOR on VDDD drives CMP from the SR latch and from the inverse of DETEN, so CMP is 1 when INP (DETP) is above INM (DETM), that is when the swing reaches the target, and 0 whenever DETEN is low. With DETEN low the level shifter holds CLKB at VDDA, so the comparator stays in reset whatever STROBE does and draws no current. The SR latch keeps its last decision through that time, so when DETEN rises again CMP shows it until the first strobe, as it does between any two strobes.

At slow the hv thresholds add up to more than VDDA, and a plain CMOS latch would regenerate in deep subthreshold. Two always-on pMOS from XP to OP and XM to OM keep the input pair's current flowing into the latch until the nMOS pair takes it over. They brought the decision at slow and 1 mV from 16 ns to 11 ns, at the price of some current into the losing side for the rest of the strobe.

| pin | block | use |
|---|---|---|
| TP, TN | peak_detector | tank nodes, through the coupling capacitors |
| VREF, VTGT | peak_detector | follower bias and target |
| NB | peak_detector | bias tree's nMOS diode gate, one 10 µA unit taken, no DC load |
| DETEN | both | VDDD logic, high while the search runs |
| DETP, DETM | both | filtered follower and replica levels |
| STROBE | strongarm | VDDD logic, evaluates while high and DETEN is high |
| CMP | strongarm | VDDD logic, held until the next strobe, low while DETEN is low |
| VDDA, VDDD, VSS | both | supplies |

## Testbenches

The detector and comparator have two plain decks, `benches/detector_trip.sp` for the trip and `benches/detector_enable.sp` for the DETEN checks. Both drive TP and TN with a 5.5 GHz differential sine on VDDA − 0.06 V through 200 Ω each. NB is built as the bias block builds it, from 20 µA into two unit diodes with 1 pF, and its PB branch hangs from the bench's own bias supply, so VDDA carries the detector and comparator alone. STROBE and DETEN come from PULSE and PWL sources through 1 kΩ and sg13g2_buf_2 cells on their own VDDD supply, as the search logic drives them, and CMP is loaded by an sg13g2_buf_1.

The two decks start alike. DETEN is low for the first 100 ns, with one strobe. DETEN then rises, and no strobe comes for 200 ns while the swing stays at 265 mV, below the trip.

In `detector_trip` the swing then ramps to 295 mV over eight strobes, 20 ns long and 140 ns apart, and the run ends 25 ns into the last one. CMP is read 19.5 ns after each strobe starts. The swing is the fundamental of (TP − TN)/2 over 20 periods, ending 10 ns (one filter constant) before each strobe. The strobes step the swing by 4.3 mV, so the trip is not taken from CMP alone. The bench reads DETP − DETM just before every strobe, finds the two strobes between which it changes sign, and interpolates the swing where it crosses zero. CMP must go from 0 to 1 once and stay there, and it must do so at one of those two strobes or the one after, because a difference within the comparator's offset of zero can land either way. A known-answer run of the swing and load arithmetic (a sine through 200 Ω into 10 fF) read 299.5 mV against 299.3 mV and 10.08 fF against 10 fF.

In `detector_enable` the outputs just before 300 ns set the reference for the time to ready. The swing then rises to 295 mV within 20 ns, and the strobe at 440 ns latches CMP at 1. DETEN falls 25 ns into that strobe, one more strobe comes 115 ns later, and the run ends at 620 ns. The run stops with an error if CMP did not read 1 at the strobe before DETEN fell, since CMP held low would then prove nothing. TP reaches the detector through the same unread 0 V sense source as in `detector_trip`, because CMP's reading at the rising DETEN edge depends on the time steps there.

Each deck runs through signoff at one corner, for example `signoff sim signoff/vco.toml detector_enable --corner slow`, and `make detector` runs both at tt, slow and fast. The figures are printed as `name = value`, and any measurement that fails ends the run with an error.

| figure | deck | meaning |
|---|---|---|
| trip_mv | detector_trip | swing per side at which DETP crosses DETM |
| trip_error_pct | detector_trip | trip_mv against 300 mV |
| cmp_delay_ns | detector_trip | STROBE rising to CMP rising at the strobe where CMP first reads 1 |
| replica_drop_mv | detector_trip | drop across the replica's rppd over the strobe period before that |
| cmp_overdrive_mv | detector_trip | DETP − DETM at that strobe |
| input_cm_v | detector_trip | DETM at that strobe, the input common mode of the pMOS pair |
| vdda_current_ua, vddd_current_ua | detector_trip | detector and comparator with DETEN high, averaged over seven strobe periods |
| tank_load_ff | detector_trip | capacitance seen from TP, including the 5 fF wire load |
| ready_ns | detector_enable | DETEN rising to the last time DETP or DETM is more than 1% from its value at 299 ns |
| nb_step_mv | detector_enable | largest move of NB within 50 ns of either DETEN edge |
| off_cmp_max_v, off_clkb_min_v | detector_enable | highest CMP and lowest CLKB while DETEN is low, before it leaves a tenth of VDDD on its way up and from 5 ns after it falls, each time with a strobe |
| off_vdda_current_ua, off_vddd_current_ua, off_current_ua | detector_enable | detector and comparator from 60 ns after DETEN falls to the end, a strobe included |

## Results

Run through `signoff sim signoff/vco.toml detector_trip` on 2026-12-26, schematic and no mismatch, with the 167 Ω drop and the 265 to 295 mV ramp: `--corner tt,slow,fast` (run r3_det) and `--corner fast --at temp=-20,50` (run r3_det_fat). These runs used the single bench that both decks come from, which ramped the swing and then turned DETEN off after the last strobe.

| figure | tt | slow | fast | fast, −20 C | fast, 50 C |
|---|---|---|---|---|---|
| trip_mv | 278.33 | 278.50 | 281.04 | 283.82 | 281.81 |
| trip_error_pct | −7.22 | −7.17 | −6.32 | −5.39 | −6.06 |
| replica_drop_mv | 57.7 | 56.3 | 56.6 | 53.4 | 55.5 |
| cmp_delay_ns | 7.18 | 11.43 | 6.05 | 4.48 | 5.04 |
| cmp_overdrive_mv | 2.90 | 2.61 | 0.06 | 2.29 | 3.53 |
| input_cm_v | 0.294 | 0.244 | 0.360 | 0.263 | 0.327 |
| vdda_current_ua | 530.0 | 476.3 | 568.4 | 541.2 | 559.6 |
| vddd_current_ua | 0.38 | 0.31 | 0.45 | 0.44 | 0.44 |
| tank_load_ff | 17.0 | 18.8 | 15.2 | 15.0 | 15.1 |
| ready_ns | 73.2 | 112.8 | 47.7 | 62.7 | 51.2 |
| nb_step_mv | 1.48 | 1.23 | 2.05 | 1.92 | 2.00 |
| off_cmp_max_v | 0.0028 | 0.0030 | 0.0033 | 0.0028 | 0.0033 |
| off_clkb_min_v | 1.400 | 1.300 | 1.500 | 1.500 | 1.500 |
| off_vdda_current_ua | 0.43 | 0.49 | 0.41 | 0.30 | 0.37 |
| off_vddd_current_ua | 0.017 | 0.014 | 0.017 | 0.018 | 0.017 |
| off_current_ua | 0.45 | 0.50 | 0.42 | 0.32 | 0.39 |

The two decks give the tt and slow columns to the digits shown (signoff sim of each deck at tt and slow, 2026-12-26, runs trip_tt2, enable_tt2, trip_slow and enable_slow). At tt every `detector_trip` figure matched the single bench to all printed digits, and so did nb_step_mv, off_cmp_max_v, off_clkb_min_v and off_vddd_current_ua. ready_ns came out 0.6 ps shorter (73.1843 ns against 73.1849 ns), because the single bench had its first ramp strobe 1 ns after the ready reference, and that edge changed the time steps just before it. off_vdda_current_ua read 0.4338 µA against 0.4335 µA, because DETEN now falls after 145 ns at 295 mV rather than at the end of the slow ramp. The detector_trip fast columns have not been rerun with the two decks. The window of off_cmp_max_v used to end where DETEN crossed half of VDDD on its way up, where the output NOR has already begun to release CMP, so its reading followed the time steps (8.5 mV at tt, and 13.7 mV without the unread source on TP); it now ends where DETEN leaves a tenth of VDDD. detector_enable with that window was run at all five settings (signoff sim, 2026-12-26, runs den_tt, den_slow, den_fast, den_f-20 and den_f50): every other figure of it matched the table to the digits shown, and off_cmp_max_v fell to the 2.8 to 3.3 mV in the table.

The trip error spans −5.4% to −7.2%, and −7.2% at tt. The −20 C run at fast is the high end, for the reason given under the trip level. Every decision came well inside the 20 ns strobe, and the detector was ready at most 113 ns after DETEN rose, well before sar_cal's first strobe. With DETEN low, CMP stayed within 3.3 mV of VSS and CLKB at VDDA through a strobe, and the blocks drew 0.3 to 0.5 µA. That figure is the hold, the replica and their filter capacitors still charging toward their idle levels in the 100 ns after DETEN falls. An operating point with DETEN low and no swing gives 0.01 nA at tt, 2.7 nA at slow and 0.6 nA at fast (hand runs opoff_tt, opoff_slow and opoff_fast, 2026-12-26, with the 186 Ω drop, which carries no current with DETEN low).

While the search runs the blocks draw 476 to 568 µA from VDDA, against 519 µA at tt for the detector before DETEN. The local bias takes 50 µA of it, and the mirrors give the sink 345 µA at tt rather than the nominal 400 µA, because their drains sit at different voltages.

DETP follows a 10 mV step of the swing with a time constant (63%) of 10.1 ns at tt and 15.2 ns at slow, against 19.8 ns and 28.1 ns for the detector with 45 kΩ filters (hand runs det_step of the detector and comparator alone, steps from 273 to 283 mV and back to 263 mV, 2026-12-26, with the 186 Ω drop). The filter sets that time, since the hold follows within a few periods. The smaller filter resistor also lets the comparator's kickback die away twice as fast.

The first gated cut with the 186 Ω drop gave −9.65%, −9.45% and −8.95% at tt, slow and fast, and −7.60% and −8.40% at fast and −20 C and 50 C (runs det_final and det_final_fat, 2026-12-26, on a 258 to 288 mV ramp, which no longer brackets the trip at fast and −20 C). The detector before DETEN (ratio-10 replica, no drop, 45 kΩ filters) gave +0.86%, +1.54% and −0.24% at tt, slow and fast in the earlier version of this bench (hand runs det2_tt, det2_slow and det2_fast, 2026-12-25).

## Input common mode at slow

With the drop in the replica branch, DETM sits at 0.244 V at slow at the trip, against 0.261 V with the detector before the drop. We checked the pMOS pair's range with the comparator alone at slow, its inputs through 45 kΩ and 0.38 pF, with 1 mV between them (hand runs cmp_od and cmp_cmsweep, 2026-12-25).

| input common mode (V) | decision time (ns) |
|---|---|
| 0.33 | 10.8 |
| 0.38 | 12.4 |
| 0.43 | 15.9 |
| 0.48 | 23.4 |

At 0.33 V and 0.1 mV the decision took 11.5 ns. The range for a decision inside the strobe therefore ends near 0.45 V, well above the detector's output at every corner.

## Not covered

These runs hold no mismatch. The follower and replica Vbe mismatch and the comparator offset are budgeted separately and need a fixed-seed mismatch run. The decks have no tank reactance at TP and TN, so the detector's small harmonic currents reach the tank nodes through 200 Ω, where a real tank would short them. The idle levels of the hold and the replica after a long time with DETEN low are higher than after the first 100 ns of `detector_enable`, so a detector enabled after a long pause settles a few nanoseconds later than ready_ns (each doubling of the step adds 0.7 filter constants, about 7 ns at tt). Every run prints a single warning from the HBT self-heating model ("temperature limiting function received NaN") during the operating point, with no visible effect on the results.
