# Layout: the amplifier's inner nets carry more than 2 fF

**Met:** on the extracted hand-drawn word, dm carried 3.64 fF of wiring, dr 4.45, om 3.41 and orr 4.28; at most
2 fF each was wanted, partners within 0.2 fF.

**Cause:** the stage-2 devices were spread over 5 um of the row (the input pair's 2 um PMOS fill the PMOS row over
stage 1), so dm and dr reached their gates by parallel Metal3 runs one track apart (1.26 fF dm to dr), and om and
orr by parallel Metal3 runs over the rail (1.36 fF om to orr). orr ran 1.2 um further than om to the output
latch, and dr passed the LAT and latb wires where dm did not.

**Fix (layout/cam_word.py):**
1. Stage 2 is one PMOS strip over the NMOS with shared gate columns: XP26/XN29 (dm), XP37 (dr), the latch pair
   XP24/XN24 (orr) and XP25/XN25 (om), XP36 (dm), XP27/XN28 (dr); om's and orr's drain columns pass the gap in
   Metal1 beside the latch pair, which crosses over in Metal1 at the two pad rows. XN23 stands at the end on LAT.
2. The clamps XN26/XN27 sit cross-coupled between dm's and dr's columns under the input pair, the resets XN21/XN22
   outside them; XN27's pad is narrow and XN26's centred, so that the four Metal1 shapes keep 0.22 um apart.
3. dm's link to stage 2 is Metal2 at y = 2.3 um, dropping in Metal2 to stage 2's NMOS pad row and running along it
   in Metal3; dr's goes over the tail's bus and along P1 in Metal2 to the PMOS pad row. Where the two run side by
   side they are on different metals or 0.75 um apart.
4. om and orr go to the output latch on Metal3 at P2 and on Metal4 over the rail, so that they never run side by
   side on one metal; the latch's om and orr gates take their contacts on the PMOS side (shorter drops past b and
   MATCH). latb runs under the clamps at y = 0.56 um, away from dr, and LAT reaches XN23 on Metal4.

**Result** (extracted wiring, fF; `scripts/coupling.py`):

| net | before | after |
|---|---|---|
| dm | 3.64 | 3.02 |
| dr | 4.45 | 2.94 |
| om | 3.41 | 2.47 |
| orr | 4.28 | 2.43 |
| REF | 20.16 | 19.89 |
| ML | 24.17 | 24.08 |
| ML to REF | 0.75 | 0.73 |

Partners are within 0.1 fF; REF within 5 % of the schematic's 19 fF. The 2 fF target is not met: dm 0.86 fF to dr
(about a quarter of it at the clamps' cross), 0.4 to latb, 0.6 to VSS; om 0.44 to orr (the latch
pair's cross) and 0.6 to VDD (its drain columns between VDD columns in the strip). With the extraction's sidewall
coupling of 0.06 to 0.23 fF per um of run, each of these nets' 10 to 12 um of wire costs about 2.5 fF.

**Open:** to reach 2 fF, shorten dm's and dr's runs in stage 2 (gates dr, dm, dr, dm in a row, 1.1 um straps,
with the latch pair at one end) and stand the output latch's om and orr gates beside stage 2's drain columns.
