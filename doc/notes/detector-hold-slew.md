# Detector hold could not follow a falling swing

The first detector held its crest on 0.5 pF with a 10 uA bleed, which lets the hold node fall by only 20 mV per microsecond. The search steps the code down as well as up, and after a trial that overshoots the target (for example code 48 at tt, 420 mV) the next trial gets 160 ns, in which the hold has to fall by up to about 200 mV. It would have read the old swing and cleared bits that should have been kept. The upward ramp of the trip bench cannot show this. The hold is now 0.1 pF with a 160 uA bleed, 1.6 mV/ns, whose droop between crests is still only 0.15 mV. The followers went to Nx = 2 and the replica to 400 uA, so that it stays at ten times their current density.

The slew figures above are a thousand times too small. 10 µA into 0.5 pF is 20 mV/ns, and 160 µA into 0.1 pF is 1.6 V/ns, with a sag of about 0.15 V between crests. Neither hold limited the search. The detector's response to a change of swing is set by its output filters, 20 ns at tt with 45 kΩ and 10 ns with the present 22 kΩ (see the detector document).
