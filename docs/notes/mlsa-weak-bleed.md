# mlsa: a weak bleed that still bounds the level cold

**Seen:** the lean word empties every ML and REF after each decision, so the bleed only has to bound the level
over a long idle, at about a tenth of the old 2 uA a line (idle current at most 10 uA for the macro). The first
choices did not give that current at every corner. Operating points of one precharge device with its bleed
behind the PRE switch (exploratory deck, PRE held high, corner supply):

| bleed | tt, 27 C | ss, -40 C | ff, 125 C |
|---|---|---|---|
| NMOS 0.15/10 um, gate at VDD (old) | 2.0 uA, 0.68 V | 1.6 uA, 0.49 V | 2.1 uA, 0.90 V |
| NMOS 0.15/4 um, gate at the line | 1.5 uA, 0.69 V | 0.40 uA, 0.54 V | 2.7 uA, 0.89 V |
| two diode NMOS 0.15/0.5 um in series | 0.27 uA, 0.76 V | 0.9 nA, 0.68 V | 2.2 uA, 0.90 V |
| PMOS 0.15/2 um, gate and drain at VSS | 0.25 uA, 0.76 V | 11 nA, 0.62 V | 0.86 uA, 0.94 V |

**Cause:** a long NMOS in strong inversion gives a tenth of its current only at ten times the length (100 um).
A diode-connected NMOS stack runs in weak inversion, and its current fades by three decades at ss, -40 C, so
the line creeps to 0.68 V, near the 0.72 V that W1 of the design review found without any bleed.

**Fix:** a PMOS with gate and drain at VSS behind the PRE switch, 0.15/3 um (about 0.2 uA at tt). It
holds the line near 0.62 V at ss, -40 C. The word bench's idle current at tt fell from 4.02 to 0.37 uA a word
(`signoff sim signoff/nascam.toml idle --corner tt`, schematic).
