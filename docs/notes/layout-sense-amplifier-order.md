# Layout: matchline and REF too long through the sense amplifier

*Superseded: the drawing this note describes was replaced by the hand-drawn amplifier.*

**Met:** the first drawn word placed the sense amplifier's NMOS, then its PMOS, in netlist order. The word was
179 x 10.1 um; ML ran about 90 um into the amplifier, ML carried 56 fF of wiring and REF 66 fF, and the
extracted ML to REF coupling was 1.43 fF, over the 1 fF of V5. Ordering by netlist sections then brought ML to
32 um and the word to 166.5 x 7.3 um, but REF ran to the far end (53 fF) and the inner nets had 11 to 22 fF.

**Cause:** a fixed order cannot keep both the lines' devices near the junction and each inner net short; the
two 10 um bleed devices alone are 22 um of row, and every device of a stack had its own tracks.

**Fix:** `layout/cam_word.py` searches the order and orientation of placement units (matched pairs, the pairs
XN21/XN22 and XP26/XP27, series stacks, single devices) from a seeded start (devices on ML or REF first, long
devices last), by swaps, moves and flips, against a cost of tracks, weighted span (ML, REF, dm, dr most), the
length any net runs beside ML, REF, dm, dr, om or orr, and the row's length. A bleed's long device is placed
apart from its switch: the net between them (b1, b2) is charged only by the 2 uA bleed. Nets then go on
Metal2 tracks by first fit; ML, the VSS shield, REF and a VDD shield have the first four tracks, and no track
runs beside dm or dr. The word is 138.9 x 6.2 um (864 um2, 268 fF of wiring); ML and REF carry 29.9 and
33.4 fF of wiring, and the extracted ML to REF coupling is 0.09 fF.
