# Model of the VCO macro

The model predicts what the transistor benches are too slow to give at every corner and mismatch sample: the oscillation frequency across VTUNE, the swing against the tail code, the code that the search settles on, and the phase noise at 6 MHz offset. Its phase noise is a Leeson estimate built from .noise, and every figure it prints comes from the model. Each parameter comes from short ngspice runs of the macro's own blocks at the corner and sample that signoff hands it, so nothing is carried over from one corner to another and nothing is fitted to a transistor result that the model is later compared with.

The model lives in `model/` and runs as the command bench `model` of `signoff/vco.toml`. `make model` runs it once at tt, slow and fast and judges each row at its own corners. With the mismatch samples of the calibrated_code row it is

    signoff sim signoff/vco.toml model -j 3

Its decks, logs and outputs are left in the run's folder under `build/signoff/`. The datasheet can import the Leeson function as `from model.leeson import phase_noise_dbc`.

## Runs

A run at tt or slow makes these ngspice runs, in this order. At fast (85 C) the transient is left out, see below.

| run | circuit | what it gives |
|---|---|---|
| transient | the whole macro with its comparator held in reset as its gate load (`benches/ccnf_vco_held.sp`, since STROBE stays low), mid VTUNE, kicked across the tank, code 52, 42, 34, 26 for 40, 30, 30 and 30 ns | swing, crest and frequency over the last 10 ns of each window |
| small-signal | the whole macro at its operating point at mid VTUNE, the window codes and code 63 | .op (collector currents, V(E), VCM) at the window codes, and at code 63 .ac with a unit differential current into TP/TN and then into EP/EN, 4.5 to 6.5 GHz |
| detector | peak_detector and strongarm driven by a sine through 200 Ω, 40 ns to settle, then the swing ramped from 0.85 to 1.2 times the target and back in 200 ns, and 1 ns more | trip level and the detector's lag |
| small-signal, one for each bit of the searches | the same, at the trial code of each search | .ac as above for the search on the two-port, .op alone for the search on the fitted curve |
| small-signal | the same, at the calibrated code and the window code next to it, where not run yet | .op at the first and .ac at the second |
| calibrated, closed | the whole macro at the calibrated code, VTUNE at 0.15 V, VDDA/2 and VDDA − 0.15 V | .ac as above, .noise across TP–TN at RF, .noise at EP and EN from 1 kHz to 10 MHz, and .ac at every 0.1 V of VTUNE for the tuning curve, except where that meets one of the three points |
| calibrated, open | the same with the CCNF loops opened at F as in `ccnf_noise` (1 kH from LS to LF, 1 F from LF to VSS) | .ac and .noise as above |
| nodes | the closed macro at the calibrated code and mid VTUNE | every node voltage, the starting point of the band runs |
| bands, one for each bit of the band searches | every band at its trial code and mid VTUNE, with S-parameter ports | two-port, for the band's swing curve |
| bands | every band at its code and each tuning point | two-port |
| band noise | every band at its code at the three VTUNE points, without ports | .noise across TP–TN at RF and at EP and EN |
| transient, band 7 and band 0 (tt only) | the held macro as in the first transient, in the band, one window of 40 ns at the band's code | frequency and crest over the last 10 ns |

