# StrongARM clock path

The first-cut clock driver took its input from SHIFT, which rises only through the weak 0.5u/1u keeper of the level shifter. At slow, CLKB fell 5 to 6 ns after STROBE, a quarter of the strobe lost before evaluation began (cmp_wave hand run, slow, 2026-12-25). The driver now follows SHIFTB through two inverters. SHIFTB is pulled down by the 4u nMOS, and CLKB falls about 1 ns after STROBE at slow.
