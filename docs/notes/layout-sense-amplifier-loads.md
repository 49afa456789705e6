# Layout: the drawn sense amplifier decides too late (open)

**Met:** the array bench on the extracted word (`signoff sim signoff/cam_word.toml array --corner tt`) gave
errors = 17 at every corner: MATCH of every word stayed low, also where ML was 90 mV over REF at LAT.

**Cause, found with the word bench on the extracted word alone** (`benches/word_drawn.sp`, written from
`benches/word.sp` by `benches/drawn_word.py`; it probes dm, dr, om, orr, latb, latd, t, u, b, sld, preb):
1. REF hardly fell before LAT (0.67 to 0.68 V; the schematic's REF falls to 0.09 V). In the one-row drawing
   each inner node of the 14-device replica stack had its own Metal2 track beside sld, and REF carried 53 fF.
   Wells, ties, bulks, port order and the flat netlist were all right; nothing floated or was shorted.
2. ML rose about 100 mV with the searchlines: layout-matchline-searchline-coupling.md.
3. Once REF fell, stage 1 still started late: latb, falling, kicked one stage-1 output to -0.33 V through 2 fF
   of track beside it (layout-stage1-kick.md), and stage 2 was then decided by its own load imbalance.
4. With those fixed, the word decides a full match correctly at tt but 0.64 ns after LAT (word bench on the
   extracted word), where the benches read MATCH 0.35 ns after LAT. The schematic (mlsa of main 73987ec), loaded
   by grounded capacitors of the drawn wiring, reproduces this: with the drawn ML and REF wiring alone (29.9 and
   33.4 fF) MATCH comes 0.24 ns after LAT with 0 errors (and the array bench on the schematic so loaded had 0
   errors at tt); adding the amplifier's inner wiring (om 7, orr 9, preb 7, latb 6, latd 6, sln 6, sld 6, t 6,
   b 6, dm 5, dr 3 and MATCH 8 fF) brings it to 0.55 ns and 1 error, and raises the word's search energy from
   92 to 170 fJ. The amplifier's inner nets, not ML and REF, are what is still too heavy.

**Done:** `layout/cam_word.py` draws the amplifier as one row over a Metal1 VSS rail with a Metal1 VDD rail on
top, series stacks as one strip, shared diffusion between neighbours on one net, and a placement searched for
few tracks and short ML, REF, dm and dr with no track beside dm or dr, REF shielded by VSS below and VDD above.
Extracted word, 138.9 x 6.2 um: array errors = 11 at tt, ss and ff (no MATCH rises in either search: the full matches
of both searches are missed, the misses are right); margin_mv 242 (tt), 222 (ss), 212 (ff); droop_mv -74, -66,
-82 (layout-matchline-searchline-coupling.md); dist_full_mv 77, 63, 78; dist_miss_mv 160, 155, 129. The core
draws 4.48 pJ at tt over the measured search (10.0 to 11.8 ns).

**Not done:** the amplifier in one row is 84 um long, and its inner nets keep 3 to 9 fF. The next step is
a compact drawing: stage 1, stage 2 and the output latch as one group of two rows (NMOS and PMOS facing
one channel, gates shared between the devices of an inverter), which should bring the inner nets to 1 to
3 fF; and the bleeds' 10 um devices out of the row. The word, 6.2 um high for ten tracks, is then also near
the cell's 3.8 um. Two searched drawings of this were tried and not kept: layout-sense-amplifier-compact.md.
