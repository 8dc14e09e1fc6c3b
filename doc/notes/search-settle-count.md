# Search settle count

The search gave each trial SETTLE = 8 clocks (160 ns), and calibrate took about 45 min a corner. The trial_settle bench steps the code of the whole macro (extracted core, mid VTUNE, kicked) once and back, and prints how long DETP takes to stay within a band of its final value.

A first band of 1.5 mV (0.5% of the target) gave 56 ns after a step from 32 down to 16 and 105 ns back up at fast process and supply, 50 C (signoff sim, 2026-12-25). Its waveform showed why: the tank swing follows a code step within about 10 ns, DETP follows it with a time constant of about 12 ns, and after that the swing drifts by about 1% over some hundreds of nanoseconds (406 to 402 mV after the up step) as the loops' slow poles settle. The 1.5 mV band measured that drift, which 160 ns does not cover either. The band is now 3 mV, 1% of the target: a quarter of the detector's own trip error limit and a twentieth of the calibrated swing limit.

With that band, fast at 50 C settled in 51 and 45 ns, and slow (code 32 to 48 and back, its first search step) in 102 and 104 ns (signoff sim, 2026-12-25). SETTLE is now 7 clocks, 140 ns, which leaves 36 ns beyond the slowest corner. The search takes 51 clocks instead of 57, and calibrate ends 120 ns earlier.

## Seven clocks still

Most of those 104 ns were the detector's output filter, not the loop. The collector current settles within 1% of its step in 16 ns at slow (ccnf_loop), and the tank's swing within about 10 ns. DETP followed with a time constant of 28 ns at slow, because its 45 kΩ rhigh filter is slower in the cold. With the filter at 22 kΩ, DETP follows with 15 ns at slow, and trial_settle gave 74.3 ns for the step from 32 to 48 and 82.6 ns back (signoff sim, slow, 2026-12-26).

That did not make a shorter trial safe. After a code step the swing still creeps by about 1% over some hundreds of nanoseconds, and the whole run drifts slowly from its operating point (see the note on run time). With 4, 5 and 6 clocks a trial the search at slow ended on code 35, with 7 clocks, as with the old timing, on 36: its last trial sits within a fraction of a percent of the trip, and the creep decides it. SETTLE stays at 7 clocks, 140 ns.

The start-up delay follows the power-up at slow. From the end of the supply ramp, NB reaches its mirror threshold after about 130 ns, PB and B follow, and the swing at code 32 is full about 295 ns after the ramp (a startup run at slow with code 32 and the waveform written out, 2026-12-26). The startup bench now prints powerup_ns, the time from the end of the ramp to 90% of the swing at code 48: 243 ns at slow and 236 to 249 ns over its 16 mismatch samples there (signoff sim, 2026-12-26). Code 32 builds up more slowly than code 48, which the 295 ns above already counts. STARTUP is now 15 clocks, so the first STROBE comes 24 clocks (480 ns) after RST_N rises, and DETP has more than 100 ns to settle after the swing is full.
