# The kit deck's wide-line spacing rules find nothing

Our own wide-line check first passed a test layout with two 0.5 um Metal1 lines 0.2 um apart over 5 um, which breaks M1.e (0.22 um). The kit's deck passed it too, and so does its M2.e at 0.22 um. Both build the wide part of the metal by sizing it down and up again and then measure the metal against that part with a shielded separation check. Every edge of the wide part lies on an edge of the metal itself, and that copy shields each pair. The same check with `transparent` finds both pairs. M1.f, Mn.f and TM2.bR are written the same way. Our `layout/rule_check.py` measures unshielded, and its tests hold a known violation on Metal1, Metal2 and TopMetal2, so the DRC check alone no longer carries these rules.
