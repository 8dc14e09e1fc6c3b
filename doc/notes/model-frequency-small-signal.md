# Model frequency from the small-signal tank

The first frequency estimate took the resonance of the small-signal admittance across TP and TN, that is the tank inductor with the capacitance of the core, varactor and loads at the operating point. Against kicked transients of the macro at tt and mid VTUNE it read 2.0% high at code 50, 2.0% at 40, 1.8% at 32 and 1.5% at 24 (scratch runs, 2026-12-25), beyond the model_frequency row's 1%.

At the operating point Q1's small-signal transconductance, about 65 mS a side at code 32, loads the emitter, and C1 reaches the tank mostly through it. In oscillation Q1 conducts for part of each cycle, its fundamental transconductance falls to 64 to 91% of the small-signal value, and more of C1 appears at the collector through C2. The model now treats the core as a two-port between collectors and emitters and finds the frequency where a real, compressed transconductance makes it singular. The same four codes then read −0.49%, −0.23%, −0.01% and +0.20%, and the ends of VTUNE at code 30 read −0.01% and +0.08%.
