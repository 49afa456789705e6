# Layout: matchline and REF too long through the sense amplifier

**Met:** the first drawn word placed the sense amplifier's NMOS, then its PMOS, in netlist order. The word was
179 x 10.1 um; ML ran about 90 um into the amplifier, ML carried 56 fF of wiring and REF 66 fF, and the
extracted ML to REF coupling was 1.43 fF, over the 1 fF of V5.

**Cause:** the input pair XP22/XP23, the last devices on ML and REF, stood at the far end of the PMOS, so both
lines crossed the whole amplifier on tracks two apart; the NMOS-then-PMOS split also gave most nets a long
track, 23 in all.

**Fix:** devices are placed section by section (the capitalised comments of cells/mlsa.spice): first the section
with most terminals on ML or REF, then each time the section that shares most nets with the last one; NMOS and
PMOS alternate so that PMOS of neighbouring sections share a well, and the two 10 um bleed devices go last;
fingers are up to 1 um wide. The word is 166.5 x 7.3 um (1220 um2, 414 fF of wiring), ML has 37 fF of wiring, and
the extracted ML to REF coupling is 0.21 fF. REF, which now runs to the reference pull-down at the far end, has
53 fF: see layout-sense-amplifier-loads.md.
