# The lowest bands and the core's transconductance

The first bank on the 1.2 nH inductor placed eight bands from 6.04 GHz down to about 5.2 GHz at tt, and the three lowest did not oscillate at any code. The model's oscillation point (AC probes of the whole macro with the drawn core, code 50, mid VTUNE, 2026-12-26) needed g*/g0 = 0.88 in the fifth band at 5.34 GHz, and at code 63 it needed 0.87: more current buys almost nothing there.

Two things add up. First, the core itself needs more transconductance as the frequency falls. With ideal capacitors in place of the bank the ratio went from 0.47 at 6.27 GHz to 0.72 at 5.30 GHz at code 50, and at code 63 the core stopped oscillating between 5.15 and 5.05 GHz. The DAC's resistance at E sets the emitter's loss and falls as the code rises, so the loss grows with the current. Second, the bank's on bits are not free. An ideal capacitor of the bank's on value gave 0.78 at 5.20 GHz, and the same capacitor with the series resistance of the bank's Q of 53 gave 0.86.

We raised the inductor from 1.2 to 1.287 nH (Q 10 at 5.475 GHz as before), which raises the tank's resistance by 7%, and placed the bands again with 80 fF units and the default band two steps above the lowest. Every band then oscillated at tt, but calibrate in the lowest band at slow ended on code 63 with MISS, the swing 11.4% short and Q1's base-collector junction 0.43 V forward (signoff sim, 2026-12-26). At slow the default band itself already needs code 43 at 5.22 GHz, so there is little room below it.

The bank now has 60 fF units, so a step is a third of the varactor's range, and the default band is band 1, with one band below it. The inductor went to 1.341 nH to centre the default band again. AC probes at slow put the lowest band's oscillation point at g*/g0 = 0.77 at code 43, against 0.90 for the lowest band before.

The coverage target's low end cannot be met with one bank on this core. The lowest band sits about 6.5% higher at fast than at slow, so reaching 5.15 GHz at fast would put the lowest band near 4.84 GHz at slow, where the core does not oscillate at any code. The union's low end at fast is therefore held near 5.5 GHz by the core at slow, and signoff/pending keeps the coverage row with its best figure. A larger C2 (and C1 with it) would lower the frequency at which the emitter's loss takes over, at the cost of the top band.
