# Peak VCE at the fast and cold edge

With Rct at 20 Ω the peak collector-emitter voltage read 1.597 V at fast and 50 C (CI run on 36a179f), and a calibrate run at fast process, 1.5 V and −20 C ended at 1.615 V, over the specification's 1.6 V. The peak is VDDA − Rct·I_core − V(E) + (1 − n)·A at the crest, taken at the top of VTUNE, where the swing is about 30% larger than at mid range. The cold case adds two things: the loop's set point V(E) falls to 0.125 V, and the calibrated swing read +12.0%.

Rct now drops about 0.23 V instead of 0.1 V. With 47 Ω and the old detector, the same cold run gave 1.486 V and tt 1.324 V (signoff sim of calibrate, 2026-12-26). Centring the swing (see the note on the swing bias) took the cold case to 1.476 V with the swing at +0.2%. Because a centred search can still land one code step higher, Rct went on to 52 Ω (rppd 20 × 3.7 µm), which buys another 20 mV.

The same drop lowers the collectors at slow, where the trough of the collector comes closest to the base. calibrate prints the largest base-collector forward voltage of each Q1 over the run: 0.337 V at slow with 47 Ω (same runs). We hold it at 0.4 V or less at slow (row q1_out_of_saturation). A DC sweep of npn13G2 at Nx = 8 with the base at 0.88 V, wcs and −20 C, shows the collector current falling by a steady 2.3% per 200 mV of forward bias from 0 to 0.6 V, the Early effect with no saturation knee, while the base current keeps falling until 0.66 V and only then rises. The bound leaves the junction 0.26 V short of injecting.
