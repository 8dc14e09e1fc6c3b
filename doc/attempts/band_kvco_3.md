# band_kvco, third attempt

Varactor of 21 fingers (Nx 7, 7, 7), inductor 1.341 nH, bank units of 60 fF with 70, 140 and 280 µm switches, the default band one step above the lowest.

The model (signoff sim on e65d0e8, 2026-12-26) gave the top band 251.9 MHz/V at tt, 232.6 at slow and 274.1 at fast at 85 C, and the band below it 260.1 at fast. calibrate in the default band read a span of 192.7 MHz at tt (signoff sim on 485f894), 12 and 11 MHz beyond the 20 MHz margins of the band rows.

The top band's span goes with the cube of its frequency, and fast has the widest VTUNE range and the highest frequencies, so its top band has about 1.5 times the Kvco of the default band at tt. A top band of 250 MHz/V at fast would leave the default band about 180 MHz wide at tt, which the band rows and their margins cannot take. A varactor that shrinks with the band (part of it switched by the bank's upper bits) would be the next step.
