# Macro bench: window of the last search

What failed: the first whole-macro run at tt simulated all twelve cycles, and then its figures were
refused: the energy and output windows of the last search reached 30 ps past the end of the run.

Cause: each window starts at the measured clock edge, which comes about 30 ps after the nominal edge through
the bench's clock buffer, and the run stopped exactly one period after the last nominal edge.

Fix: every generated stimulus runs 1 ns past the last period. The measurement still refuses any window
outside the run, so a short run fails instead of giving a clipped figure.
