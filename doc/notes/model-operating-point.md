# Operating point of the closed macro in the model's decks

The model's first small-signal decks instantiated `ccnf_vco` as it is, with LS and LF of each side joined. ngspice could not find that operating point by gmin or source stepping and fell back to its transient operating point every time, about five seconds for each .op, .ac and .noise. The calibrated run at tt took 74 s for 16 points (scratch runs, 2026-12-25). The point it found was not quite the same either: against the deck below, the admittance at the emitters differed by 2%, the tank loss by 1.2% and the noise factor by 0.06 dB at the same code and VTUNE.

The same macro with its loops opened at F through a 1 kH inductor converged at once by source stepping. Its DC equations are those of the closed macro, only the matrix has a branch between LS and LF. The model now writes both of its macro variants from `circuit/ccnf_vco.sp` with that break, 1 pH and 1 fF when closed and 1 kH and 1 F when opened, and the calibrated run takes 8 s. The transient deck still uses `ccnf_vco` as it is, as the transistor benches do. The break elements come after every instance, so the mismatch draws are unchanged (an .op at tt with mismatch seed 3 gave the same V(E) on both sides to eight digits in the original and the rewritten macro).
