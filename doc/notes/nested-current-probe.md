# Current probes inside the macro

The supply split needs the current of each block's supply pin, and every block sits one level down, inside `ccnf_vco`. In ngspice-45, `.probe i(XTOP, 1)` gives the pin current of an instance of the deck's top level, but `.probe i(xtop.x1, 1)` one level down warns "Could not find the instance line for xtop.x1" and leaves the vector out (a scratch deck of two nested subcircuits, 2026-12-25). The probe only reaches instance lines of the top level. Device currents are no way round it either, because the kit's MOS devices and resistors are OSDI models (PSP103 and r3_cmc) and the extracted core renames its devices.

So the bench uses benches/supply_split_top.sp, a copy of the top level with a 0 V source in series with each block's supply and return pins. It is typed out by benches/supply_split_top.py from circuit/ccnf_vco.sp, and tests/test_supply_split_top.py fails when the committed copy no longer matches the top level. The generator also refuses a block pin on VDDA or VDDD that has no sense source, and the bench fails when the blocks do not add up to the supplies within 0.1 µA.
