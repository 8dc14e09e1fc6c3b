# Trip error against temperature

With the replica at ten times the followers' density (Nx = 1 at 400 µA) and a fixed 27 mV drop below it, detector_trip gave −9.2% at tt but −5.9% at fast and −20 C and −10.6% at fast and 85 C (det_v2 runs, 2026-12-26). Short runs of the detector alone at two fixed swings, without the drop, showed the same slope, so it came from the replica ratio and not from the drop. The ratio of ten had been chosen to cover a loss that does not scale with Vt as well, and so left a Vt term in the difference between the follower's crest loss and the replica's extra Vbe.

The same short runs kept that difference within a 2.8 mV span over tt, slow and fast at −20, 50 and 85 C with the replica at Nx = 3, against 5.1 mV at Nx = 2. At Nx = 2 with a 148 Ω drop, detector_trip still gave about −6.8% at fast and −20 C against −9.3% at tt (det_v3 runs), because the drop there is 7% below its tt value (rppd at bcs, sink current back near tt). The replica is now Nx = 3 with a 186 Ω drop, and the trip error spans −7.6% (fast, −20 C) to −9.7% (tt).
