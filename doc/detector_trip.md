# Peak detector and comparator

The amplitude search asks one question per step: has the swing on TP and TN reached VTGT − VREF? The peak detector turns the swing into a DC level, the replica turns the target into another, and the StrongARM compares them once per strobe.

## Peak detector

Two npn13G2 followers (Nx = 2) are AC-coupled to TP and TN through 300 fF MIM capacitors, with their bases biased at VREF (0.85 V) through 45 kΩ rhigh resistors. Their emitters share the hold node, a 0.1 pF capacitor with a 160 µA bleed, so each follower carries 80 µA on average and charges the hold at its own crest. The hold is small and bled hard because the search steps the code down as well as up: it falls at 1.6 mV/ns, and its droop between crests is still only 0.15 mV. The replica follower (Nx = 1) sits on VTGT through a resistor of a fifth of the value and carries 400 µA, ten times the followers' density. Both outputs pass equal RC filters (45 kΩ, 0.38 pF, 17 ns) to DETP (followers) and DETM (replica).

A follower that holds a peak settles Vt·ln√(2πA/Vt) below the crest, and the replica's extra Vt·ln 10 makes up for it. The ratio is 10 rather than the 8.4 that the crest loss alone asks for, because the coupling divider and the follower's own RF drive lose another 3% or so of the swing. With 8 the trip sat 2 to 3% high at tt and slow.

## Comparator

The StrongARM runs on VDDA with an hv pMOS input pair (10u/1u), a cross-coupled latch, reset switches to VSS and a NAND SR latch that holds the result between strobes. STROBE is inverted on VDDD and shifted to VDDA by a cross-coupled level shifter. CLKB follows SHIFTB, so evaluation starts about 1 ns after STROBE rises even at slow. An hv inverter on VDDD drives CMP, which is 1 when INP (DETP) is above INM (DETM), that is when the swing reaches the target.

At slow the hv thresholds add up to more than VDDA, and a plain CMOS latch would regenerate in deep subthreshold. Two always-on pMOS from XP to OP and XM to OM keep the input pair's current flowing into the latch until the nMOS pair takes it over. They brought the decision at slow and 1 mV from 16 ns to 11 ns, at the price of some current into the losing side for the rest of the strobe.

| pin | block | use |
|---|---|---|
| TP, TN | peak_detector | tank nodes, through the coupling capacitors |
| VREF, VTGT | peak_detector | follower bias and target |
| NB | peak_detector | 10 µA bias unit, 56 units taken (hold bleed and replica) |
| DETP, DETM | both | filtered follower and replica levels |
| STROBE | strongarm | VDDD logic, evaluates while high |
| CMP | strongarm | VDDD logic, held until the next strobe |

## Testbench

`benches/detector_trip.sp` drives TP and TN with a 5.5 GHz differential sine on VDDA − 0.06 V through 200 Ω each. The amplitude ramps from 285 to 315 mV peak per side between the first and the eighth strobe. STROBE comes from a PULSE source through 1 kΩ and an sg13g2_buf_2 on VDDD, high for 20 ns every 180 ns as the search logic drives it, and CMP is loaded by an sg13g2_buf_1. CMP is read 19.5 ns after each strobe starts.

The swing is the fundamental of (TP − TN)/2 over 20 periods, ending 17 ns (one filter constant) before each strobe. The strobes step the swing by 4.3 mV, so the bench does not take the trip from CMP alone. It takes the two strobes that bracket the first CMP = 1, reads DETP − DETM just before each, checks that the difference changes sign between them, and interpolates the swing where it crosses zero. The 10 ps time step moved the detector difference by 0.26 mV (0.09% of the target) against a 2.5 ps step in a hand run at tt. A known-answer run of the swing and load arithmetic (a sine through 200 Ω into 10 fF) read 299.5 mV against 299.3 mV and 10.08 fF against 10 fF.

The figures are printed as `name = value`. Any measurement that fails ends the run with an error.

| figure | meaning |
|---|---|
| trip_mv | swing per side at which DETP crosses DETM, inside the CMP bracket |
| trip_error_pct | trip_mv against 300 mV |
| cmp_delay_ns | STROBE rising to CMP rising at the trip strobe |
| cmp_overdrive_mv | DETP − DETM at that strobe |
| input_cm_v | DETM at the trip, the input common mode of the pMOS pair |
| vdda_current_ua, vddd_current_ua | detector and comparator, averaged over seven strobe periods |
| tank_load_ff | capacitance seen from TP, including the 5 fF wire load |

## Results

Run by hand in plain ngspice with each corner's models on 2026-12-25 (runs det2_tt, det2_slow and det2_fast), bench `detector_trip`, one run per corner, schematic and no mismatch. `make detector` reruns the same bench through `signoff sim` at the three corners.

| figure | tt | slow | fast |
|---|---|---|---|
| trip_mv | 302.58 | 304.62 | 299.29 |
| trip_error_pct | +0.86 | +1.54 | −0.24 |
| cmp_delay_ns | 6.12 | 9.88 | 4.73 |
| cmp_overdrive_mv | 2.63 | 0.92 | 1.36 |
| input_cm_v | 0.312 | 0.261 | 0.376 |
| vdda_current_ua | 518.8 | 504.9 | 533.6 |
| vddd_current_ua | 0.09 | 0.08 | 0.11 |
| tank_load_ff | 17.0 | 18.8 | 15.2 |

The trip error stays within ±1.6% at every corner, inside the 4% that this run is held to. Every decision came well inside the 20 ns strobe. The first detector (0.5 pF hold, 10 µA bleed, followers at Nx = 1) tripped at +0.10%, +1.23% and −1.45% in the same bench, but could not follow a falling swing (see the note on the detector hold). The larger followers raised the tank load from about 13 fF to at most 18.8 fF a side, still inside 20 fF, and the bleed and replica raised the current to about 0.5 mA.

## Input common mode at slow

At slow the replica output sits at 0.261 V with the present detector (0.326 V with the first one). We checked the pMOS pair's range with the comparator alone at slow, its inputs through the same 45 kΩ and 0.38 pF, with 1 mV between them (hand runs cmp_od and cmp_cmsweep, 2026-12-25).

| input common mode (V) | decision time (ns) |
|---|---|
| 0.33 | 10.8 |
| 0.38 | 12.4 |
| 0.43 | 15.9 |
| 0.48 | 23.4 |

At 0.33 V and 0.1 mV the decision took 11.5 ns. The range for a decision inside the strobe therefore ends near 0.45 V, which leaves about 0.12 V above the detector's output at slow.

## Not covered

This run holds no mismatch. The follower and replica Vbe mismatch and the comparator offset are budgeted separately and need a fixed-seed mismatch run. The bench has no tank reactance at TP and TN, so the detector's small harmonic currents reach the tank nodes through 200 Ω, where a real tank would short them. Every run prints a single warning from the HBT self-heating model ("temperature limiting function received NaN") during the operating point, with no visible effect on the results.
