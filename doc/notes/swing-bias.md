# Calibrated swing biased high

The calibrated swing read +7.4%, +7.6% and +9.5% at tt, slow and fast at 50 C (CI run on 36a179f), and +12.0% at fast and −20 C, while the detector's own trip error against a pure sine was only +0.86%, +1.54% and −0.24% (detector_trip, hand runs of 2026-12-25). Most of the gap was the shape of the collector waveform.

The follower holds the crest of each collector above its mean, while calibrate reads the swing as half the peak-to-peak. The Colpitts collector carries even harmonics that lift its trough and flatten its crest. In kicked runs of the whole macro at code 32 and mid VTUNE (extracted core, 5 ns windows averaged over 100 ns), the crest was 327.9 mV against a half peak-to-peak of 346.7 mV at tt (0.946), and 260.7 mV against 273.1 mV at slow (0.955). At code 48 the ratio fell to 0.939 at tt and 0.947 at slow, so the depression grows with the current. A detector that trips on a crest of 300 mV therefore stops the search at a half peak-to-peak of 315 to 320 mV, and the search's +1 adds up to one code step (about 3%) on top. Fast read higher still (+9.5% at 50 C, +12.0% at −20 C). That case was not split into its parts by a run of its own; cold lowers both the loop's set point V(E) and the follower's crest loss, and both lift the calibrated swing.

The swing also drifted with temperature through the replica. Its density ratio of ten gave a trip offset of Vt·ln 10, which grows by 28% from −20 C to 85 C, while the crest loss that it stood for grows more slowly. At fast the trip moved by 4.8 points over that range.

The fix is in the detector. The replica now runs at 3.3 times the followers' density, where the Vt terms of follower and replica cancel to within a few millivolts, and an rppd resistor in its emitter lowers the replica level by a drop that barely moves with temperature. A first cut with 186 Ω (64 mV at tt) tripped 9.7% below a pure sine at tt and overshot: calibrate read −5.6% at tt (code 24), −4.5% at slow, 0.0% at fast and 50 C and +0.2% at fast and −20 C (signoff sim, 2026-12-26, Rct 47 Ω). The drop is now 167 Ω (58 mV at tt), and the detector trips 7.2%, 7.2%, 6.3%, 5.4% and 6.1% below a pure sine at tt, slow, fast, fast and −20 C and fast and 50 C (the detector document, Results). Neither VTGT nor the bench's reading changed.
