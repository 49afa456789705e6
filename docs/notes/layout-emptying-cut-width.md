# Layout: the drawn PRE inverter's NMOS behind the schematic

**Met:** LVS failed on the hand-drawn word: XN4 is 0.5/0.13 um in the schematic and 0.15/0.13 um in the layout.

**Cause:** XN4 was widened in the circuit, so that the emptying paths are cut fast as PRE rises, after the word
was drawn; the drawing kept the old width.

**Fix:** XN4 drawn at 0.5 um, its diffusion hanging from the NMOS row's top like the others; DRC and LVS clean.
