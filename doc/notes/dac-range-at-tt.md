# Tail DAC range at tt

With the first base leg (rppd 4u/9u, about 0.22 mA a side) the core swung only 88 mV at code 32 and 304 mV at code 48 at tt (hand runs of the core with its tank, varactor, DAC and bias, codes stepped in one transient, 2026-12-25). The power balance of the plan predicts 300 mV at 1.45 mA a side, but the core needed about 2.0 mA a side, because the tank is loaded by the varactor coupling, the detector and buffer inputs and the DAC itself. The search would have ended near 48 at tt and run out of codes at slow, the same drift that a second review predicted for the model. The base leg is now 15u/9u (about 0.8 mA a side), which puts the 300 mV swing at code 32 at tt (299 mV measured, 2026-12-25). A code step is then about 8 mV, 3% of the target, and code 63 gives 510 mV with a peak collector-emitter voltage of 1.53 V at tt. In the whole macro, with the detector and buffer on the tank, the same DAC calibrates to code 37 at tt and 55 at slow (calibrate in the CI run of a7bdb4e).
