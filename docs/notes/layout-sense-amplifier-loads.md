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
4. With those fixed, the word decides a full match correctly at tt but 0.55 to 0.7 ns after LAT, where the
   bench reads MATCH 0.35 ns after LAT. The schematic, loaded by grounded capacitors of the drawn wiring,
   reproduces this: with the drawn ML and REF wiring alone (29.7 and 33.8 fF) MATCH comes 0.24 ns after LAT and
   the array bench has 0 errors at tt (dist_full 90 mV, dist_miss 208 mV); adding the amplifier's inner
   wiring (latb 18, b 11, MATCH 11, om 9.5, orr 7.3, u 8, preb 9, t 6, sld 6, latd 6 fF) brings it to 0.55 ns,
   and each half of those loads alone to 0.40 to 0.42 ns. The amplifier's inner nets, not ML and REF, are
   what is still too heavy.

**Done:** `layout/cam_word.py` draws the amplifier as one row over a Metal1 VSS rail with a Metal1 VDD rail on
top, series stacks as one strip, shared diffusion between neighbours on one net, a placement searched for few
tracks and short ML, REF, dm and dr with no signal beside them, and REF shielded by VSS below and VDD above.
At the end (tt word bench): dm 4.0, dr 2.5, om 9.5, orr 7.3, latb 18 fF; ML 29.7, REF 33.8 fF.

**Not done:** the amplifier in one row is 86 um long, and its inner nets keep 6 to 18 fF. The next step is
a compact drawing: stage 1, stage 2 and the output latch as one group of two rows (NMOS and PMOS facing
one channel, gates shared between the devices of an inverter), which should bring the inner nets to 1 to
3 fF; and the bleeds' 10 um devices out of the row. The word is then also lower than its 6.2 um now.
