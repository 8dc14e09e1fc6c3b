# NB kick when the detector is enabled

The first gated detector took its local bias from NB through two 5u/1u units, with the enable switch in their drain. In the first detector_trip run with DETEN (det_v1 at tt, 2026-12-26) NB jumped 47 mV when DETEN rose. The mirror's drain goes from VSS to about 0.3 V as the switch closes, and its gate-drain capacitance, large while the device is still in triode, carries that step onto NB. The bench made it worse, because its NB was a bare 10 µA diode without the bias block's 1 pF.

The mirror is now a single unit, and the bench builds NB and PB as the bias block does (20 µA into two units, 1.6 kΩ rppd and 1 pF). NB now moves by 1.2 to 2.1 mV at either DETEN edge.
