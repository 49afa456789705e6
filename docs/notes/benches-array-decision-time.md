# Benches: the array read MATCH at a fixed 1 ns after LAT

**Seen:** the array bench counted a word wrong when its MATCH was not on the right side 1 ns after LAT rose.
That figure was older than LAT's present high time (0.78 ns at tt, 1.07 ns at ss), so at tt it read MATCH
after the amplifier had been reset, and at ss before LAT fell. On the drawn word (`array` of
`signoff/cam_word.toml`, extracted) MATCH of the full matches rose 1.01 to 1.17 ns after LAT at ss and was
counted wrong, although it ended right and stayed right.

**Cause:** a fixed read time stood for the amplifier's real deadline, which is LAT's fall: after it the
amplifier is reset, and the output latch alone holds whatever it has taken.

**Fix:** the bench reads MATCH 0.3 ns after LAT falls, once the amplifier has been reset and only the output
latch holds the decision, so a decision that is lost at LAT's fall counts as an error and one that is latched
counts as made. The search time of the whole macro still bounds how late a decision may come. Holding LAT high
longer was tried too: two decision-replica inverters of 1 um channel instead of 0.5 um held LAT high 1.14 ns at
tt (0.78 before) and 1.85 ns at the slow Liberty's conditions, where OPEN then reopened 4.83 ns after a search
at code 7, too near the next edge; it was not kept (`timer`, schematic).
