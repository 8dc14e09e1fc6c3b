# Tank inductor winding sense

The first lumped tank wrote its two 0.4 nH halves with the second one reversed (CT to TN written as TN to CT), so the mutual coupling subtracted for the differential mode. Between TP and TN it gave 0.4 nH instead of 1.2 nH, and the resonance sat far above the band. Both halves are now written in the sense of the winding, TP to CT to TN, so that k = 0.5 adds: 2 × 0.4 nH × (1 + 0.5) = 1.2 nH.
