# CCNF settling read against the wrong band

ccnf_loop read the loop's settling on the filtered emitter node EQ, within 1% of EQ's own value, and printed 0 ns at slow. EQ sits near 147 mV at slow, so its band was 1.46 mV wide, while the code step from 32 to 48 moves EQ by only −1.63 mV (147.93 to 146.30 mV). The loop holds the emitter at its set point, which is what it is for, so the step hardly shows there. EQ's largest excursion after the step was 0.88 mV from its final value, and the measure, which started its 1 ns average at the step, never saw EQ outside the band. At tt the step is −1.80 mV against a 1.56 mV band, and the 11.8 ns printed there only timed the first nanoseconds after the code edge.

Read against 1% of its own step (16 µV), EQ settles in 35.7 ns at slow and 31 ns at tt (scratch runs of the bench's step with signoff sim, averaged over whole tank periods). That agrees with the 37 ns of a single pole at the loop's unity-gain frequency.

Q1's base is no better as the sensed node. It follows the swing on the emitter almost one to one, because the base-emitter voltage that carries a fixed average current falls as the RF amplitude across the junction grows. After the step the varactor's gate bias recovers through its rhigh resistors (about 250 ns) and VCM through the bias divider (about 1 µs), so the swing and the base creep for microseconds. At slow the base steps by about −0.9 mV within 25 ns and then creeps back by 0.45 mV over the next 750 ns. At tt the creep cancels nearly all of the fast step, so 1% of the net step is under 3 µV and the base never stays inside it. The loop itself has settled by then: EQ, LF and the supply current stay flat to within a few microvolts and one microampere.

The measure now reads Q1's collector current of both sides, through a zero-volt source between the core's centre tap and the inductor, averaged over whole tank periods, and judges it against 1% of its own step. The step is read between the tone windows. The measure fails when the current still drifts in its final window, when the step is too small against the ripple that is left after the averaging, or when no step is seen after the code edge.

With it, ccnf_loop gives 15.8 ns at slow (a 1.16 mA step) and 21.6 ns at fast, 50 C (1.69 mA), from signoff sim of the bench.
