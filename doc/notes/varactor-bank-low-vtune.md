# Eight varactors stopped the oscillation at the low end of VTUNE

To move the band down after Q1 grew to Nx = 8, a first try put eight sg13_hv_svaricap in the bank with 63 µm coupling capacitors. The kit's model takes Nx up to 10, so the bank grows by instances and not by fingers. In a hand run of the band bench (whole macro, code held, 2026-12-25) the oscillation stopped at the low end of VTUNE. There the bank is at its largest capacitance, and the likely cause is the one that the fixed tank capacitance of an earlier attempt met (see the note on it): each femtofarad added lowers the tank's parallel resistance, and with eight varactors on larger coupling the core's excess gain ran out where VTUNE is low.

The bank is seven varactors with 55 µm coupling, and C1 (23 µm) takes the rest of the band's shift, since it costs no margin. The span is then limited by the coupling capacitors in series with the bank and by the seven instances. With the code held at 28, the band bench at tt gave 5.284 GHz at the low end of VTUNE and 5.654 GHz at the high end, 370 MHz, with 271 and 399 mV of swing there (hand run, schematic core, 2026-12-25).
