# ngspice control expressions in sar_io_check

Two slips came up while the bench was written. In the first tt run, `let miss_bit = v(MISS)[last] / supply > 0.5` printed `miss = 4.9e-08`, because the comparison was taken before the division. The figures are now set inside `if` blocks. In a probe deck, a vector made with `let c5 = ...` printed the event values of the digital net c5 instead of its own value, so the bench only uses vector names that no net has (`code_value`, `done_bit`, `miss_bit`).
