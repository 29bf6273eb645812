# DR-5: the retime clock lagged PHI0

- Symptom: the first `codes` run at tt (first-cut blocks, CK buffered from PHI0 by two inverters) measured
  CK rising 268 to 270 ps after PHI0 rising, against the +-300 ps that the retime plan allows. The slow corners
  would have been past it, since the buffer's delay grows there.
- Cause: PHI0 is a slow RC-shaped tap edge, so the buffer's first inverter crosses late; then it drives the CK
  tree (about 60 fF). Both delays add to the skew, and both follow the MOS corner.
- Fix: the clock buffer takes the lead-in stage's inner node PHIL (PHI0 inverted, half a stage earlier) and
  makes CK with three inverters. At lock every half stage of the line takes T/16 = 250 ps at every corner, so the
  250 ps head start cancels most of the buffer's delay. The skew is then the buffer's delay less 250 ps, and its
  spread over the corners is the buffer's spread alone. PHI0 also loses the clock buffer's input, so PHI0 and
  PHI8 carry the same loads. The dummy for that input on PHI8 went too. The `codes` bench prints the skew at every
  corner (row `ck_skew`); the README's table holds the run.
