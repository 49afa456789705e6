# mlsa: energy cut, bleed window and output clear (schematic)

Figures from `word` (one word, the single-miss period, one 5 ns period from the edge) unless named.

- Before: 114 fJ a word at tt, of which ML precharge and bleed 38 fJ, REF 20 fJ, latch side 56 fJ; the
  bleeds drew about 4 uA a word through the whole idle. After: 99 fJ at tt (ML 34, REF 15, latch side 51),
  idle 0.8 uA a word at tt including the cells.
- Stage-2 pull-downs gated each by its own stage-1 node (dm, dr) in place of the delayed tail removed the
  stage-2 crowbar, but at ss an NMOS gated by dr conducts only once dr passes about 0.8 V: orr fell 0.29 ns
  after LAT, MATCH 0.45 ns after LAT, 2 errors (word, ss). Back to the delayed shared tail, with the delay
  inverter at minimum size and the two tail devices at 1 um.
- SRST cleared MATCH through one NMOS against a 0.3 um hold PMOS without the SRST inverter: at ss MATCH
  stayed at 0.35 V through the 0.2 ns pulse and the next single miss read as a match (word, ss). The hold
  device is now 0.15 um against a 0.6 um clear device: 0 errors at tt and ss.
- Bleed window from a slow fall of preb: with the long current-limiting device below the PRE switch, its
  channel took preb's charge at once (preb 1.2 to 0.47 V in 0.1 ns), the window closed and the spread
  between histories was 14 mV (word, tt and ss). With the long device above the switch, preb falls over
  about 1 ns and the spread is 3.0 mV at tt, 3.6 at ss, 2.1 at ff.
- Without a bleed the spread is 20 to 25 mV at tt, ss and ff (word).
- Open: after 240 ns of idle at ff REF sits 80 mV above ML (idle, ff: ML 1058 mV, REF 1137 mV); both
  decisions are right (distances 346 and 396 mV), but the lines do not creep together: REF has less
  capacitance and no cell leakage.

Kept and reverted when the cut was merged (schematic):

- The windowed bleed was taken out again. In the array bench at ss the precharge levels then spanned 513 to
  682 mV: lines that had stayed precharged crept far above lines that were restored, the history dependence
  that the bleed is there to remove (R4, V9). The window saved only about 4 fJ of ML energy and 5 fJ of REF
  energy a word, since the ML restore itself is about 26 fJ of a missed line. With the bleed conducting through
  the precharge the spread is 0.14 mV at tt, 0.58 at ss and 0.17 at ff (word).
- The smaller LAT inverter and stage-2 delay inverter made MATCH late at ss: in the word bench with 30
  mismatch samples at ss, MATCH had not crossed half the supply 0.35 ns after LAT in 3 to 8 samples (t_match
  up to 0.368 ns), although every held decision was right. Both inverters are back at 0.6/1 um and 0.6/0.3 um;
  the stage-2 tail stays at 1 um.

Open, found by the sign-off: with the trimmed code 1, some mismatch samples of the array at ss and ff make one
wrong decision each (trim bench, search-errors row; the count and the samples are in `signoff/pending`). In ss
sample 12 word 12 matches in full, its matchline sits 150 mV above its REF at LAT (0.486 against 0.336 V),
and MATCH never rises. So the latch fails, not the threshold. The first build gave no error over the same 60
samples; the word bench with 30 samples at ss, whose LAT comes later at a fixed 1.6 ns, gave none either. The
same deck rerun with word 12's inner nets probed shows the cause: after LAT, dr (the REF side, the lower input)
rises first as it should, but the stage-2 tail opens while dr is only about halfway up (0.56 V 0.2 ns after LAT),
om and orr both fall, and om, the wrong side, wins; stage 2's own offset decides. This cut changed the stage-1
reset devices (0.15 um), the stage-2 tail (1 um) and its delay inverter, so the tail's delay against stage 1 is
now too short at the trimmed code. The fix, a later stage-2 tail, is not made or run yet.
