# $isunknown on a concatenation in Icarus 13

In Icarus 13.0, `$isunknown({CODE, STROBE, DONE, MISS})` returned 1 with every bit known, so a reset test built on it would count every check as an unknown output. On a single vector it works. The testbench reduces the concatenation with XOR and compares the result with `1'bx` instead, which catches x and z alike.
