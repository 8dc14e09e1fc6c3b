# Swing fit of the model near start-up

The model first fitted the crest of each transient window as a quadratic in the code. With a DAC slip tried for the planted fault (the base leg written 1.95 µm wide instead of 19.5 µm) the windows at codes 34 and 26 sat near or below start-up, at slow the one at code 26 a dying 2 mV oscillation, and at tt the fit turned down before code 63, so the run failed instead of giving a code (scratch runs, 2026-12-25). A slip that makes the DAC non-monotonic, such as a wrong MSB weight, cannot be fitted in the code at all.

Near start-up the square of the swing, not the swing, grows in proportion to the current, and the current of a code is what the DAC really gives. The model now fits crest² against Q1's collector current from the .op of each window's code, reads each trial code's current from its own .op, and leaves out windows whose swing still falls by a tenth within the read time. The nominal fits at tt and slow have residuals of 0.1 and 0.25 mV, and the planted MSB slip gives code 56 at tt and 63 at slow. Beyond the windows' currents the curve goes on along its tangent, because a convex fit through three windows turned back below the lowest of them in a slow mismatch sample under the slip.
