# nascam datasheet

nascam is a 16-word by 16-bit binary CAM macro on IHP SG13G2. A search compares KEY with all 16 words and
returns the address of the highest-index matching word on ADDR with HIT high, or ADDR = 0 and HIT low when no
word matches. A write stores DIN in word WADDR. Each matchline is precharged by an NMOS device to about
VDD - VTHN and compared at LAT with a reference line of its own, by a latch fired from a trimmed delay line.

Every figure on this sheet comes from the schematic (hand-written circuits with estimated wire loads and the
logic as its synthesised kit-cell netlist), simulated in ngspice by `signoff run signoff/nascam.toml` on this
commit. The word is drawn, but its extracted netlist does not decide in time yet, so no figure here is from an
extracted layout. The tables are written by `python3 scripts/datasheet.py` from that run.

## Operating conditions

| condition | range |
|---|---|
| supply VDD | 1.08 to 1.32 V, one supply |
| junction temperature | -40 to 125 C |
| clock period | 5 ns |
| devices | sg13_lv MOS only |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | one supply |
| CLK | in | a rising edge starts a cycle; only the rising edge is used |
| RST_N | in | low: every sense amplifier cleared, ADDR = 0 and HIT = 0, no search or write; release it away from a rising CLK edge |
| SEARCH | in | high at the edge: the cycle is a search of KEY |
| WE | in | high at the edge: the cycle writes DIN into word WADDR; WE wins over SEARCH |
| KEY[15:0] | in | search key |
| DIN[15:0], WADDR[3:0] | in | write data and address |
| TRIM[2:0] | in | static sense-delay code, 0 fastest, 7 slowest, default 4 |
| ADDR[3:0] | out | highest matching word |
| HIT | out | at least one word matched |

Inputs must be set up before the rising edge and held until the capture latches have closed, which happens
when the timer's OPEN falls (the timer bench prints it as `edge_to_open_low_ns`; `docs/records/crossings.md`
gives it at the crossings of supply and temperature). The benches change inputs 2.5 ns after the edge. An input that changes while the timer's trigger window is still open after an edge that starts no
operation can start a late cycle. No bench prints that window's length yet, so the hold time is given as the
2.5 ns that the benches hold inputs. Outputs are loaded in the benches with a flip-flop's D pin and 5 fF.

## Timing and energy of the macro

A cycle is ordered by the timer from the rising edge: OPEN and PRE fall, SRST pulses, SLEN and START rise, the
searchlines rise, the delay line raises LAT, the sense amplifiers decide, SLEN and START fall, LAT falls, PRE
rises and OPEN rises again. The figures below are the worst over the five searches of the macro bench at the
default trim code 4 (before trim).

<!-- macro: begin (written by scripts/datasheet.py) -->
| figure | unit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| search edge to valid ADDR and HIT | ns | 1.832 | 2.893 | 1.364 | 2.289 | 2.339 |
| edge to SLEN | ns | 0.344 | 0.5319 | 0.2573 | 0.427 | 0.4419 |
| edge to LAT | ns | 1.083 | 1.69 | 0.8347 | 1.38 | 1.35 |
| edge to DONE (SLEN falls) | ns | 1.476 | 2.313 | 1.132 | 1.883 | 1.855 |
| PRE low to SLEN high, least | ns | 0.2486 | 0.3826 | 0.1845 | 0.3007 | 0.3231 |
| SRST low to SLEN high, least | ns | 0.1005 | 0.1526 | 0.0777 | 0.1238 | 0.1308 |
| LAT low to PRE high, least | ns | 0.191 | 0.2422 | 0.137 | 0.2204 | 0.2536 |
| last KEYQ change to SLEN high, least | ns | 2.54 | 1.818 | 2.542 | 2.422 | 2.383 |
| energy of a search with one word matching | pJ | 5.213 | 3.862 | 7.017 | 4.122 | 4.126 |
| wrong outputs and stored bits |  | 0 | 0 | 0 | 0 | 0 |
<!-- macro: end -->

