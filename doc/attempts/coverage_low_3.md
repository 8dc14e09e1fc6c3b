# coverage_low, third attempt

Inductor 1.341 nH, varactor of 21 fingers, bank units of 60 fF with 70, 140 and 280 µm switches, the default band one step above the lowest, so that the lowest band still calibrates at slow.

The model (signoff sim on e65d0e8, 2026-12-26) reached down to 5.319 GHz at tt, 5.163 at slow and 5.502 at fast at 85 C, against 5.15 GHz. calibrate in the lowest band at slow ended on code 42 with the swing 2.4% below the target (signoff sim on 485f894). The lowest band sits about 6.5% higher at fast than at slow, and the core stops oscillating near 5.05 GHz at slow, so the union's low end at fast cannot come below about 5.4 GHz with one bank on this core.
