# Search settle count

The search gave each trial SETTLE = 8 clocks (160 ns), and calibrate took about 45 min a corner. The trial_settle bench steps the code of the whole macro (extracted core, mid VTUNE, kicked) once and back, and prints how long DETP takes to stay within a band of its final value.

A first band of 1.5 mV (0.5% of the target) gave 56 ns after a step from 32 down to 16 and 105 ns back up at fast process and supply, 50 C (signoff sim, 2026-12-25). Its waveform showed why: the tank swing follows a code step within about 10 ns, DETP follows it with a time constant of about 12 ns, and after that the swing drifts by about 1% over some hundreds of nanoseconds (406 to 402 mV after the up step) as the loops' slow poles settle. The 1.5 mV band measured that drift, which 160 ns does not cover either. The band is now 3 mV, 1% of the target: a quarter of the detector's own trip error limit and a twentieth of the calibrated swing limit.

With that band, fast at 50 C settled in 51 and 45 ns, and slow (code 32 to 48 and back, its first search step) in 102 and 104 ns (signoff sim, 2026-12-25). SETTLE is now 7 clocks, 140 ns, which leaves 36 ns beyond the slowest corner. The search takes 51 clocks instead of 57, and calibrate ends 120 ns earlier.
