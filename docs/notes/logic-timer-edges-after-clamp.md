# nascam_logic: the SDC's timer edges were older than the longer LAT

**Seen:** the SDC gave OPEN's reopening after a search at trim code 7 as 3.76 ns after the edge at the slow
Liberty's conditions (ss, 1.08 V, 125 C) and 1.58 ns at the fast one (ff, 1.32 V, -40 C). The timer bench gives
4.14 and 1.74 ns at those conditions on the search timer of this build, and 4.13 ns on the build before the
lean word, so the edges had been stale since the decision replica held LAT high 0.27 ns longer
(docs/notes/mlsa-stage1-clamp.md). SLEN's rise had moved from 0.53 to 0.55 ns (slow) and from 0.23 to 0.24 ns
(fast) with the search clear's gates on SLEN.

**Cause:** the edges are typed into the SDC from the timer bench, and the change to the decision replica did
not carry them over.

**Fix so far:** the SDC holds the edges of this build (`timer` at ss with `--at temp=125` and at ff with
`--at temp=-40`, schematic). With them the flow's worst setup slack at the slow Liberty is -0.34 ns, on the
write after a search at code 7 (the address reaches the wordline gates after WLEN rises), and the row
flow_setup_slow is missed; the lean word's emptying pulse itself moved OPEN by 12 ps of that. The cure is a
later WLEN edge, with the write simulated after a search at code 7 at ss, 1.08 V, -40 C; it stands in
`signoff/pending` until then.

**Fix:** WLEN's start is held back by two long-channel inverters on OPEN's complement, a fourth input of the
WLEN gate, so that WLEN rises only once OPEN has been low a while and still falls at once when OPEN reopens.
Two inverters of 1 um channel held it back 1.2 ns at the slow Liberty's conditions (wlen_rise 1.63 ns), more
than the write needs; at 0.5 um they hold it back 0.51 ns (0.92 ns) and 0.21 ns at the fast one (0.39 ns).
With those edges in the SDC the flow's worst setup slack at the slow Liberty is 0.074 ns (`flow`), and the
`late_write` bench (a write of word 4 after writing word 3 and searching it at code 7) wrote and read both
words right at ss, 1.08 V, -40 C (schematic, with the 1 um inverters).
