# PB unit current at slow

`bias_check` at slow (2026-12-25) reads 9.13 uA in a unit pMOS on PB, against 9.96 uA in a unit nMOS on NB. The hv pMOS unit needs a Vsg of 1.065 V at 10 uA there, so PB sits at 0.235 V and the two NB units that feed the pMOS diodes run at that Vds instead of their diode's 0.88 V. The hv nMOS output curve is soft at l = 1 um (89% of its current at 0.2 V), so every PB mirror in the macro is about 9% low at slow. It is 9.75 uA at tt and 10.20 uA at fast. A cascode has no room under a 1.3 V supply, so this is left as it is. The CCNF loop sets the core current regardless of its feeds, so the error shows only in the base feed and the Q3 feed.
