# Layout: the drawn sense amplifier never raises MATCH (open)

**Met:** the array bench on the extracted word (`signoff sim signoff/cam_word.toml array --corner tt`) gives
errors = 17 at every corner run (tt, ss, ff, sf): MATCH of every word stays low, also where ML is 90 mV over REF
at LAT. margin_mv is 490 at tt, droop_mv is -118 (ML rises about 100 mV when SLEN raises the searchlines), and
energy_core_pj is 7.6 against 4.3 on the schematic. DRC is clean and LVS matches, so the circuit is the
schematic's; its loads are not.

**Cause (measured loads, not yet proven by a bench of the amplifier alone):** the one-row style of
`layout/cam_word.py` spreads the amplifier over 112 um, so its inner nets carry wiring that the schematic never
had: dm 11.7 fF, dr 11.1 fF, om 18.7 fF, orr 21.6 fF, LAT 16 fF, REF 53 fF (the schematic's estimate was 11 fF).
The current-limited first stage cannot charge dm and dr by the end of the LAT window, and REF, five times
heavier than its replica pull-down was sized for, hardly falls before LAT.

**Fix (not done):** draw the amplifier compactly: the first and second stage and the output latch as one tight
group with shared diffusion, NMOS and PMOS rows facing one channel of tracks, the reference pull-down next to REF's
input, and REF's dummy line matched to ML's capacitance. Until then the word's array figures are not valid.
