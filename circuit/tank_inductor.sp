* tank_inductor: lumped centre-tapped differential inductor, Q 10 at 5.475 GHz
.subckt tank_inductor TP TN CT

* halves of 0.4471 nH at k 0.5 give 1.341 nH between TP and TN. Both halves are written in the sense
* of the winding, TP to CT to TN, so that the coupling adds for the differential mode.
* The band bank's switched capacitance costs the core transconductance, most in the lowest bands,
* and 12% more inductance than the single-band tank raises the tank's resistance to pay for it.
L1 TP l1 0.4471n
L2 l2 TN 0.4471n
K12 L1 L2 0.5

* 2.313 ohm a half is omega*L/Q for the 1.341 nH pair at 5.475 GHz
R1 l1 CT 2.313
R2 CT l2 2.313
.ends tank_inductor
