# Time to ready hidden by a strobe

The first ready figure was 110 ns at tt and 104 ns at slow (det_v2 runs), where a hand run without strobes showed DETP and DETM inside 1% by about 80 ns. The bench strobed 60 ns after DETEN rose, and the comparator's kickback on the filter capacitors put both outputs back outside 1% until 30 ns after that strobe. The bench that reads it, now detector_enable, has no strobe between DETEN rising and its swing step 200 ns later, so the figure is the detector's own.
