# Sourced measurement scripts and the deck's circuit

The measurement scripts in benches/measure are ngspice command files that a deck runs by name, found
through the sourcepath. ngspice reads such a file as a deck of its own: it needs its commands inside
`.control` and `.endc`, and it makes a new, empty circuit the current one. In a first trial the deck's
`alter` and `tran` after a script then ran on that empty circuit, and the next measure found no
vector at all.

Every script now ends with `remcirc`, which drops its own circuit and brings back the deck's.
tests/test_measure.py keeps a case that alters the deck's source after a script has run, simulates
again and measures the new swing.
