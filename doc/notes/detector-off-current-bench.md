# Off current read through the bench's own PB diode

The first detector_trip run with DETEN low read 10.5 µA from VDDA (det_v1 at tt). An operating point with DETEN low showed the detector and comparator drawing 9 pA, and the 10 µA was the bench's own PB diode, which hung from VDDA and so was counted with the blocks. PB's diodes now hang from the bench's bias supply, and VDDA carries the detector and comparator alone.
