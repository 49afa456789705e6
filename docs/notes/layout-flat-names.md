# Layout: the array bench's presets fail on the extracted word

**Met:** the first run of `signoff run signoff/cam_word.toml` gave no value at any corner: ngspice stopped on
`.ic syntax error` at the first preset of a cell (`v(xcore.xw0.xc0.q)`).

**Cause:** the extracted word is one flat subcircuit: its inner nets are named `xc0_q` and `xsa_ref`, not
`xc0.q` and `xsa.ref`. ngspice refuses an `.ic` on a node that does not exist (a warning, then a syntax error that
stops the run), so one stimulus cannot serve both the schematic and the drawn word.

**Fix:** `benches/pattern.py` writes the presets and probes with the flat names when given `flat` (main's
option, which replaced this branch's flavour `drawn`); `make stimulus` writes `benches/array_drawn_stimulus.inc`
so, `benches/array_drawn.sp` is the array deck with that stimulus, and the bench `array` of
`signoff/cam_word.toml` runs it. `benches/drawn_word.py` writes the word bench for the extracted word,
`benches/word_drawn.sp`, from `benches/word.sp` the same way. The decks of `signoff/nascam.toml` are unchanged.