The runs from nodes on belong to the coarse bands (see below) and are made only in the nominal run of a corner, never in a mismatch sample. The small-signal runs close the loop through the same break, written as 1 pH and 1 fF (see the note on the model's operating point). Every .ac and .noise solves its own operating point, which costs far more than its sweep, so a run asks for no more operating points than its figures read. A point with an .ac takes its .op values from the operating point that the first .ac keeps (option keepopinfo), a code whose DC current is all that is read gets an .op alone, and the two searches try their bits side by side, one run for each bit. The plain Newton run from the junction guesses did not converge on the macro at any corner, so these decks go straight to gmin stepping (noopiter) and give its last step up to 1000 iterations (itl1). With the default of 100 that step failed at tt, and each operating point went on through true gmin and source stepping.

In the CI run on f31f8f6 (2026-12-26, one thread a run with the other benches on the 8 cores) a nominal run with the bands took 1.96 min at tt, 1.67 min at slow and 0.67 min at fast, and a mismatch sample at slow 1.24 to 1.66 min. The transient and the detector run, about half a minute each, are most of a sample, and their steps and lengths stay as they are because the figures move with them. In the transient at tt the swing still moves by 0.05 to 1% over the last 5 ns of a window. Both carry a step error, which the figures below include:

- The trapezoidal rule reads a simulated oscillator's frequency low by about (ω·Δt)²/12, 0.24% at 5 ps and 5.4 GHz, and in scratch runs of the tt decks (2026-12-26) a 4 ps step read the first window's frequency 0.07% higher than the 5 ps step. frequency_error_pct, +0.21% at tt against model_frequency's ±1%, therefore holds about 0.2 points of the transient's step error, which makes it read high.
- The detector run, at the trapezoidal rule and at most 10 ps, reads the trip at slow 0.10% below its value at 5 ps (280.41 against 280.70 mV, plain ngspice of the model's deck, 2026-12-26). Before the bands it ran at gear with 150 ns ramps and read the trip 0.46% low, at three times the cost (the note on run time).

The band runs come on top in the nominal run of each corner, and the mismatch samples leave them out. On 2026-12-26, one thread a run with two runs side by side, they took 27 s at tt, 40 s at slow and 8 s at fast, and the two transients of the bands took 27 s more at tt (scratch runs on the bank's first sizing). The nominal runs took 150, 176 and 74 s of CPU at tt, slow and fast without the bands and 230, 218 and 98 s with them, a difference that also holds the machine's own spread (the unchanged detector run took 86 s in one tt run and 101 s in the other). Every small-signal deck now drops the plots of a point before the next one, which leaves the figures as they were and took the calibrated run at slow from 9.2 to 6.1 s.

## Frequency

The tank and core are treated as a two-port between the collectors (C, across TP–TN) and the emitters (E, across EP–EN), in differential quantities. The two .ac runs give its admittance Y(f). Q1 is a common-base stage with its base at RF ground, so its transconductance g enters Y only through the matrix M = [[0, −1], [0, 1]], because it takes g·v_e from E and gives it to C. At the operating point g is the small-signal g0, read as −Re(Y_CE). As the swing grows, the fundamental transconductance g* falls below g0 until

    det(Y(f) + (g* − g0)·M) = 0,   that is   g* − g0 = −det Y / (Y_CC + Y_EC)

holds with a real g* at one frequency f0. That frequency is the model's oscillation frequency. When two frequencies qualify, the model takes the one that needs the least compression, and it reports no oscillation when none gives 0 < g* ≤ g0.

A plain LC resonance of the small-signal admittance reads 1.5 to 2% above the transistors, because the emitter's loading falls as Q1 compresses and C1 then reaches the tank through C2 (see the note on the model's frequency). The compressed two-port brings that error below 0.2%. The varactor's and Q1's capacitances stay at their small-signal values.

## Swing and the search

For each transient window the model reads the frequency from the zero crossings of TP − TN, the swing as the fundamental of (TP − TN)/2 by a least-squares fit, and the crest as the peak of the larger side above its own average. The crest is what the AC-coupled full-wave detector holds, and it runs about 5% below the fundamental because the collector waveform is flattened at its top. A window whose swing still falls by a tenth within its read time is taken as not oscillating.

The square of the swing grows about in proportion to Q1's DC current above the start-up current, so the model fits crest² (and swing²) against the collector current of each window's code, read from the .op of that code:

    A² = c0 + c1·I + c2·I²      (a straight line when only two windows oscillate)

Beyond the currents of the windows the curve goes on along its tangent, so that a quadratic cannot turn back where it has no data, and it reads zero below start-up. The search of `sar_cal` then runs on that curve, with the current of each trial code from its own .op, so that the DAC's real steps (mismatch included) reach the search. Bits 5 to 0 are tried, a bit is kept while the crest is below the trip level, and the result is one more than the kept bits, saturating at 63.

The trip level comes from the detector run. DETP − DETM crosses zero once on the way up and once on the way down. Both crossings lag the swing by the same delay, so the pair gives the delay and the trip level together. The comparator must read 0 before the ramp and 1 after its top. Its own offset is left out, as in `detector_trip`.

The model also runs the search on a curve of its own without the transient. From the compression g*/g0 of each code, the swing follows from an exponential junction behind an emitter resistance: gm = Ic/Vt and r_ee = 1/g0 − 1/gm (per side), the junction's fundamental transconductance is Gm = 1/(1/g* − r_ee), and Gm/gm = 2·I1(x)/(x·I0(x)) gives the junction's drive x·Vt. The tank amplitude is then x·Vt·(1 + Gm·r_ee)/|k|. This `balance_code` reads about 5 codes below the fitted one at tt and 6 below at slow, because that amplitude runs 3 to 9% high. It is printed at every corner, and at fast it is the only code there is.

## Phase noise

The phase noise is Leeson's estimate at each of the three VTUNE points,

    L(Δf) = 10·log10[ (2·F·k·T / P) · (1 + (f0 / (2·QL·Δf))²) · (1 + fc / Δf) ]

in the form of T. H. Lee and A. Hajimiri, "Oscillator phase noise: a tutorial", IEEE JSSC 35(3), 2000, eq. (1), with T the corner temperature and Δf = 6 MHz. The parameters come from the compressed two-port at f0, where v = [1, k] with k = v_e/v_c, and from the two-port with Q1 taken out (Y_p = Y − g0·M).

| parameter | from |
|---|---|
| loss G | v^H·Re(Y_p)·v, so that the tank, the varactor, the DAC seen through C1/C2 and the loads together take G·\|v_c\|²/2 |
| loaded Q | (2π·f0/2)·v^H·(dB/dω)·v / G, stored energy over loss |
| tank power P | (1/2)·(2A)²·G with A the fitted swing at the calibrated code, scaled to the other VTUNE points by the ratio of their compressed-two-port amplitudes |
| noise factor F | i_n² / (4kT·G), where i_n is the .noise output across TP–TN divided by \|Z_CC\| of the same operating point, so the core's negative conductance cancels |
| flicker corner fc | f_low·(S(f_low)/S_min − 1) on the noise power at EP and at EN, with f_low = 1 kHz and S_min the lowest density up to 6 MHz, the larger of the two sides |

The flicker corner is where the 1/f line through the lowest frequency meets the floor seen up to the offset, which for a spectrum W·(1 + fc/f) with fc well below 6 MHz is fc itself. With the loop closed that floor is the loop's own white noise from a few hundred kHz up. With the loop opened the emitter noise stays 1/f until the base pole and then falls faster, so the same rule gives a corner of 8 to 25 MHz. Opening the loop changes F by less than 0.01 dB, so `phase_noise_open_dbc` shows what the CCNF loop gains at 6 MHz through fc alone.

## The coarse bands

The band bank (`circuit/band_bank.sp`) switches MIM capacitance across the tank in three binary bits, and a bit that is high takes its capacitance out, so band 7 is the highest band and band 0 the lowest. A run models the band that SIGNOFF_BAND names (band 1 by default, the band that the benches use), and every figure above is that band's. The nominal run of each corner then models all eight bands, after those figures and without changing them. The mismatch samples leave the bands out.

In each band the model runs the search, the tuning curve at the band's code on the VTUNE grid of the tuning curve above, and the Leeson estimate at the three VTUNE points with the loops closed, of which the worst is the band's phase noise. `model/bands.py` turns the eight tuning curves into each band's ends, span and Kvco and into what the bands cover together. Every band uses the trip level of the run's own detector run, which is driven at the frequency of the run's band at code 63. We have not run the detector at the other bands' frequencies.

No band but the run's own has a transient, so a band's crest is its describing-function swing at mid VTUNE (`balance_swing` of that band) times one ratio, the crest fit of the transient over the describing-function swing at the calibrated code of the run's band. The fundamental is scaled the same way with the swing fit. The ratio is thus taken where the run's band swings at the trip level, which is also where the search of every other band ends. Taken instead at the same DC current, it would compare bands that are far apart in swing. With the bank's first sizing, at code 11 the top band swung about 330 mV while the run's band was barely past start-up, and that ratio gave the top band a crest of 243 mV at code 11, where its transient read 323 mV.

In the default band the ratio is exact at the calibrated code, so the scheme can only differ from the search on the transient fit where the describing function and the fit disagree over the last code step. It gave the fit's code, 23 at tt and 38 at slow. The two kicked transients at tt (CI run on ad3b37d) show how well the ratio carries over to the other bands:

| band | code | crest, transient | crest, model | error | frequency, transient | error |
|---|---|---|---|---|---|---|
| 7 | 9 | 318.1 mV | 285.5 mV | −10.3% | 5.9185 GHz | −0.11% |
| 0 | 27 | 300.4 mV | 287.1 mV | −4.4% | 5.3856 GHz | −0.11% |

The describing function therefore underestimates the top band's swing, so the model's codes in the top bands are likely a few codes high: calibrate on transistors in band 7 at slow took code 14 where the model took 16 (signoff sim on 485f894). The frequencies carry the transient's step error of about 0.3% (see above), which reads the transient low.

At the fast corner there is no transient, and each band does what the run's band does there. Its code is the search on its describing-function swing against the trip, its swing is the trip level (or the swing at code 63 where that falls short), and its tuning curve and noise come from one macro run at VTUNE = 0 V with the varactor block's admittance swapped in at every VTUNE point (see the fast corner below).

The band runs start every operating point from the node voltages of one solved point, the run's band at its code and mid VTUNE, given to ngspice as .nodeset. Newton then converges in 16 to 50 iterations, against several hundred for gmin stepping. They also read each two-port from one S-parameter run, with 100 Ω ports across TP–TN and EP–EN, instead of two .ac runs, which halves the operating points. At 0 V the ports carry no current while the two sides are alike, as they are without mismatch, but they would load the tank in any other analysis, so the noise of the bands runs in a deck of its own without them. In band 5 at tt these runs reproduced the tuning curve of the calibrated runs above to 1·10⁻⁶ and their RF noise to 1·10⁻⁷ (scratch run, 2026-12-26). A band at a code where its two-port is known from the runs above takes it from there, and the run's own band at its calibrated code takes all its figures from there.

## The fast corner

At 85 C the kit's varactor well diode (dsubw, vj = 0.1 V) is NaN in ngspice whenever it is reverse biased, which VTUNE always does (the kit issue "sg13_hv_svaricap: ngspice transient fails above 52.47 C with positive control bias (dsubw vj=0.1 without TLEVC)"). Above 52.47 C the model therefore runs no transient, and its macro runs hold VTUNE at 0 V, where .op, .ac and .noise stay finite. The varactor block is then run alone with its well at 0 V and its gate bias pin at VCM − VTUNE, so that it sees the gate-to-well voltage of each VTUNE point. Its differential admittance at that point replaces the one it has in the macro at VTUNE = 0 V, and its noise, the thermal noise of its real part since it carries no DC current, replaces the old share of i_n². The well diode sits between VTUNE and the substrate, off the differential tank. At fast the code is `balance_code`, and the swing is the trip level (the calibration is taken to land on it, or on the balance swing at code 63 if that falls short), with the crest taken as the fundamental.

Any NaN or infinity that still reaches a file stops the run with the file's name.

## Mismatch

The kit draws mismatch per device instance as subcircuits are expanded. Every macro deck of the model (transient, small-signal, calibrated) instantiates the macro first and alone, with the loop break of the small-signal decks written as plain L and C after every instance of `ccnf_vco`. So within one sample the transient, the swing curve, the frequency, the loss, the noise factor and the flicker corner all come from one draw. It is also the draw of that sample in the transistor benches that instantiate the macro first, such as `swing_code` and `startup`. The transient and those two benches hold the comparator as its load; the comparator is the last block of the top level, so every other block draws the same in the held copy as in the whole macro of the small-signal decks. The detector run instantiates its own peak detector and comparator, so the trip level of a sample comes from another draw of the same statistics, not from the macro's own detector. At fast the varactor block alone is a third draw, and the fast corner has no mismatch row.

## Figures

Every figure is printed as `name = value`. Names with one value per VTUNE point are printed in the order 0.15 V, VDDA/2, VDDA − 0.15 V, and names with one value per band in the order of the bands, 0 to 7.

| name | unit | meaning |
|---|---|---|
| code | | calibrated code from the fitted swing at tt and slow, for the rows calibrated_code, model_code_tt and model_code_slow |
| phase_noise_dbc | dBc/Hz | Leeson estimate at 6 MHz with the loops closed, one a VTUNE point, for the rows phase_noise and phase_noise_stretch |
| frequency_error_pct | % | 100·(f_model − f_transient)/f_transient at mid VTUNE and the window code next to `code`, at tt and slow, for the row model_frequency |
| phase_noise_open_dbc | dBc/Hz | the same estimate with the CCNF loops opened at F |
| vtune_v, model_f_ghz, loaded_q, tank_power_mw, swing_mv, noise_factor_db, flicker_corner_hz | V, GHz, , mW, mV, dB, Hz | Leeson's parameters at each VTUNE point, with swing_mv the fundamental a side |
| noise_factor_open_db, flicker_corner_open_hz | dB, Hz | the same with the loops opened |
| transconductance_ratio | | g*/g0 at each VTUNE point |
| temp_k, offset_hz | K, Hz | T and Δf of the estimate |
| tuning_vtune_v, tuning_f_ghz | V, GHz | tuning curve at the calibrated code, pairs every 0.1 V |
| trip_mv, trip_error_pct, detector_lag_ns | mV, %, ns | the detector run |
| window_code, window_crest_mv, window_swing_mv, window_f_ghz, window_current_ma | | the transient windows, with no frequency for a window that does not oscillate |
| crest_fit_c0_mv2, crest_fit_c1_mv2_per_ma, crest_fit_c2_mv2_per_ma2, crest_fit_rms_mv | | crest² against current in mV² and mA, and its rms residual in mV |
| swing_fit_c0_mv2, swing_fit_c1_mv2_per_ma, swing_fit_c2_mv2_per_ma2, swing_fit_rms_mv | | the same for the fundamental |
| code_current_ma, crest_mv | mA, mV | collector current a side and crest at `code` |
| frequency_check_code, transient_f_ghz | , GHz | the window and its frequency behind frequency_error_pct |
| balance_code, noise_code | | code from the compressed two-port alone, and the code of the noise runs |
| band_index, band_code | | the band, and its code from the search on its own swing curve |
| band_f_low_ghz, band_f_high_ghz, band_span_mhz | GHz, MHz | lowest and highest frequency of the band's tuning curve at its code, and their difference, for the row band_span |
| band_kvco_mhz_per_v, band_kvco_peak_mhz_per_v | MHz/V | the span over the VTUNE range (row band_kvco), and the steepest step between neighbouring tuning points |
| band_crest_mv, band_swing_mv | mV | crest and fundamental a side at the band's code and mid VTUNE |
| band_phase_noise_dbc | dBc/Hz | Leeson estimate at the band's code, the worst of the three VTUNE points, for the row band_phase_noise |
| coverage_low_ghz, coverage_high_ghz | GHz | lowest band_f_low_ghz and highest band_f_high_ghz, for the rows coverage_low and coverage_high |
| overlap_min_pct | % | smallest overlap of two bands next to each other in frequency, in percent of the narrower one's span and negative for a gap, for the row band_overlap |
| coverage_gap_mhz | MHz | widest gap between the pieces that the bands cover together, 0 when they make one piece |
| transient_f_top_ghz, frequency_error_top_pct | GHz, % | the kicked transient of band 7 at tt, and 100·(f_model − f_transient)/f_transient at its code and mid VTUNE, for the row model_frequency_top |
| transient_f_bottom_ghz, frequency_error_bottom_pct | GHz, % | the same for band 0 and the row model_frequency_bottom |
| transient_crest_top_mv, crest_error_top_pct, transient_crest_bottom_mv, crest_error_bottom_pct | mV, % | crest of those transients, and the error of band_crest_mv against it |

## Results

The figures below come from the CI run on commit ad3b37d (2026-12-26, `signoff/vco.toml`, extracted core, every other block as its schematic, the default band 1), which ran tt, slow and fast once and slow again for the 16 fixed-seed mismatch samples, one thread a run with the other benches on the 8 cores. Where a figure has three values they are at VTUNE = 0.15 V, VDDA/2 and VDDA − 0.15 V.

| figure | tt | slow | fast (85 C) |
|---|---|---|---|
| code (calibrate, no mismatch) | 23 (22) | 38 (37) | no transient |
| code, 16 mismatch samples | | 35 to 42, highest in sample 12 | |
| balance_code | 19 | 31 | 13 |
| trip_error_pct | −6.44 | −6.49, samples −9.21 to −4.35 | −5.53 |
| frequency_error_pct (window code) | +0.21 (26) | −0.03 (42), samples −0.05 to +0.13 | no transient |
| model_f_ghz | 5.373, 5.438, 5.573 | 5.215, 5.268, 5.380 | 5.560, 5.639, 5.802 |
| loaded_q | 7.16, 7.16, 7.16 | 6.89, 6.88, 6.87 | 7.38, 7.38, 7.38 |
| swing_mv | 275, 292, 321 | 283, 296, 320 | 257, 283, 325 |
| tank_power_mw | 0.48, 0.54, 0.63 | 0.55, 0.60, 0.68 | 0.40, 0.47, 0.60 |
| noise_factor_db | 8.77, 8.84, 8.97 | 9.57, 9.63, 9.74 | 7.93, 8.01, 8.15 |
| flicker_corner_hz | 344 k | 350 k | 293 k |
| phase_noise_dbc | −122.7, −123.0, −123.4 | −123.2, −123.3, −123.6, samples −122.8 at worst | −121.9, −122.5, −123.2 |
| flicker_corner_open_hz | 21.1 M | 8.1 M | 36.8 M |
| phase_noise_open_dbc | −116.4, −116.7, −117.1 | −119.7, −119.9, −120.1 | −113.6, −114.2, −114.8 |

Every row of the run's band is met, the stretch row included. The worst phase noise is at fast and the low end of VTUNE, where the swing is smallest. With the smaller varactor the swing spreads less over VTUNE than before the bands (275 to 321 mV at tt against 245 to 377 mV), so the phase noise does too. At 6 MHz the CCNF loop gains 6.3 dB at tt, 3.5 dB at slow and 8.3 dB at fast at the low end of VTUNE, all of it through the flicker corner.

### The bands

These come from the same CI run. Crest and phase noise are at the band's code, the crest at mid VTUNE.

At tt:

| band | code | f_low, f_high (GHz) | span (MHz) | Kvco, mean and peak (MHz/V) | crest (mV) | phase noise (dBc/Hz) |
|---|---|---|---|---|---|---|
| 0 | 27 | 5.319, 5.508 | 189 | 172, 263 | 287 | −122.9 |
| 1 | 23 | 5.373, 5.573 | 200 | 181, 277 | 281 | −122.7 |
| 2 | 21 | 5.438, 5.649 | 211 | 191, 292 | 289 | −122.9 |
| 3 | 18 | 5.503, 5.725 | 222 | 202, 307 | 285 | −122.8 |
| 4 | 15 | 5.579, 5.813 | 235 | 214, 326 | 281 | −122.6 |
| 5 | 13 | 5.654, 5.902 | 248 | 225, 343 | 283 | −122.6 |
| 6 | 11 | 5.738, 6.000 | 262 | 238, 364 | 285 | −122.6 |
| 7 | 9 | 5.823, 6.100 | 277 | 252, 384 | 286 | −122.6 |

At slow:

| band | code | f_low, f_high (GHz) | span (MHz) | Kvco, mean and peak (MHz/V) | crest (mV) | phase noise (dBc/Hz) |
|---|---|---|---|---|---|---|
| 0 | 43 | 5.163, 5.318 | 156 | 156, 241 | 283 | −123.1 |
| 1 | 38 | 5.215, 5.380 | 165 | 165, 255 | 285 | −123.2 |
| 2 | 33 | 5.276, 5.450 | 174 | 174, 270 | 283 | −123.1 |
| 3 | 29 | 5.341, 5.526 | 184 | 184, 286 | 282 | −123.0 |
| 4 | 25 | 5.416, 5.612 | 196 | 196, 303 | 281 | −122.9 |
| 5 | 22 | 5.492, 5.698 | 207 | 207, 320 | 283 | −122.9 |
| 6 | 19 | 5.576, 5.795 | 219 | 219, 340 | 284 | −122.9 |
| 7 | 16 | 5.662, 5.894 | 233 | 233, 360 | 283 | −122.8 |

At fast (85 C, the code and the crest from the describing function):

| band | code | f_low, f_high (GHz) | span (MHz) | Kvco, mean and peak (MHz/V) | crest (mV) | phase noise (dBc/Hz) |
|---|---|---|---|---|---|---|
| 0 | 15 | 5.502, 5.733 | 230 | 192, 297 | 283 | −121.9 |
| 1 | 13 | 5.560, 5.802 | 242 | 201, 311 | 283 | −121.9 |
| 2 | 11 | 5.623, 5.878 | 254 | 212, 327 | 283 | −121.9 |
| 3 | 9 | 5.688, 5.955 | 267 | 222, 343 | 283 | −121.9 |
| 4 | 7 | 5.763, 6.044 | 282 | 235, 362 | 283 | −121.9 |
| 5 | 6 | 5.837, 6.133 | 296 | 247, 381 | 283 | −121.9 |
| 6 | 4 | 5.918, 6.230 | 312 | 260, 402 | 283 | −121.9 |
| 7 | 2 | 6.000, 6.329 | 329 | 274, 423 | 283 | −121.9 |

| figure | tt | slow | fast |
|---|---|---|---|
| coverage_low_ghz (row coverage_low, ≤ 5.15) | 5.319 | 5.163 | 5.502 |
| coverage_high_ghz (row coverage_high, ≥ 5.85) | 6.100 | 5.894 | 6.329 |
| overlap_min_pct (row band_overlap, ≥ 30) | 65.9 | 59.4 | 72.1 |
| coverage_gap_mhz | 0 | 0 | 0 |
| frequency_error_top_pct, frequency_error_bottom_pct (rows model_frequency_top and model_frequency_bottom, ±1) | −0.11, −0.11 | | |
| crest_error_top_pct, crest_error_bottom_pct | −10.3, −4.4 | | |

band_span, band_overlap, coverage_high, band_phase_noise and the two frequency rows are met at every corner where they are judged. band_kvco is missed by band 7 at tt (251.9 MHz/V) and by bands 6 and 7 at fast (260.1 and 274.1 MHz/V). coverage_low is missed at every corner, by 13 MHz at slow. Both stand in signoff/pending with three recorded attempts (doc/attempts). calibrate on transistors in the lowest band at slow took code 42 where the model took 43, and in the highest band code 14 where the model took 16 (signoff sim on 485f894).

## What the model leaves out

The comparator's offset is not in the trip level, and under mismatch the detector is another draw than the macro's own. The varactor's and Q1's capacitances are taken at their small-signal values, which the ends of VTUNE above show to be good to 0.1%. The flicker corner is that of the emitter node, as in `ccnf_noise`, so noise in the DAC's own conductance, which the loop does not see, is not in it. Leeson's form treats the noise of the operating point as stationary, and the noise of a clocked search is not in it either. In the other bands the trip level is that of the run's band, and the swing is the band's describing function scaled by the ratio of the run's band, which came out 10.3% below the transient of the top band 7 at tt.

## Tests and the planted fault

`tests/test_model.py` runs with `make unit`. Its known-answer tank (`tests/cases/model_tank.sp`, each side L ∥ Ct ∥ Rp with C1, C2 and RE to an ideal transconductance) checks the frequency, g*, k, loss and loaded Q against a hand solution and its stored energy to 0.1%, and a noise factor of 1 for a noiseless core. It also checks Leeson against a hand value, the search against a brute-force answer on random curves, the fit, the trip and lag of a detector with a known delay, the flicker corner of W·(1 + fc/f), and each choice of root, side and window in both orders. A NaN file from an 85 C run, a cut file, a failed operating point and a run without its corner must all fail. For the bands it checks the ends, span and Kvco of a known tuning curve, and the coverage of bands with known ends, with a gap, given out of order and with unequal spans in both orders, while a garbled or empty input must fail. The S-parameter run of the test tank must give the two-port of its two .ac runs, and the decks must alter the band bits, take the nodesets and keep their ports out of every analysis but the two-port.

The planted fault `dac_msb_width` (tests/faults/dac_msb_width.patch) writes the MSB leg of the tail DAC 3.2 µm wide instead of 32 µm, so it carries about a ninth of its share. Its [[fault]] entry fails model_code_tt, which costs one model run at tt. On a copy with the patch applied, before the band bank, `signoff sim signoff/vco.toml model --corner tt --samples 0` gave code 51 against that row's window of the time, 24 to 28 (2026-12-26). An earlier run on 2026-12-25 gave code 56 at tt, and `--corner slow --samples 2 -j 3` gave code 63 without mismatch and 61 and 63 in the two samples, past calibrated_code's 61 as well. The phase noise moved by less than 1 dB under it. With the band bank and the bands, in the default band 1, it gave code 49 at tt against model_code_tt's 20 to 24, and the fault's model run took 1.9 min (CI run on ad3b37d). The tank inductor with its Q halved, the first candidate, stops the oscillation at every corner instead (see the note on the model's planted fault).
