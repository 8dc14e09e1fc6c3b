# Core margin at slow under mismatch

With Q1 at Nx = 4 the core had too little small-signal gain at slow. The net conductance across TP and TN was only −0.12 mS at code 32, −0.33 mS at code 48 and −0.44 mS at code 63, against about 3.3 mS of tank loss, and at code 48 it spanned −0.18 to −0.35 mS over ten fixed mismatch seeds (small-signal runs of the whole macro at its operating point, slow, mid VTUNE, on the core before the change). The weakest seed swung 232, 278 and 320 mV at codes 48, 55 and 63 in kicked transients, so its search would have ended at 61 or 62, at or beyond the top of the code window.

Changing one thing at a time on a copy of that core at code 48 showed where the margin sits. Q1 at Nx = 8 took the net conductance to −0.94 to −1.06 mS; C1 alone, C2, the base capacitor, the inductance and 20 fF of wiring on each tank node moved it by less than 0.1 mS or made it worse (C2 × 1.5 left no small-signal gain in 8 of 10 seeds). So the small-signal margin is set by Q1 itself, which ran too small for its current, and C1 moves the band without costing margin (C1 × 1.5 with Q1 at Nx = 8 gave −1.19 to −1.35 mS at 5.40 to 5.42 GHz).

Large-signal, more gain alone does not bring the code down: the swing that a milliampere buys is set by the tank's loss (the inductor about 2.2 mS differential, the DAC seen through the C1/C2 divider about 0.6 mS, the varactor and the loads the rest). So the fix has three parts: Q1 at Nx = 8; C1 at 23 µm, the varactor coupling at 55 µm and a seventh varactor to bring the band back down by the 80 MHz that the larger Q1 adds; and every DAC leg scaled to 1.3 times its current, so that the nominal code lands in the low forties at slow and the weakest sample still reaches the target below the top of the window.

The swing-against-code bench (swing_code) now runs 16 fixed-seed samples at slow in CI, and its row swing_code59 asks every sample for the target plus the detector's trip error at code 59. In a hand run (signoff sim, slow, 16 samples, 2026-12-25) every sample swung 400 to 446 mV at code 59 and 303 to 342 mV at code 40.
