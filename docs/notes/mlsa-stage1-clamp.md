# mlsa: stage 1 clamps its slower side, and LAT stays high longer (search-errors regression)

**Seen:** with the self-timed stage-2 tail and the kick dummies (docs/notes/mlsa-stage2-self-timed.md) some
mismatch samples at ss still decided a miss as a match. Probed on the array deck of the trim step, with every
node of one word's amplifier saved: in a single miss at ss, ML (0.22 V) and REF (0.30 V) both sit well below
the input PMOS's source, so both stage-1 outputs rise to VDD, the faster only 0.1 to 0.2 ns ahead. Stage 2
then releases both of its outputs, and the first release's kick (om about 15 mV above orr) decides, against
the input.

**Cause:** stage 1 has no regeneration. Its current-limited tail makes the lower input win the race, but
the losing side keeps rising; the decision is only as good as the time between the two releases.

**Fix, attempts** (trim bench on the schematic, `signoff sim signoff/nascam.toml trim --corner ss --samples 30`,
and single samples of it rerun with one block changed; the sample's replica and array at the picked code 1):
1. Cross-coupled NMOS on stage 1's outputs (dm clamped by dr, dr by dm), 1 um: the slower side falls back
   to about 0.15 V once the faster one passes an NMOS threshold, and the probed single miss decides right.
   But the whole ss trim run gave errors in 19 of 30 samples (up to 7): the added gate load slows the full
   matches, which now decide 0.88 to 1.04 ns after LAT while LAT is high for only 0.8 ns at ss.
2. The same with the search timer's decision replica two long-channel inverters longer (LAT high 1.07 ns at
   ss): ss samples 16, 21, 26 and 28 (the worst of attempt 1, 5 to 7 errors each) without error, with the
   clamp at 1 um and at 0.5 um alike (margins 228 to 285 mV). Kept at 0.5 um, the lighter load.
3. On the schematic with the drawn word's wiring as estimates (next note), a 0.3 um clamp lost to a 4 um
   input pair; 1 um held.

**Kept:** attempt 2. The array bench on it (`signoff sim signoff/nascam.toml array`, schematic, one run a
corner) gave errors 0 at all five corners, margin 464.5 mV at tt, 396.7 at ss, 428.0 at ff, 374.3 at sf and
442.3 at fs; DONE comes 1.48 ns after the edge at tt (1.24 before) and 2.29 ns at ss. The whole sign-off's
figures on it are in the README.
