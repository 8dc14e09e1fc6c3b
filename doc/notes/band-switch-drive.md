# A band step that left the bits half switched

The first bank drove each switch gate from a cross-coupled level shifter whose pull-ups were 0.5 µm hv pMOS. In band_step at tt (code 32, mid VTUNE, signoff sim, 2026-12-26) bit 1's gate took 85 ns after its BAND edge to reach 90% of VDDA, and the swing on each tank node fell from 339 to 39 mV before it recovered. At the step to all bits off the falling gates kicked the switch nodes about 0.5 V below VSS, and the oscillation stopped for about 50 ns before it grew again.

The level shifter then gave way to an inverter on VDDA a bit, driven from the BAND pin, with the switch nodes biased from BAND itself through their 50 k. With a weak pMOS in that inverter (1 µm by 2 µm) the gate of bit 1 was still at 0.36 V 40 ns after BAND fell, so the window after the step still read the old band (5.4375 against 5.4482 GHz). The pMOS is now 8 µm by 0.45 µm. Its leakage while BAND is high stays at nA, since it sees at most VDDA − VDDD across its gate (band_bank: 9.8 nA for the whole bank at fast, 0.15 nA at tt).

With it band_step at tt reads 384 mV a side in the default band, 345 mV at 5.392 GHz after the step to band 0 and 565 mV at 5.962 GHz after the step to band 7 (CI run on ad3b37d). In the run with the weak pMOS the step to band 7 drove the swing to about 700 mV a side for 10 ns as the gates fell, and bit 2's switch nodes went 0.42 V below VSS before BAND pulled them up. The off bits' nodes rise to VDDD through the 50 k, bit 2's still 39 mV short 100 ns after the step, and the frequency creeps up by 0.013% over the last 20 ns of that window as they do. A search after a band change starts from its reset delay of 300 ns, which covers that.
