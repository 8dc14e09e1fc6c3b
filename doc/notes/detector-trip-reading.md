# Trip level read by integration

The model's short detector run gave a trip 1.3% above the target at tt, where doc/detector_trip.md has +0.86% from the detector_trip bench. The bench reads the swing by integrating (TP − TN)/2 times a sine and a cosine over 20 periods with `meas integ`. On its own waveform at tt (signoff sim detector_trip, 2026-12-25, rerun with the waveform written out), a least-squares fit of the fundamental at the simulator's time points gives 303.7 mV (+1.24%) where the bench prints 302.58 mV. Integrating the same products with the trapezoid rule in Python at the 5 to 10 ps steps strays by up to 1.6 mV from the fit from one window to the next.

The model reads every swing by a least-squares fit. Its detector run, a ramp up and down with the lag taken from the two crossings, gives 303.5 to 304.0 mV at tt. detector_trip.sp is left as it is.
