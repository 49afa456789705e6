# Layout: via landings on the sense amplifier's tracks

**Met:** the first drawn word gave 322 Metal2 spacing errors (M2.b) in the sense amplifier, 2 Metal3 spacing
errors (M3.b) where ML, REF and the shield step down to its tracks, and 32 Metal1 area errors (M1.d).

**Cause:** every Via1 and Via2 was drawn with a vertical landing of 0.29 um on both metals. On a horizontal Metal2
track, that landing reached 0.045 um past the track, to 0.165 um from the next track (0.21 needed); on the
horizontal Metal3 lines of the junction it reached the neighbouring line. The BL and BLB contacts of the cell had
a landing of 0.21 x 0.29 um, under the 0.09 um2 least area of Metal1.

**Fix:** `layout/cam_word.py` draws a via's landing along the wire that it lands on, or none where the track
itself encloses the via (0.005 um each side, its length as end cap); the BL and BLB landings run 0.145 um further
up. The word is DRC clean in the kit's deck.
