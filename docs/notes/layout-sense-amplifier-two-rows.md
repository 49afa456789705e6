# Layout: the sense amplifier in two rows, tried and not kept

*Superseded: the drawing this note describes was replaced by the hand-drawn amplifier.*

**Aim:** shorten the 84 um one-row amplifier, which PRE, SLEN, LAT and SRST cross in every word, by drawing it
in two rows within the word's height (the note 'Layout: a compact sense amplifier, tried and not yet drawn',
section 'What the next step needs').

**Tried (nothing of it is committed):** the row drawing of `layout/cam_word.py` used twice: a lower row over the
VSS rail and an upper row drawn the same way over the VDD rail and placed mirrored under the word's top, with
the Metal2 tracks between them. The lower row's stubs climbed to their tracks in Metal1; the upper row's came
down in Metal3 (Metal1, Via1, a Metal2 pad of least area over the devices, Via2), so that no stub of one row
could meet a stub of the other, the fault of the first searched try in that note. Stubs stood at 0.41 um,
Metal3's pitch; fingers at most 0.5 um. Each row's own rail net went to its rail and the other rail net to a
track. The search also moved units between rows, and the bleeds' 10 um devices opened the upper row.

**Seen:**
1. The amplifier was 53 to 57 um long instead of 84, but needed 9 to 11 tracks: the word grew to 6.4 to 7.2 um.
2. ML and REF ran 26 to 31 and 30 to 35 um of track, longer than in one row, since the input pair, the
   replica stack and the bleeds' long devices (22 um) all want the place beside the junction.
3. Searched freely, pairs that load dm and dr (XN28/XN29, XP36/XP37) went to different rows, and b1 or b2 ran
   40 um to a long device at the far end of the upper row.
4. The drawing was DRC clean but for Metal1 area at the upper row's Via1 landings over gate contacts (0.061 um2
   against 0.09) and one Metal2 notch at the VDD track's start; LVS found 36 PMOS against 49 and MATCH on 42
   NMOS sources, with no port shorted to another on metal, poly or diffusion. The cause was not found before the
   try was dropped.

**What the next try needs:** the bleeds' long devices out of the rows (the strip over the cells, y 3.8 um to the
word's top, holds only the Metal2 columns: a device there reaches VDD on the cells' rail, but VSS and b1, b2
need Metal3 from the junction); the devices on ML and REF with the input pair as one fixed group at the
junction, the latch as a fixed group after it, and the search only within each group.
