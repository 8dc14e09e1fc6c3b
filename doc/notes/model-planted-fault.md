# A tank slip for the model's planted fault

The first choice of planted fault for the model was the tank inductor with its Q halved (each half's series resistance 4.14 Ω instead of 2.07 Ω), to move the phase noise past its row. With it the macro does not oscillate: the kicked transient at tt stays still in every window from code 52 down, and the model finds no compressed transconductance that can hold a swing even at code 63, at tt, slow and fast (scratch runs, 2026-12-25). The core's small-signal margin over the tank loss is about 30% at slow (see the note on core margin at slow), so doubling the inductor's loss stops it. The CCNF slip of ccnf_noise (Q3's emitter on VSS) leaves the loop without its sense. At tt the macro then swings 0.5 to 0.7 V a side, more at low codes than at high ones, and at fast each collector draws 17 mA at code 63 and the model finds no oscillation.

At a fixed calibrated swing the estimate grows with the tank's loss conductance and falls with its capacitance squared, and the active noise scales with the current that calibration buys. We found no single slip in a schematic block that moves the estimate by the 5 dB between its worst point (fast, VTUNE 0.15 V, −121.3 dBc/Hz) and the row without stopping the oscillator first. The planted fault is a DAC slip instead, which moves the model's code (see doc/model.md).
