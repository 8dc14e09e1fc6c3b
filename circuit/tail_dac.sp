* tail_dac: 6-bit binary-weighted emitter conductance, one bank a side
.subckt tail_dac EP EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VSS
XP EP CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VSS tail_dac_side
XN EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VSS tail_dac_side
.ends tail_dac

* One side. Each leg is an rppd bar over an hv nMOS switch. The switch is scaled with its leg and
* its on-resistance (about 15% of the leg at VDDD 1.2 V) is part of the leg's weight.
.subckt tail_dac_side E C5 C4 C3 C2 C1 C0 VSS

* base leg, always on: 0.8 mA at V(E) 0.14 V, so that the calibrated code sits mid-range (37 at tt, 55 at slow)
XR0 E VSS VSS rppd w=15u l=9u b=0

* unit leg 3.75 kohm: bar 3.18 kohm, switch 0.57 kohm
XR1 E n0 VSS rppd w=1u l=12.1u b=0
XS1 n0 C0 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

XR2 E n1 VSS rppd w=2u l=12.1u b=0
XS2 n1 C1 VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

XR3 E n2 VSS rppd w=4u l=12.1u b=0
XS3 n2 C2 VSS VSS sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

XR4 E n3 VSS rppd w=8u l=12.1u b=0
XS4 n3 C3 VSS VSS sg13_hv_nmos w=64u l=0.45u ng=16 as=13.4p ad=12.2p ps=78.68u pd=70.08u

XR5 E n4 VSS rppd w=16u l=12.1u b=0
XS5 n4 C4 VSS VSS sg13_hv_nmos w=128u l=0.45u ng=32 as=25.5p ad=24.3p ps=148.8u pd=140.2u

* MSB: 117 ohm in all, switch 18 ohm
XR6 E n5 VSS rppd w=32u l=12.1u b=0
XS6 n5 C5 VSS VSS sg13_hv_nmos w=256u l=0.45u ng=64 as=49.8p ad=48.6p ps=288.9u pd=280.3u
.ends tail_dac_side
