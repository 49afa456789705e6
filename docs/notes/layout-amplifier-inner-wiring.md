# Layout: the amplifier's inner nets carry more than 2 fF

**Met:** on the extracted hand-drawn word, dm carries 3.64 fF of wiring, dr 4.45, om 3.41 and orr 4.28; at most
2 fF each was wanted, partners within 0.2 fF.

**Cause:** the stage-2 devices are spread over 5 um of the row (the input pair's 2 um PMOS fill the PMOS row over
stage 1), so dm and dr reach their gates by parallel Metal3 runs one track apart (1.26 fF dm to dr), and om and
orr by parallel Metal3 runs over the rail (1.36 fF om to orr). orr runs 1.2 um further than om to the output
latch (XP30 and XN30 stand past XP32 and XN32), and dr passes the LAT and latb wires where dm does not.

**Fix (not yet drawn):** put XN28/XN29, XP26/XP27 and XP36/XP37 as mirror-free pairs under one another beside
the input pair so that dm and dr are each one Metal1 column plus one gate strap, and place the output latch's two
halves at equal distance from om and orr, with a VSS track between their runs.
