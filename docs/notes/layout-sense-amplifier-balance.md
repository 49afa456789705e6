# Layout: the sense amplifier's stage outputs see unequal wiring

*Superseded: the drawing this note describes was replaced by the hand-drawn amplifier.*

**Met:** on the extracted word, dm carried 7.36 fF of wiring and dr 4.28 fF, om 10.25 and orr 10.22, ML 29.6 and
REF 33.5. dm and dr are charged by the input pair when LAT fires, so their difference is a systematic offset of
the latch.

**Cause:** the placement searched for short weighted wire, not for equal wire. dm went to the top track (the
ninth) and dr to the first: every dm stub climbed about 3.3 um more of Metal1 past the other tracks, and the
devices that load dm and dr (tail, kick dummies) were placed apart, not as pairs. REF had WL 0.55 um beside it
in the cells (4.0 fF), which ML, with nothing on its other side, did not have.

**Fix (layout/cam_word.py):**
1. The tail devices XN29/XN28, the kick dummies XP36/XP37 and the output gates XN32/XN30 and XP32/XP30 are drawn
   as pairs, side by side in one orientation, like the matched pairs.
2. dm and dr, and om and orr, get tracks of one length (the shorter runs on) on neighbouring tracks, off the
   first track (which has the devices' stubs under it), so that their stubs climb about as far; no other track
   runs beside either pair.
3. The placement's cost counts each stub's climb to its track with the net's weight, so that a heavy net on a
   high track pays for its stubs too.
4. WL runs on Metal3 at y = 2.6 um instead of 1.8 um (the cell's WL risers are longer): REF to WL falls from
   4.0 to 1.7 fF.
5. om and orr change tracks halfway (the lower one steps up in Metal2, the upper one hops over the step in
   Metal3): beyond their free tracks, u ran two tracks under om (1.32 fF to om, 0.31 to orr) and b2 two tracks
   over orr (1.05 fF to orr); each now meets both for half its length.

Extracted wiring (sum of the extracted capacitors on each net, fF), before and after; ML to REF coupling from
the coupling script:

| net | before | after |
|---|---|---|
| REF | 33.51 | 31.80 |
| ML | 29.57 | 29.94 |
| PRE | 14.44 | 9.70 |
| om | 10.25 | 10.02 |
| orr | 10.22 | 10.11 |
| preb | 9.59 | 5.99 |
| u | 8.15 | 3.03 |
| dm | 7.36 | 10.04 |
| dr | 4.28 | 9.96 |
| MATCH | 7.28 | 6.69 |
| sln | 7.26 | 6.91 |
| sld | 7.23 | 6.27 |
| latb | 5.91 | 3.95 |
| SLEN | 5.82 | 4.96 |
| b | 5.60 | 4.16 |
| LAT | 4.62 | 4.29 |
| SRST | 1.02 | 1.04 |
| u2 | 3.88 | 1.24 |
| t | 3.54 | 4.87 |
| m1 | 2.45 | 4.64 |
| m2 | 1.12 | 7.63 |
| b1 (bleed) | 19.27 | 20.30 |
| b2 (bleed) | 22.73 | 18.79 |
| ML to REF coupling | 0.084 | 0.093 |
| all wiring | 273.1 | 281.2 |

dm and dr now differ by 0.08 fF (limit 0.3), om and orr by 0.09 fF (limit 0.3) and ML and REF by 1.86 fF
(limit 2), but dm and dr each carry 2.6 to 5.7 fF more: with a free track on each outer side they sit on tracks 8 and 9, the only place found. The word is
142.3 x 6.2 um (was 142.0 x 5.8): ten tracks instead of nine. PRE, preb, u, u2, latb and SLEN are lighter; m2
is heavier (3.2 fF of it to b1, whose track now runs beside it).

Word bench on the extracted word at tt (`signoff sim signoff/cam_word.toml word --corner tt`), before and after:
MATCH does not rise in the full-match search in either run, so there is no delay of MATCH after LAT to give
(search_errors = 2 in both). At LAT, ML 734 and REF 619 mV before, 732 and 615 mV after (dist_full 116 and
117 mV); search energy of the word 184 fJ on a miss and 114 fJ on a match before, 164 and 95 fJ after. What
keeps MATCH low is still REF, which falls only about 65 mV by LAT with about 32 fF of wiring against the
replica's estimate of 11 fF (the note 'Layout: a compact sense amplifier, tried and not yet drawn', section
'What sets the delay now is REF').

**Still open:**
- The word is 0.4 um taller, which lengthens every column wire by as much.
- The bleed nodes: b1 and b2 carry about 20 fF because each bleed's 10 um device stands at the amplifier's far
  end and its net runs 50 to 55 um of track from the switch beside ML (b1 to b2 alone was 9.9 fF before). The
  nets are static between searches: the bleed charges each one through its 0.15 um switch while PRE is high
  and the 10 um device empties it in evaluation, so it costs about C_b times its level times VDD a search (an
  estimate, not measured: 20 fF x 0.3 V x 1.2 V, about 7 fJ a line, 0.2 pJ for the macro's 32 lines), and
  its track couples into the nets beside it (b1 to m2 3.2 fF, b2 to orr 1.1 fF). Drawn as one strip with its
  switch (b1 and b2 become bare diffusion), each bleed puts 11 um of row between the devices on ML and REF:
  the search then gave a word 5.4 um high but ML 35.6 and REF 42.0 fF, so that was not kept. The note 'Layout:
  the sense amplifier in two rows, tried and not kept' gives the other try.
