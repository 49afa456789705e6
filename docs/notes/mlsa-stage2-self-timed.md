# mlsa: stage 2 decided before stage 1 had steered (search-errors regression)

**Seen:** the trim bench (search-errors row) gave one wrong decision in 12 of the 60 mismatch samples of the
sign-off run on commit cf08b2b (ss samples 11, 12, 16, 21, 23; ff samples 6, 8, 12, 15, 16, 21, 23), after
trim at code 1. The first build gave none over the same samples. The model bench's block mismatch runs put
the latch's input offset at 44 to 53 mV sigma, where its input pair alone gives about 3 mV.

**Cause,** probed in ss sample 12 (word 12, a full match, ML 150 mV above REF at LAT) and ff sample 6 (word 3,
ML 202 mV above REF): the trim step's array deck rerun with every word's amplifier nodes saved. Stage 1's
outputs dm and dr stay at 0 V for 120 to 140 ps after LAT at ss (80 ps at ff), while the tail node t charges
until an input PMOS conducts, but the stage-2 tail, opened one inverter after LAT, already conducts 80 ps after
LAT. om and orr then both fall with both release devices on, and stage 2's own offset picks the side. The
sharper LAT edge of the redesigned delay line (0.08 ns at tt against about 0.5 ns before) shortened the time
between the two tails that the first build had relied on.

**Attempts** (trim step on single samples: the replica at 27 C and 1.2 V, then the array at the picked code 1;
errors count both searches):
1. Self-timed stage-2 tail: two equal NMOS in parallel gated by dm and dr open it once either passes an NMOS
   threshold; the delay inverter goes. ss 12 and ff 6: 0 errors. But over the ss samples of the sign-off
   (30, of which 45 ran) misses failed in most ss samples (up to 4 errors each; ff none): in ss sample 10 the
   rising dm kicks om, the side it releases, 30 mV above VDD through the release device's gate, and with
   0.3 um release devices the held side has too little current to stay up, so orr fell and a miss read as a
   match. Tail devices of 1 um in place of 0.6 um changed nothing.
2. With injection NMOS (dm pulls om, dr pulls orr) added: 21 errors at ss. Both stage-1 outputs end at VDD,
   so both injection devices end up on and pull both sides low. Not kept.
3. A weak self-timed tail (0.15 um, 0.13 or 0.3 um long) so that the release devices decide: 7 and 8 errors at
   ss sample 10. Not kept.
4. Release devices at 1 um (0.6 um gave the same on ss 10): ss 10 and 12 without error, but 1 error in ss
   samples 5 and 21 of 21 run: the larger release device kicks om 50 mV above VDD.
5. Kick dummies: a half-width PMOS from dm to orr (and from dr to om) with source and drain on that side has
   the same gate-to-drain charge as the release device, on or off, so the kick lands on both sides alike.
   ss 5, 10 and ff 6: 0 errors; ss 21: 1 error, in the set-up search, on a single miss whose ML sat only
   74 mV below its REF at LAT (the other misses 139 to 314 mV); every decision of the measured search was
   right. With 0.6 um release devices and 0.3 um dummies ss 5 still erred, so 1 um and 0.5 um stay.

**Kept:** attempt 5. The model bench at tt on it (`signoff sim signoff/nascam.toml model --corner tt`) gives a
latch offset of 37.6 mV sigma and -15.6 mV mean over its 16 copies, against 52.9 and -25.7 mV before: better,
still far above the input pair's own. The decision now waits for stage 1: om or orr crosses half the supply
420 to 634 ps after LAT at ss (ss sample 21), inside LAT's 790 ps high phase. Macro bench on it
(`signoff sim signoff/nascam.toml macro --corner ss,tt`, schematic): errors 0 at both; search time 2.864 ns
at ss (2.589 ns before); energy 4.477 pJ at tt (4.451 before).

**Open:** the remaining offset. What is left of stage 2's offset reaches the input divided by stage 1's gain
at the moment one side passes the tail's threshold, and that gain is small because stage 1's current-limited
tail lets the losing side rise too (a miss at ss: dr at 0.2 to 0.3 V while dm passes 0.8 V). A stage 1 whose
losing side stays low (a larger input overdrive against the tail, or a tail that charges t before LAT) is the
next step; the trim's guard carries the rest (see the model's guard in the datasheet).

**Followed by:** the stage-1 clamp (docs/notes/mlsa-stage1-clamp.md), with which none of the 60 samples of
the search-errors row errs.
