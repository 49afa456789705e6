# Energy of the first build

What failed: the macro bench gives 5.21 pJ for the search with one word matching at tt, against the 3 pJ of
the nascam specification (3.9 pJ at ss and 7.0 pJ at ff, where the row does not apply).

Cause, as far as it is measured: the core alone takes 4.3 pJ in the array bench's search with six words
matching (both from `signoff run signoff/nascam.toml`, schematic). The word bench at tt
(`signoff sim signoff/nascam.toml word --corner tt`) prints e_miss_fj of about 114 fJ a word for a miss, so the
16 words take about 1.8 pJ. How that splits between the double-tail latch with its LAT inverters, the
precharge and bleed, the matchline restore and the REF path has not been measured by a committed bench. The
searchline drivers (2.5/1.6 um output stages on about 20 fF of line each), the timer, the delay line with its
two 90 fF MOS capacitors and the logic's clocking make up the rest, not yet split by branch. The idle supply
current of about 65 uA in the macro bench costs 0.3 pJ a cycle.

Fix: not made yet. The next steps are a supply split of the macro bench by block, a smaller latch tail and
input pair within the offset budget, lower bleed current, and smaller searchline drivers within the 0.35 ns
budget. The row stays in the pending list with its figure.
