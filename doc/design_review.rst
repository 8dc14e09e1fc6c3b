Design review
=============

The plan of the macro was reviewed before any circuit existed, by readers who had only the
specification and the plan and worked concrete cases through it by hand. A second review of the plan
added three cases later, the review of the coarse bands two more, and a reading of the start-up
conditions one, which closes the table. The table below keeps every finding in our own terms, with
what was done about it and the bench, test or run that covers it now. Runs named here are listed
with their figures in the README.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - An emitter-follower Colpitts with the tank on the base hands its power to the tank through
       the small emitter swing into the DAC resistance, at most 75 µW a side against the 218 µW
       that the Q-10 tank needs. No code reaches the target.
     - blocker
     - Common-base Colpitts pair with the tank on the collectors, n = C1/(C1 + C2) about 0.25.
     - ``calibrate`` (calibration_tt, calibrated_swing, supply_current), ``startup``
   * - A follower that holds a crest settles Vt·ln√(2πA/Vt) below it while the replica sits at
       DC, so CMP trips 17 to 22% high.
     - blocker
     - Replica at ten times the followers' current density. Ten rather than 8.4 also covers the
       coupling divider and the follower's RF drive. The replica later went to 3.3 times with a
       fixed rppd drop (see the row on the swing bias).
     - ``make detector`` (detector_trip at three corners, recorded in the detector document),
       ``calibrate``
   * - F charged only from Q3's small feed through CF, so the loop took microseconds to close at
       power-up, far beyond a 160 ns search step.
     - blocker
     - Q3 fed with 20 µA, small CF, dominant pole at B, unity gain near 20 MHz.
     - ``ccnf_loop`` (phase_margin_deg, loop_settling_ns, row ccnf_settling), ``startup``
   * - Own lv MOS on VDDD would see 1.32 V at fast, above the 1.2 V oxide rule.
     - serious
     - Every own MOS is sg13_hv. The StrongARM runs on VDDA with a STROBE level shifter.
     - ``tests/test_devices.py`` fails on any lv MOS in ``circuit/``; ``ccnf_noise`` and
       ``detector_trip`` at fast (no transient of the whole core runs at 85 C, see the varactor note)
   * - Q3's emitter on E would rectify E's RF swing and move the loop's set point by tens of
       millivolts, so the DAC would no longer set the current.
     - serious
     - An RC (Rq, Cq, corner near 80 MHz) between E and Q3.
     - ``calibrate`` prints ve_op_v, ve_avg_v and ve_shift_mv next to the collector currents;
       ``ccnf_noise`` prints V(E) at the operating point
   * - The first calibrate run left 20 ns after the search for the final code and the tuning
       steps, and the CI time left out the drawn core.
     - serious
     - ``calibrate`` starts from the operating point, releases reset at 20 ns, waits out the
       search's 500 ns start-up delay and leaves 130 ns after DONE before it reads the swing, then
       40 ns after each VTUNE step (1.795 µs in all). A run takes about 31 min on a machine that
       runs little else (the hand run at tt on 2026-12-25) and 33 to 35 min in the CI run on
       c86f29a, longer than the 25 min budgeted,
       because the co-simulated logic doubles the number of time points and the detector and
       comparator double the cost of each.
       The ramp search, which takes as long, runs by hand and not in CI.
     - ``calibrate``; run times in the README
   * - A schematic band of 5.35 to 5.65 GHz shifted down 2% by extraction misses 5.54 GHz.
     - serious
     - Centre the band with the core drawn and extracted. Fixed tank capacitance, which centred
       the first schematic, stopped the start-up at slow (see the note on it), so the band was
       moved with C1 and the varactor bank instead.
     - ``calibrate`` (band_low, band_high, tuning_span) on the extracted core: 5.277 to 5.675 GHz
       at tt, 398 MHz of span (CI run on 36a179f)
   * - The search's +1 wraps to 0 when no code reaches the target, and 63 cannot be told from a
       miss.
     - minor
     - Saturate at 63 and raise MISS. The +1 is taken one clock after the last decision.
     - ``sar_bench`` (threshold 64 expects 63 with MISS)
   * - With the tank on the base, the base feed had 0.06 V of headroom at slow.
     - minor
     - Gone with the common-base stage, whose base carries no RF.
     - ``calibrate`` and ``startup`` at slow
   * - With the collectors above VDDA the peak collector-emitter voltage reaches 1.58 V at fast.
     - serious
     - Centre-tap resistor of 20 Ω, which drops the collectors by about 60 mV and damps the
       common mode.
     - ``calibrate`` (vce_peak_v for Q1 on each side, the buffer pair and the detector followers)
   * - An nMOS comparator input pair cannot take the detector's 0.2 to 0.4 V output with hv
       thresholds at slow.
     - serious
     - hv pMOS input pair on VDDA, VREF at 0.85 V.
     - ``make detector`` prints input_cm_v (0.31 V at tt with the present detector)
   * - A model that takes the core's fundamental as 2·Idc overstates the drive by about 20% at
       slow and cold, so the code row passes on the model while the transistors need about 12
       codes more.
     - serious
     - The DAC range was set from transistor runs, not from the power balance (see the note on
       the DAC range at tt): the whole macro now calibrates to code 37 at tt and 55 at slow in
       ``calibrate`` (CI run of a7bdb4e, no mismatch). At tt and slow the model does not take the
       drive from a power balance: it fits the swing squared against each code's collector current to a kicked
       transient of the whole macro at the same corner and sample, and runs the search on that
       curve, with the current of each trial code from its own operating point. Only at fast,
       where no transient can run at 85 C, does its code come from the compressed two-port, which
       reads about five codes low at tt and slow.
     - ``model``: code 30 at tt and 41 at slow against calibrate's 29 and 41, held within two
       codes by the own rows model_code_tt and model_code_slow, and 36 to 44 over the 16
       mismatch samples at slow (signoff sim of the model bench, 2026-12-25, doc/model.md)
   * - A search released before the oscillator is up reads CMP = 0 at code 32, keeps bit 5 and
       ends at a code far too high, with DONE high and MISS low.
     - serious
     - sar_cal holds the reset code 32 for 25 clocks (500 ns at 50 MHz) after RST_N rises, before
       its first trial, so RST_N may rise as soon as the supplies and references are valid. The
       core already oscillates at the first trial's code while the delay runs.
     - ``sar_bench`` checks the delay on every clock of every case, and ``search_ramp`` by hand
       (``make search-ramp``): at fast process and supply, 45 C, with reset released 10 ns after
       the supply ramp, the search ended on code 23 with 323.8 mV a side (+7.9%) on the extracted
       core (signoff sim, 2026-12-25, 29.5 min). It runs about as long as calibrate, so it is not
       in CI. ``calibrate`` releases reset 20 ns after its operating point
   * - The loop's phase margin was taken at the operating point without oscillation, where the
       loop gain can be about half of that in oscillation.
     - serious
     - ``ccnf_loop`` also injects tones at F while the core oscillates, at codes 32 and 48, and
       every margin is printed under phase_margin_deg, so the row takes the worst. Oscillating,
       the margin was 68.8° at tt and 70.3° at slow, a few degrees below the operating point's,
       and the loop gain did not double. Fast cannot run its transient with the kit's varactor.
     - ``ccnf_loop`` (ccnf_stability)
   * - The detector's hold (0.5 pF, 10 µA bleed) fell by 20 mV/µs, so after a trial above the
       target the next trial would read the old swing. Found while the top level was wired.
     - serious
     - 0.1 pF hold with a 160 µA bleed, 1.6 V/ns, followers at Nx = 2 and the replica at 400 µA.
     - ``calibrate``
   * - With Q1 at Nx = 4 the core's net conductance across the tank at slow was only −0.12 to
       −0.44 mS over the code range, and under mismatch the weakest sample would have ended its
       search at code 61 or 62, at the top of the window.
     - serious
     - Q1 at Nx = 8, the band brought back down with C1 and the varactor bank, every DAC leg at
       1.3 times its current (see the note on the core's margin at slow).
     - ``swing_code`` at slow with 16 fixed-seed mismatch samples (row swing_code59: every sample
       above the target plus the detector's trip error at code 59), ``startup``
   * - The kit's sg13_hv_svaricap cannot run a transient above 52.47 C in ngspice, so no
       transient of the whole macro runs at the fast corner's 85 C.
     - tool
     - Neither the kit nor the design is changed. Each transient row at fast stays pending with
       a reason that starts with 'tool:' and names the kit's issue; own rows at fast process and
       supply at 50 C stand in (see the note on the varactor's well diode).
     - calibrated_swing_50c, vce_peak_50c, tuning_span_50c (``calibrate``),
       startup_corners_50c (``startup``), ccnf_stability_50c, ccnf_settling_50c (``ccnf_loop``)
   * - vce_peak was read over 40 ns at mid VTUNE only, while the swing, and with it the peak
       VCE, is largest at the high end of VTUNE.
     - minor
     - ``calibrate`` takes the peak from DONE to the end of the run, over mid VTUNE and both of
       its ends.
     - ``calibrate`` (vce_peak, vce_peak_50c)
   * - At fast process, 1.5 V and −20 C the calibrated run read a peak VCE of 1.615 V, over the
       1.6 V limit, and 1.597 V at fast and 50 C. The swing is largest at the top of VTUNE, and
       cold lowers V(E) and lifts the calibrated swing.
     - serious
     - Rct from 20 to 52 Ω, a collector drop of about 0.23 V, and the swing centred by the
       detector. Q1's base-collector forward voltage is printed and held at 0.4 V at slow, where
       the lower collector comes closest to saturation (see the note on the VCE margin).
     - ``calibrate`` (vce_margin at tt and slow, vce_margin_50c, vce_margin_fast_cold,
       q1_out_of_saturation)
   * - The calibrated swing read +7.4 to +12.0% over the corners, while the detector's own trip
       error was about 1%. The follower holds the crest, which the collector's even harmonics
       depress by 5 to 6% against half the peak-to-peak that calibrate reads, and the replica's
       Vt·ln 10 offset drifted with temperature.
     - serious
     - Replica at Nx = 3, 3.3 times the followers' density, with a 167 Ω rppd drop below it, so
       the detector trips about 7% below a pure sine at every corner and the offset hardly moves
       with temperature. VTGT and the bench's reading are unchanged (see the note on the swing
       bias).
     - ``calibrate`` (swing_centred at tt and slow, swing_centred_50c, swing_centred_fast_cold),
       ``make detector``, and the model's swing error over 16 mismatch samples at slow
   * - The detector drew about 0.5 mA after calibration, when nothing reads it.
     - minor
     - DETEN from sar_cal, high from reset release until DONE. Low, it cuts the detector's own
       switched bias (bleed and replica sink gates to VSS) and holds CMP low. NB only ever sees
       one mirror gate, so the gating does not move the rest of the macro's bias.
     - ``detector_off`` (detector_off_swing at tt and slow, detector_off_swing_50c, with the
       supply before and after), ``detector_enable`` (off current, time to ready, CMP held low),
       ``sar_bench`` (DETEN on every clock of every case, and in the reset test)
   * - One calibrate run took 33 to 35 min and CI 52 min, against the 30 min that the
       specification aims at. The search held a 500 ns start-up delay and 7 clocks a trial, set by
       a detector filter that followed the swing with 28 ns at slow.
     - serious
     - Start-up delay 15 clocks from the power-up measured at slow under mismatch; a kick in place
       of the tank noise; the logic's pins driven through the output resistance of kit buffers
       instead of the cells; the fast corner's calibrate runs in a configuration of their own
       beside the main one. The trial stays at 7 clocks, because shorter trials moved the code at
       slow. Each change of timing was checked against the old timing at tt and slow (see the
       note on run time).
     - CI's run-time table in the README, ``startup`` (powerup_ns over 16 mismatch samples at
       slow), ``make search-ramp``
   * - ccnf_settling followed the regulated emitter node against 1% of its own value, so at slow
       it never left its band and printed 0 ns.
     - minor
     - The settling of the two Q1 collector currents together, averaged over whole tank periods, within 1%
       of the step from code 32 to 48. The measure fails on a signal that never settles, a step
       lost in the ripple or a garbled file (see the note on the settling band).
     - ``ccnf_loop`` (ccnf_settling, ccnf_settling_50c), ``tests/test_loop_margin.py``
   * - Any XSPICE instance made ngspice cut TRTOL from 7 to 1 for the whole circuit, so calibrate
       took 683 000 time points at tt where 400 000 do. Keeping TRTOL at 7 with the 5 ps maximum
       step lowered both band ends by 0.09 to 0.125%, the trapezoidal rule's phase error at the
       longer steps.
     - serious
     - calibrate and search_ramp set xtrtol to 7 and hold the step to 4 ps, which keeps the code,
       the swing within 0.04%, the peak VCE within 0.1 mV and the band ends within 0.051% of the
       TRTOL 1 run at tt and slow. sar_io_check, which reads only logic levels, keeps TRTOL 1.
     - the note on run time (whole calibrate runs at tt and slow at 3, 3.5 and 4 ps against
       TRTOL 1), ``make search-ramp``
   * - CI took 51.0 min and 348 CPU-min on an 8-core machine of the project. A 2-core machine would
       need about three hours, past CI's 120 min, and the coarse bands and sleep add benches.
     - serious
     - CI's CPU time is budgeted at 140 min and its wall time at 20 min on 8 cores, with every row,
       corner, sample, fault and configuration kept. The benches' settings were cut where their
       figures allow (calibrate's TRTOL, startup's noise source, step and reltol, swing_code's
       step and reltol, the model's operating points), each checked against the figures that it
       must not move; the drawn core's fingers are merged and the benches that never strobe the
       comparator hold it as its load (the two rows below); the Makefile runs the two
       configurations one after the other below four cores. CI on c334260 took 129.9 CPU-min and
       18.5 min on 8 cores, and CI on f31f8f6, with the band bank, 133.5 CPU-min and 18.4 min.
       Later runs on a slower machine took up to 164.8 CPU-min, so the budget stands in
       signoff/pending until a run at the usual speed measures it.
     - ``time`` of ``.ci/run`` in the README's run-time table, the note on run time
   * - Magic wrote each finger of the drawn core's pMOS feeds as its own transistor, 22 PSP
       evaluations at every Newton iteration where the schematic has 4, about a third of the time
       of every bench of the whole macro.
     - serious
     - ``layout/merge_fingers.py`` merges the parallel fingers of each transistor into one device
       with the schematic's sizes and keeps every net, wiring capacitance and other device as
       extracted; every configuration simulates that netlist, and the planted CCNF slip, which
       changes the drawn core, builds it again. Figures moved by at most 0.006% at tt and slow.
     - ``signoff/core.toml`` (pex and lvs of the merged netlist against the schematic and the GDS),
       ``tests/test_merge_fingers.py``, the note on run time
   * - The comparator's 45 transistors took about half of every run that never strobes it
       (startup, swing_code, the model's transient).
     - serious
     - Those benches take ``benches/ccnf_vco_held.sp``, the top level with the comparator held in
       reset as its input pair's gate load (16 fF a side, read from the comparator at tt and slow);
       every bench that strobes it or reads CMP or the supply keeps the whole macro. The comparator
       is the top level's last block, so that every other block draws the same mismatch in the
       held copy and the whole macro.
     - ``tests/test_held_top.py``, the note on run time (whole runs at tt, slow and fast at 50 C
       against CI)
   * - The peak detector named an internal node PD, the name of the sleep pin that a later step
       adds to every block it gates, and carried a PB pin that nothing inside it used.
     - minor
     - PB is gone from the detector's pins and every instance, and the node is PG, beside the
       NG that it drives. The trip bench split into the trip ramp (detector_trip) and the DETEN
       checks (detector_enable), with the same figures.
     - reading ``circuit/peak_detector.sp``, ``make detector``
   * - Equal capacitance steps were taken as equal frequency steps. With f going as C^−1/2 the
       upper bands step wider than the lower ones, and the band that the band rows judge then
       missed band_high by 60 MHz or band_low by a few, with no margin at the top at slow.
     - blocker
     - The default band is whichever band centres on 5.475 GHz at tt, placed there by the inductor
       (1.341 nH) and the bank's off capacitance, and held with 20 MHz beyond each end of the band
       rows. The top of the range aims about 4% above 5.85 GHz at tt, so that it still reaches it at
       slow, and overlap is judged in every band at every corner.
     - ``calibrate`` in the default band 1 (band_low, band_high, band_low_margin,
       band_high_margin), the model's bands at every corner (band_overlap, coverage_high), the
       model against kicked transients in the lowest and highest band at tt
   * - An off hv switch leaves most of its MIM on the tank through its nodes' own capacitance, so
       the bank's off state is fixed capacitance and a bit steps by only about two thirds of its
       MIM. The bank then spans far less than its MIM total, and the lowest band misses the low
       end of the range.
     - blocker
     - The off capacitance is counted in the tank plan: a bit of MIM C_m and node capacitance C_x
       adds C_m·C_x/(C_m + C_x) when off. The switch nodes are lifted to VDDD while off, and the
       switch is sized for an on Q near 20 at 5.5 GHz. The bank's steps, off capacitance and Q are
       read at every corner. The low end of the range is still not reached at fast, because the
       lowest band must oscillate at slow (see the note on the lowest bands).
     - ``band_bank`` at every corner (band_weight, band_q_on), the model's coverage_low at every
       corner (pending, with its best figure)
   * - Nothing set VTUNE during the search; searched at either end, swing fails at fast at the
       other.
     - serious
     - README, datasheet: VTUNE at VDDA/2 from RST_N's release until DONE.
     - ``calibrate`` searches at VDDA/2; no transistor bench judges swing at VTUNE's ends
