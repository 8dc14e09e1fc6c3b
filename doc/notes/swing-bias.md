# Calibrated swing biased high

The calibrated swing read +7.4%, +7.6% and +9.5% at tt, slow and fast at 50 C (CI run on 36a179f), and +12.0% at fast and −20 C, while the detector's own trip error against a pure sine was only +0.86%, +1.54% and −0.24% (detector_trip, hand runs of 2026-12-25). Most of the gap was the shape of the collector waveform.

The follower holds the crest of each collector above its mean, while calibrate reads the swing as half the peak-to-peak. The Colpitts collector carries even harmonics that lift its trough and flatten its crest. In kicked runs of the whole macro at code 32 and mid VTUNE (extracted core, 5 ns windows averaged over 100 ns), the crest was 327.9 mV against a half peak-to-peak of 346.7 mV at tt (0.946), and 260.7 mV against 273.1 mV at slow (0.955). At code 48 the ratio fell to 0.939 at tt and 0.947 at slow, so the depression grows with the current. A detector that trips on a crest of 300 mV therefore stops the search at a half peak-to-peak of 315 to 320 mV, and the search's +1 adds up to one code step (about 3%) on top. Fast read higher still (+9.5% at 50 C, +12.0% at −20 C). That case was not split into its parts by a run of its own; cold lowers both the loop's set point V(E) and the follower's crest loss, and both lift the calibrated swing.

The swing also drifted with temperature through the replica. Its density ratio of ten gave a trip offset of Vt·ln 10, which grows by 28% from −20 C to 85 C, while the crest loss that it stood for grows more slowly. At fast the trip moved by 4.8 points over that range.

The fix is in the detector. The replica now runs at 3.3 times the followers' density, where the Vt terms of follower and replica cancel to within 1.4 mV, and a 186 Ω rppd in its emitter lowers the replica level by 64 mV at tt. That drop barely moves with temperature, so the detector trips 9% below a pure sine at every corner (−9.65%, −9.45% and −8.95% at tt, slow and fast, −7.60% and −8.40% at fast and −20 C and 50 C, detector_trip in the runs named in doc/detector_trip.md). Neither VTGT nor the bench's reading changed.
