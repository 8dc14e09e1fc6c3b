# The lowest bands and the core's transconductance

The first bank on the 1.2 nH inductor placed eight bands from 6.04 GHz down to about 5.2 GHz at tt, and the three lowest did not oscillate at any code. The model's oscillation point (AC probes of the whole macro with the drawn core, code 50, mid VTUNE, 2026-12-26) needed g*/g0 = 0.88 in the fifth band at 5.34 GHz, and at code 63 it needed 0.87: more current buys almost nothing there.

Two things add up. First, the core itself needs more transconductance as the frequency falls. With ideal capacitors in place of the bank the ratio went from 0.47 at 6.27 GHz to 0.72 at 5.30 GHz at code 50, and at code 63 the core stopped oscillating between 5.15 and 5.05 GHz. The DAC's resistance at E sets the emitter's loss and falls as the code rises, so the loss grows with the current. Second, the bank's on bits are not free. An ideal capacitor of the bank's on value gave 0.78 at 5.20 GHz, and the same capacitor with the series resistance of the bank's Q of 53 gave 0.86.

We raised the inductor from 1.2 to 1.287 nH (Q 10 at 5.475 GHz as before), which raises the tank's resistance by 7%, and placed the bands again. Now every band oscillates at every corner: at code 26 the lowest band needs 0.89 at tt, and at slow 0.87 at code 63 and 0.90 at code 43 (AC probes, 2026-12-26).

The coverage target's low end cannot be met with one bank on this core. The lowest band sits about 6.5% higher at fast than at slow (5.41 against 5.08 GHz at its low end), so reaching 5.15 GHz at fast would put the lowest band near 4.84 GHz at slow, where the core does not oscillate at any code. The union's low end at fast is therefore held near 5.4 GHz by the core at slow, and the signoff/pending list keeps the coverage row with its best figure. A larger C2 (and C1 with it) would lower the frequency at which the emitter's loss takes over, at the cost of the top band.
