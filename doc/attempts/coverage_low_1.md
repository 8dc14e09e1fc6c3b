# coverage_low, first attempt

Inductor 1.2 nH, varactor of 24 fingers, bank units of 9.1 µm MIM with 150, 300 and 600 µm switches, eight bands from 6.04 GHz downwards at tt.

AC probes of the whole macro with the drawn core (2026-12-26): the three lowest bands did not oscillate at tt at code 50, and the fifth needed g*/g0 = 0.88 at code 50 and 0.87 at code 63. With ideal capacitors in place of the bank the core stopped oscillating between 5.15 and 5.05 GHz at code 63 at tt.
