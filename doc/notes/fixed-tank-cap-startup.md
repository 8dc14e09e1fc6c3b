# Fixed tank capacitance stopped the start-up at slow

With the core as it stands the band sits high at tt: 5.694 GHz at the low end of VTUNE and 6.092 GHz at the high end (calibrate deck with the code held at 32 and the search left out, 2026-12-25), so the low end misses 5.41 GHz. We added 83 fF between TP and TN (two 41 fF cap_cmim with their plates swapped), which moved the band to 5.393 to 5.732 GHz at tt in the same run. In the first CI run with it, every one of the 16 mismatch samples of the startup bench at slow stayed below 0.5 mV at 500 ns, against 244 mV without the capacitor, and at tt the swing at code 32 had reached only 1.3 mV after 120 ns instead of 283 mV.

The lumped inductor has a fixed series resistance, so its parallel resistance L/(R·C) falls with every femtofarad added, and the lower frequency lowers its Q as well. The core's excess gain at code 48 and slow is small, the start-up from noise grows at a rate set by that excess, and a 13% loss of tank resistance was enough to push the start beyond 500 ns. The capacitor is out again, and band_low stays pending. Centring the band needs more start-up margin first, for example a larger base leg in the DAC or a lower varactor capacitance, and then a larger fixed capacitance.
