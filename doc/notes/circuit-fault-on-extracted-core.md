# Circuit fault on the extracted core

The planted CCNF slip (Q3's emitter on VSS) patched circuit/vco_core.sp alone. Once vco_core got its layout key in the macro's sign-off configuration, every bench of the macro simulated the extracted core, so the patch no longer reached the simulation. The CI run on commit 29b75fc (2026-12-25) ended with "no item of spec:flicker_suppression went from pass to fail" and SIGNOFF FAIL.

The slip is now planted in both views, the schematic line and the emitter strap of the layout script, which takes Q3's emitter down to the VSS rail, and the fault rebuilds the GDS before it runs. A designer who mis-wires the schematic draws the same error, so the two views still match. In a copy with the patch applied, the core's own configuration gave an LVS match and drawn_flicker_suppression fell to 0.19 to 0.41 dB against its 10 dB limit (signoff run --only pex,lvs,spec, 2026-12-25).
