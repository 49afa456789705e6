# Layout: matchline and REF too long through the sense amplifier

**Met:** the first drawn word placed the sense amplifier's NMOS, then its PMOS, in netlist order. The word was
179 x 10.1 um; ML ran about 90 um into the amplifier, ML carried 56 fF of wiring and REF 66 fF, and the
extracted ML to REF coupling was 1.43 fF, over the 1 fF of V5.

**Cause:** the input pair XP22/XP23, the last devices on ML and REF, stood at the far end of the PMOS, so both
lines crossed the whole amplifier on tracks two apart; the NMOS-then-PMOS split also gave most nets a long
track, 23 in all.

**Fix:** devices are placed section by section (the capitalised comments of cells/mlsa.spice), the sections with
most terminals on ML or REF first, NMOS and PMOS alternating so that PMOS of neighbouring sections share a well,
and the two 10 um bleed devices last; fingers are up to 1 um wide. The word is 165.6 x 7.3 um, ML has 37 fF and
REF 36 fF of wiring, and the coupling is 0.21 fF.
