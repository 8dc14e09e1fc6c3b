* tail_dac: 6-bit binary-weighted emitter conductance, one bank a side
.subckt tail_dac EP EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VSS
XP EP CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VSS tail_dac_side
XN EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VSS tail_dac_side
.ends tail_dac

* One side. Each leg is an rppd bar over an hv nMOS switch. The switch is scaled with its leg and
* its on-resistance (about 15% of the leg at VDDD 1.2 V) is part of the leg's weight.
.subckt tail_dac_side E C5 C4 C3 C2 C1 C0 VSS

* base leg, always on: about 1 mA at V(E) 0.14 V. With the unit below, the nominal code at slow
* lands in the low forties and the weakest mismatch sample still reaches the target below 59.
XR0 E VSS VSS rppd w=19.5u l=9u b=0

* unit leg 2.9 kohm: bar 2.45 kohm, switch 0.44 kohm
XR1 E n0 VSS rppd w=1u l=9.3u b=0
XS1 n0 C0 VSS VSS sg13_hv_nmos w=10.4u l=0.45u ng=2 as=3.54p ad=1.98p ps=22.16u pd=11.16u

XR2 E n1 VSS rppd w=2u l=9.3u b=0
XS2 n1 C1 VSS VSS sg13_hv_nmos w=20.8u l=0.45u ng=4 as=5.51p ad=3.95p ps=33.32u pd=22.32u

XR3 E n2 VSS rppd w=4u l=9.3u b=0
XS3 n2 C2 VSS VSS sg13_hv_nmos w=41.6u l=0.45u ng=8 as=9.46p ad=7.9p ps=55.64u pd=44.64u

XR4 E n3 VSS rppd w=8u l=9.3u b=0
XS4 n3 C3 VSS VSS sg13_hv_nmos w=83.2u l=0.45u ng=16 as=17.4p ad=15.8p ps=100.3u pd=89.28u

XR5 E n4 VSS rppd w=16u l=9.3u b=0
XS5 n4 C4 VSS VSS sg13_hv_nmos w=166.4u l=0.45u ng=32 as=33.2p ad=31.6p ps=189.6u pd=178.6u

* MSB: 90 ohm in all, switch 14 ohm
XR6 E n5 VSS rppd w=32u l=9.3u b=0
XS6 n5 C5 VSS VSS sg13_hv_nmos w=332.8u l=0.45u ng=64 as=64.8p ad=63.2p ps=368.1u pd=357.1u
.ends tail_dac_side
