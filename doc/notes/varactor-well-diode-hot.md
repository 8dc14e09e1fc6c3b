# Varactor well diode at 85 C

Every transient at the fast corner stopped at its first steps with "Timestep too small", blamed on Q1 (ccnf_loop at fast stopped at its initial time point, startup at fast 16 ns into the ramp, 2026-12-25). The same corner gave NaN in .noise. Hand runs of the core fixture isolated it: with the varactor replaced by fixed capacitors the transient ran at 85 C, and with the varactor in place it ran with VTUNE at 0, 0.05 and 0.1 V but not at 0.3 V. Typical models at 85 C failed the same way, and fast models at 27 C ran.

The kit's sg13_hv_svaricap carries a well-to-substrate diode (dsubw) whose junction potential is set to 0.1 V. The standard temperature update of the junction potential takes it below zero somewhere above 50 C, and the depletion charge of a reverse-biased junction is then not a real number. Our well sits on VTUNE, which never goes below 0.15 V, so the diode is always reverse biased. This is a property of the kit's model in ngspice, not of the circuit, and we did not change the kit or the design around it. The transient rows at fast stand in the pending list with this reason. The noise bench holds VTUNE at VSS, where the diode has no bias, because VTUNE has no path to E at 10 kHz, and the ramp-search row runs at fast process and supply at 45 C.
