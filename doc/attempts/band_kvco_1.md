# band_kvco, first attempt

Varactor of 24 fingers (three sg13_hv_svaricap, Nx 8), inductor 1.308 nH, band bank of 80 fF units (7.07 µm MIM) with 90, 180 and 360 µm switches.

AC probes of the whole macro with the drawn core at code 40 (the model's two-port, 2026-12-26) gave the top band 6.04 GHz at the high end of VTUNE at tt, with a span of 281 MHz over the 1.1 V of VTUNE, a mean Kvco of 256 MHz/V. The target is 250 MHz/V.
