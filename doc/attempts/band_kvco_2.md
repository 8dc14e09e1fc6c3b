# band_kvco, second attempt

Varactor cut to 22 fingers (Nx 8, 7, 7), inductor 1.29 nH, the same bank.

The model in every band (signoff sim of the model bench in a work clone of 70b463a with the band model, 2026-12-26) gave the top band a mean Kvco of 250.6 MHz/V at tt, 232 at slow and 272.0 at fast at 85 C, with the next band at 254.8 at fast. The default band was then 195 MHz wide at tt.
