# detector_trip run time

The first-cut bench ran 20 strobes at a 5 ps step and would have needed about 20 minutes at tt. Each time step costs 1 to 3 ms, mostly in the comparator's PSP devices, so the run time is set by the simulated time. An LC tank model at TP and TN, tried to short the detector's harmonics, doubled the number of steps and was dropped.

The bench now runs 8 strobes at a 10 ps step over a swing ramp of 285 to 315 mV (265 to 295 mV since the replica's trip offset moved the trip below the target). The swing step between strobes is 4.3 mV, and the trip is found by interpolating the detector difference (DETP minus DETM) between the two strobes that bracket the first CMP = 1. The 10 ps step moved the detector difference by 0.26 mV against a 2.5 ps step (det_static hand runs, tt).