Outputs change first when the sense amplifiers are cleared: ADDR and HIT may move from the hold time above
until the search time, and are valid from the search time until the next search edge. A client must sample
them between the search time and the next edge.

The energy of the search with one word matching splits over the blocks as below, each on its own supply
source over the same period. The energy row of the nascam specification (3 pJ at tt) is not met.

<!-- energy: begin (written by scripts/datasheet.py) -->
<!-- energy: end -->

## Matchline sensing

From the array bench: the 16 words with their real drivers, delay line and timer at code 4 (before trim),
after a set-up search, in one measured search that holds full matches after a miss and single misses after a
match. The spread is that of the precharge levels of every word at the end of precharge, whatever its history.

<!-- array: begin (written by scripts/datasheet.py) -->
| figure | unit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| full match minus single miss at LAT | mV | 612.9 | 459.6 | 740 | 531.2 | 519.6 |
| full-match droop, end of precharge to LAT | mV | 1.018 | -0.561 | 4.581 | 1.009 | 0.6512 |
| full match above REF at LAT, least | mV | 285.9 | 227.6 | 306.1 | 213.8 | 270.9 |
| single miss below REF at LAT, least | mV | 310.6 | 220.1 | 413.7 | 303.5 | 237.2 |
| precharge level, lowest | mV | 663.3 | 476.8 | 879.1 | 609.4 | 539.4 |
| precharge level, highest | mV | 663.4 | 477.8 | 879.2 | 612.5 | 539.6 |
| core energy of a search with six words matching | pJ | 4.311 | 3.211 | 5.703 | 3.384 | 3.446 |
| wrong decisions |  | 0 | 0 | 0 | 0 | 0 |
<!-- array: end -->

## Trim

The sense-delay code is chosen once for each process corner, at 27 C and 1.2 V on the mismatch-free models,
from one search of a replica that carries the array's searchline, sense and control loads. The replica holds a
word that matches in full and one that misses in its last bit, and reads both lines and their REF at every
code's LAT, which eight copies of the delay line give. A code decides when both lines lie on the right side of
their REF, at least 150 mV apart at LAT, and REF at least 100 mV from both. The smallest deciding code plus one
code of guard is taken, lowered again while its DONE falls later than 2.6 ns after the edge. The code is then
held over supply and temperature. The table gives the array at the corner itself with that code (after trim),
over the mismatch samples of the search-errors row.

<!-- trim: begin (written by scripts/datasheet.py) -->
| corner | samples | code | smallest deciding code | errors | margin, least (mV) | full match above REF, least (mV) | replica margin at 27 C, 1.2 V (mV) |
|---|---|---|---|---|---|---|---|
| ff | 30 | 1 | 0 | 0 | 603.3 | 224.7 | 593.8 |
| ss | 30 | 1 | 0 | 0 | 374.3 | 149.1 | 533.4 |
<!-- trim: end -->

### Held over supply and temperature

The code of the slow and the fast process, picked at 27 C and 1.2 V, held at both ends of the supply and
temperature ranges. The margin is the least of the array at the held code and at the default code 4.

<!-- held: begin (written by scripts/datasheet.py) -->
<!-- held: end -->

## Layout

The word is drawn by `layout/cam_word.py`: the 10T cell tiled 16 times on one matchline in Metal3, the sense
amplifier in one row to their right, and REF beside ML with a VSS shield track between them. The figures
below come from `signoff run signoff/cam_word.toml` on this commit, the coupling from its extracted netlist.
On that netlist the sense amplifier decides too late (the wiring of its inner nets slows the latch), so the
drawn word is not yet the macro's cell and every other figure on this sheet is the schematic's.

<!-- layout: begin (written by scripts/datasheet.py) -->
<!-- layout: end -->

![The drawn word](plots/cam_word_layout.png)

## Not characterised yet

- the extracted word within the macro, and every row on it
- the model's margin, leakage and noise figures, and the predicted search error rate against the trim code
- the logic's self-checking bench, reset test and timing closure
