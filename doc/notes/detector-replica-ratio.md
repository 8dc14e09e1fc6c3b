# Detector replica ratio

With the replica at 8 times the followers' current density (four 10 uA units against 5 uA per follower), the detector alone tripped 2.2% high at tt and 3.3% high at slow (det_static hand runs at fixed swings, 2026-12-25). The replica ratio only covers the crest loss of a peak-holding follower. The coupling divider and the follower's own RF drive lose another 3% or so of the swing, and that part does not scale with Vt.

We moved the replica to five units (50 uA, ratio 10). The same hand runs then put the trip within +1.0% to -1.3% over the three corners, and detector_trip confirms it with the comparator in place.

The ratio was kept when the hold was made smaller and faster (see the note on the detector hold), so the replica now carries 400 uA against 80 uA in each Nx = 2 follower; detector_trip then gave +0.86%, +1.54% and -0.24% at tt, slow and fast (hand runs, 2026-12-25).
