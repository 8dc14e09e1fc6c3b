# Co-simulated logic runs in one analysis only

The first calibrate deck sized its tank noise from a .noise run and an AC run before the transient, as the startup bench does. With sar_cal in d_cosim the logic then never ran in the transient: Icarus prints "This VVP simulation has already run and can not be reused" and the co-simulation reports zero ports, so the code stays at its reset value. A deck that co-simulates the logic runs one analysis. The calibrate bench therefore takes its noise level from the startup bench's .noise sizing at tt (0.71 uA in 50 ps samples, 7.1 pA/rtHz) and says so. The noise only seeds the oscillation there and is not timed.
