# coverage_low, second attempt

Inductor 1.29 nH, varactor of 22 fingers, bank units of 80 fF with 90, 180 and 360 µm switches, the default band two steps above the lowest.

The model in every band (signoff sim of the model bench in a work clone of 70b463a with the band model, 2026-12-26) reached down to 5.252 GHz at tt, 5.117 at slow and 5.427 at fast at 85 C. With the inductor at 1.287 nH, calibrate in the lowest band at slow ended on code 63 with MISS, its swing 11.4% below the target and Q1's base-collector junction 0.43 V forward (signoff sim on 7e949e7).
