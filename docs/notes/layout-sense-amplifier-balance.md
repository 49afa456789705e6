# Layout: the sense amplifier's stage outputs see unequal wiring (partly fixed, open)

**Met:** on the extracted word, dm carried 7.36 fF of wiring and dr 4.28 fF, om 10.25 and orr 10.22, ML 29.6 and
REF 33.5. dm and dr are charged by the input pair when LAT fires, so their difference is a systematic offset of
the latch.

**Cause:** the placement searched for short weighted wire, not for equal wire. dm went to the top track (the
ninth) and dr to the first: every dm stub climbed about 3.3 um more of Metal1 past the other tracks, and the
devices that load dm and dr (tail, kick dummies) were placed apart, not as pairs.

**Fix (layout/cam_word.py):**
1. The tail devices XN29/XN28, the kick dummies XP36/XP37 and the output gates XN32/XN30 and XP32/XP30 are drawn
   as pairs, side by side in one orientation, like the matched pairs.
2. dm and dr, and om and orr, get tracks of one length (the shorter runs on) on neighbouring tracks, so that
   their stubs climb about as far; dm and dr keep no other track beside them.
3. The placement's cost counts each stub's climb to its track with the net's weight, so that a heavy net on a
   high track pays for its stubs too.

Extracted wiring (sum of the extracted capacitors on each net, fF), before and after, with the ML to REF coupling
of the coupling script:

| net | before | after |
|---|---|---|
| REF | 33.51 | 33.71 |
| ML | 29.57 | 29.94 |
| PRE | 14.44 | 11.41 |
| om | 10.25 | 7.07 |
| orr | 10.22 | 9.99 |
| preb | 9.59 | 8.08 |
| u | 8.15 | 7.06 |
| dm | 7.36 | 9.93 |
| dr | 4.28 | 9.84 |
| MATCH | 7.28 | 15.31 |
| sln | 7.26 | 7.56 |
| sld | 7.23 | 7.33 |
| latb | 5.91 | 4.24 |
| SLEN | 5.82 | 4.39 |
| b | 5.60 | 9.02 |
| LAT | 4.62 | 3.65 |
| SRST | 1.02 | 0.89 |
| u2 | 3.88 | 1.92 |
| t | 3.54 | 4.99 |
| m1 | 2.45 | 0.62 |
| m2 | 1.12 | 2.23 |
| b1 (bleed) | 19.27 | 26.98 |
| b2 (bleed) | 22.73 | 23.15 |
| ML to REF coupling | 0.084 | 0.089 |
| all wiring | 273.1 | 283.5 |

dm and dr now differ by 0.09 fF (limit 0.3), but each carries 2.5 to 5.6 fF more: both sit on the top two
tracks, since the one free track each needs on its outer side is found only there. The word is 141.8 x 6.2 um
(was 142.0 x 5.8): ten tracks instead of nine. PRE, SLEN, LAT, SRST and latb are lighter, MATCH and b heavier.

Word bench on the extracted word at tt (`signoff sim signoff/cam_word.toml word --corner tt`), before and after:
MATCH does not rise in the full-match search in either, so there is no delay of MATCH after LAT to give
(search_errors = 2 in both). ML 731 mV and REF 618 mV at LAT (dist_full 114 mV; before 734 and 619 mV); search
energy 171 fJ on a miss and 102 fJ on a match (before 184 and 114 fJ). What keeps MATCH low is still REF, which
falls only about 65 mV by LAT with about 34 fF of wiring against the replica's 11 fF estimate (the note 'Layout:
a compact sense amplifier, tried and not yet drawn', section 'What sets the delay now is REF').

**Still open:**
- om and orr differ by 2.9 fF (limit 0.3): on neighbouring tracks they have different neighbours (om the
  first track over the device row, orr between LAT and u).
- ML and REF differ by 3.8 fF (limit 2): REF has WL 0.55 um beside it in the cells and a VDD shield track over
  it in the amplifier; ML has neither.
- MATCH's track runs 39 um to the amplifier's end, where its pin is.
- The bleed nodes: b1 and b2 carry 20 to 27 fF because each bleed's 10 um device stands at the amplifier's far
  end and its net runs 60 to 70 um of track from the switch beside ML (b1 to b2 alone was 9.9 fF before). The
  nets are static between searches: the bleed charges each one through its 0.15 um switch while PRE is high and
  the 10 um device empties it in evaluation, so it costs about C_b times its level times VDD a search (an
  estimate: 25 fF x 0.3 V x 1.2 V, about 9 fJ a line, 0.3 pJ for 32 lines; not measured), and the track couples
  into orr, u, b and t (2.5 fF b1 to orr and 3.1 fF b2 to u before). A bleed drawn as one strip with its switch
  loses the net but moves 11 um of row between ML's devices and the rest: the note 'Layout: the sense amplifier
  in two rows, tried and not kept' gives the one try.
