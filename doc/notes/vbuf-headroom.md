# VBUF from a Vbe multiplier

The first cut of `bias` made VBUF with a 1.48 x Vbe multiplier fed from PB. Run with `bias_check` and `out_buffer_check` at slow and fast (2026-12-25), it set VBUF to 1.159 V at slow, which left the pMOS feed 0.14 V from VDDA, and to 0.966 V at fast, where the buffer tail fell to 0.19 V in the swing and carried 1.93 mA instead of 2.08 mA. The multiplier tracks a small-current Vbe and multiplies its temperature slope, so there is no ratio that suits both ends.

The buffer collectors sit on 50 ohm pull-ups to VDDA, so the base is now hung from VDDA as well. VBUF is VDDA less 20 uA (two NB units) through a 4 k rppd, plus the buffer base currents, and is decoupled to VDDA. `bias_check` gave a drop of 97, 105 and 87 mV at tt, slow and fast. In `out_buffer_check` the tail kept at least 0.27 V at slow and the lowest collector-emitter voltage was 0.58 V at fast, so the npns never approach saturation.
