# Brace expressions inside a B source

The first `out_buffer_check` run at tt drove TP with 630 mV instead of 300 mV. In `V = ... {amp_low} + {amp_high - amp_low}*min(...)` ngspice pasted the brace's text into the B source without parentheses, so the product bound only to `amp_low`. Every brace term in a B-source expression is now wrapped in parentheses, `({amp_high - amp_low})`. The bench also prints `drive_mv`, the fundamental on each tank node, which makes such a slip visible at once.
