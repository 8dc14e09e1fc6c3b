"""Model of the CCNF VCO macro: frequency, amplitude, search and Leeson phase noise."""
