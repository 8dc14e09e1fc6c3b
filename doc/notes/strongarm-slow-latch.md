# StrongARM latch at slow

At slow (1.3 V, -20 C) the hv nMOS and pMOS thresholds add up to more than VDDA. The outputs of the first-cut StrongARM rose together to about 0.6 V, where both halves of the cross-coupled latch sat in deep subthreshold, and the decision took 16 ns at 1 mV and 23 ns at 0.1 mV (cmp_od hand runs, slow, 2026-12-25). That is at or past the 20 ns strobe.

Two always-on pMOS (1u/1u, gate on VSS) now join XP to OP and XM to OM. They keep the input pair's current flowing into the outputs until the nMOS pair takes it over, so regeneration runs at a few microamps instead of tens of nanoamps. The latch devices also moved to 0.45 um. The same runs then gave 10.8 ns at 1 mV and 11.5 ns at 0.1 mV. The cost is a few microamps into the losing side for the rest of the strobe.
