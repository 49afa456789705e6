# Layout: wells of the sense amplifier too low after widening its fingers

**Met:** after the widest finger went from 0.5 to 1 um, DRC found the n-well and pSD rules broken around the PMOS
(NW.c, NW.d, NW.e, pSD.d, pSD.f, pSD.i, Cnt.g1, Cnt.g2), two gate contacts without Metal1 (Cnt.h, M1.c) and LVS
found MATCH shorted to VDD.

**Cause:** the rewritten placement loop no longer raised the row's height to its tallest finger, so the wells
and the first Metal2 track were placed for 0.5 um fingers: 1 um PMOS stood out of their n-well, and the ML track
lay under the gate contacts of the input pair, whose stubs then ran down into other nets.

**Fix:** the loop records the tallest finger again; the wells and the tracks follow it. DRC is clean and LVS
matches.
