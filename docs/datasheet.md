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
| search edge to valid ADDR and HIT | ns | 1.573 | 2.589 | 1.118 | 2.071 | 2.032 |
| search edge to the first output change (hold) | ns | 0.4707 | 1.045 | 0.3421 | 0.6632 | 0.5936 |
| edge to SLEN | ns | 0.3472 | 0.5356 | 0.261 | 0.4313 | 0.445 |
| edge to LAT | ns | 0.8447 | 1.389 | 0.5822 | 1.069 | 1.087 |
| edge to DONE (SLEN falls) | ns | 1.249 | 2.018 | 0.8938 | 1.599 | 1.587 |
| PRE low to SLEN high, least | ns | 0.2569 | 0.3975 | 0.1888 | 0.3074 | 0.3359 |
| SRST low to SLEN high, least | ns | 0.1017 | 0.1547 | 0.07821 | 0.1234 | 0.1332 |
| LAT low to PRE high, least | ns | 0.294 | 0.4287 | 0.2091 | 0.3343 | 0.395 |
| last KEYQ change to SLEN high, least | ns | 2.522 | 1.58 | 2.53 | 2.349 | 2.262 |
| energy of a search with one word matching | pJ | 4.451 | 3.287 | 5.971 | 3.521 | 3.511 |
| supply current in the idle, PRE high | uA | 65.53 | 51.27 | 78.34 | 37.96 | 71 |
| wrong outputs and stored bits |  | 0 | 0 | 0 | 0 | 0 |
<!-- macro: end -->

Outputs change first when the sense amplifiers are cleared: ADDR and HIT may move from the hold time above
until the search time, and are valid from the search time until the next search edge. A client must sample
them between the search time and the next edge.

The energy of the search with one word matching splits over the blocks as below, each on its own supply
source over the same period. The energy row of the nascam specification (3 pJ at tt) is not met.

<!-- energy: begin (written by scripts/datasheet.py) -->
| figure | unit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| nascam_logic | pJ | 0.8456 | 0.5971 | 1.177 | 0.6628 | 0.6481 |
| search_timer | pJ | 0.891 | 0.6834 | 1.15 | 0.7242 | 0.7081 |
| delay_line | pJ | 0.329 | 0.2396 | 0.4444 | 0.2622 | 0.2585 |
| 16 sl_driver | pJ | 0.7053 | 0.5564 | 0.9436 | 0.5759 | 0.5685 |
| 16 cam_word (cells and sense amplifiers) | pJ | 1.68 | 1.21 | 2.255 | 1.296 | 1.328 |
| whole macro | pJ | 4.451 | 3.287 | 5.971 | 3.521 | 3.511 |
<!-- energy: end -->

## Matchline sensing

From the array bench: the 16 words with their real drivers, delay line and timer at code 4 (before trim),
after a set-up search, in one measured search that holds full matches after a miss and single misses after a
match. The spread is that of the precharge levels of every word at the end of precharge, whatever its history.

<!-- array: begin (written by scripts/datasheet.py) -->
| figure | unit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| full match minus single miss at LAT | mV | 464 | 397.1 | 427.2 | 375.2 | 441.7 |
| full-match droop, end of precharge to LAT | mV | -0.827 | -2.328 | 1.583 | -0.3491 | -0.6209 |
| full match above REF at LAT, least | mV | 222.3 | 185.8 | 209.8 | 164.9 | 218 |
| single miss below REF at LAT, least | mV | 232.9 | 204.1 | 208.4 | 202.1 | 216.3 |
| precharge level, lowest | mV | 663.3 | 480 | 879.3 | 611.3 | 539.8 |
| precharge level, highest | mV | 663.5 | 480.8 | 879.3 | 614.2 | 540 |
| precharge level, spread between histories | mV | 0.1367 | 0.805 | 0.05652 | 2.838 | 0.205 |
| LAT rise, 10 to 90% | ns | 0.07759 | 0.104 | 0.08239 | 0.0937 | 0.09311 |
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
| ff | 30 | 1 | 0 | 7 | 270.1 | 142.5 | 380.3 |
| ss | 30 | 1 | 0 | 5 | 226.6 | 106.9 | 380.7 |
<!-- trim: end -->

### Held over supply and temperature

The code of the slow and the fast process, picked at 27 C and 1.2 V, held at both ends of the supply and
temperature ranges. The margin is the least of the array at the held code and at the default code 4.

<!-- held: begin (written by scripts/datasheet.py) -->
| process | supply and temperature | held code | errors | margin, least of held and default code (mV) | REF from either line, least (mV) |
|---|---|---|---|---|---|
| ff | 1.08 V, -40 C | 1 | 0 | 334.8 | 162.7 |
| ff | 1.32 V, -40 C | 1 | 0 | 376.9 | 169.7 |
| ff | 1.08 V, 125 C | 1 | 0 | 303.9 | 148.6 |
| ff | 1.32 V, 125 C | 1 | 0 | 332.8 | 146.2 |
| ss | 1.08 V, -40 C | 1 | 0 | 308.1 | 146.3 |
| ss | 1.32 V, -40 C | 1 | 0 | 377 | 170.7 |
| ss | 1.08 V, 125 C | 1 | 0 | 321.8 | 145.4 |
| ss | 1.32 V, 125 C | 1 | 0 | 364.9 | 165.5 |
<!-- held: end -->

## Margin model and search error rate

These figures come from the model (`model/margin.py`), not from a transistor run of the macro. Its parameters
come from block simulations that the model bench runs at each corner: the precharge level and PRE's step from a
word, the stack, replica and leakage currents from DC sweeps, both lines' capacitance from a ramp, LAT of every
code from the timer, delay line and searchline drivers with the core's loads, the latch's input offset from 16
fixed-seed mismatch copies of the sense amplifier (bisection on ML), the offsets of the precharge pair, compare
stack and replica from 16 copies each, and the latch's input noise from `.noise` at its integrating bias. That
noise is an estimate, since ngspice has no periodic noise analysis. The model's margin is compared with the
replica search at the same corner (schematic) over the codes that the trim can pick.

The search error rate is that of a search with one full match and 15 single misses, each decision wrong when its
offset and noise exceed its distance from REF. The trimmed code is the one the trim procedure picks at 27 C and
1.2 V, so every figure at that code is after trim.

<!-- model: begin (written by scripts/datasheet.py) -->
| figure | unit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| model margin less the replica's, worst over the codes the trim can pick | mV | 12.16 | 8.356 | 13.13 | 5.693 | 13.01 |
| trimmed code (picked at 27 C and 1.2 V) |  | 1 | 1 | 1 | 1 | 1 |
| offset sigma of precharge pair, latch, compare stack and replica, at the trimmed code | mV | 56.03 | 51 | 54.83 | 47.92 | 55.28 |
| nearer line's distance from REF at the trimmed code, less the latch's mean offset | sigma | 2.963 | 2.945 | 2.604 | 2.975 | 2.934 |
| precharge pair, ML less REF | mV | 12.35 | 12.65 | 12.01 | 12.19 | 12.38 |
| latch input offset | mV | 52.91 | 46.61 | 52.57 | 44.23 | 52.09 |
| latch input offset, mean | mV | -25.69 | -20.06 | -26.25 | -20.5 | -23.94 |
| compare stack, single miss at LAT | mV | 13.16 | 15.62 | 9.588 | 13.38 | 13.1 |
| REF replica, REF at LAT | mV | 3.726 | 4.933 | 2.468 | 3.548 | 4.234 |
| input noise: latch (estimate from .noise) and both lines' kT/C | mV | 1.214 | 0.9941 | 1.48 | 1.446 | 1.019 |
| log10 search error rate at the trimmed code, offsets alone |  | -1.645 | -1.617 | -1.174 | -1.659 | -1.604 |
| log10 search error rate at the trimmed code, noise alone |  | -5224 | -4970 | -2833 | -2122 | -6995 |
| guard G above the smallest deciding code for a rate under 1e-9 | codes | none | none | none | none | none |
| ML precharge level | mV | 684.8 | 496.1 | 902.3 | 635.1 | 558.4 |
| ML step as PRE falls | mV | -15.94 | -13.71 | -18.16 | -13.94 | -14.41 |
| full-match ML step as the searchlines rise | mV | -0.059 | -0.1774 | 0.04192 | -0.03333 | -0.144 |
| ML capacitance | fF | 23.01 | 22.53 | 23.38 | 22.23 | 24.29 |
| REF capacitance | fF | 15.94 | 16.09 | 15.91 | 16.05 | 15.97 |
| compare stack current, ML at half its level | uA | 36.67 | 20.2 | 47.4 | 22.16 | 30.21 |
| replica current, REF at its level at LAT | uA | 7.145 | 3.71 | 9.649 | 4.209 | 5.519 |
| full-match leakage | nA | 0.08354 | 7.164e-05 | 60.44 | 2.183 | 0.004657 |
| model margin at code 0 | mV | 352.8 | 297.5 | 327.6 | 283.7 | 344.4 |
| model margin at code 1 | mV | 380 | 320.6 | 353.1 | 305.9 | 368.9 |
| model margin at code 2 | mV | 409.8 | 346.5 | 380.7 | 331.1 | 395.2 |
| model margin at code 3 | mV | 449 | 376.9 | 421.9 | 365 | 426.4 |
| model margin at code 4 | mV | 479.5 | 405 | 447 | 393.9 | 452.1 |
| model margin at code 5 | mV | 533 | 437.9 | 514 | 445.8 | 486.9 |
| model margin at code 6 | mV | 586.6 | 463.6 | 595.9 | 503.7 | 516.2 |
| model margin at code 7 | mV | 632.7 | 477.3 | 701.4 | 561.3 | 534.9 |
| log10 search error rate at code 0 |  | -1.238 | -1.25 | -0.8151 | -1.256 | -1.251 |
| log10 search error rate at code 1 |  | -1.644 | -1.616 | -1.173 | -1.657 | -1.603 |
| log10 search error rate at code 2 |  | -2.123 | -2.048 | -1.611 | -2.147 | -1.994 |
| log10 search error rate at code 3 |  | -2.796 | -2.57 | -2.342 | -2.864 | -2.453 |
| log10 search error rate at code 4 |  | -3.337 | -3.022 | -2.827 | -3.513 | -2.793 |
| log10 search error rate at code 5 |  | -4.27 | -3.335 | -4.248 | -4.75 | -3.075 |
| log10 search error rate at code 6 |  | -4.955 | -2.971 | -6.163 | -6.173 | -2.853 |
| log10 search error rate at code 7 |  | -4.704 | -1.766 | -8.622 | -7.111 | -1.906 |
<!-- model: end -->

![Margin and error rate against the code](plots/model.png)

The model's margin and search error rate against the trim code at every corner, drawn by
`python3 scripts/plots.py` from the same runs. The dashed lines are the margin row's 150 mV and the
stretch row's 1e-9.

The rate is set by the latch's input offset, 44 to 53 mV sigma with a mean of -20 to -26 mV, against
about 4 mV from its input pair alone (the kit's mismatch of two 2/0.3 um PMOS). In a copy probed at tt, whose
offset came out at -84 mV, stage 1 released the ML side first and MATCH still rose: stage 2 decided against
stage 1, as in the search-errors regression that the README lists. The rate row of the nascam specification
(below 1e-9 after trim) is a stretch row and is not met.

## Layout

The word is drawn by `layout/cam_word.py`: the 10T cell tiled 16 times on one matchline in Metal3, the sense
amplifier in one row to their right, and REF beside ML with a VSS shield track between them. The figures
below come from `signoff run signoff/cam_word.toml` on this commit, the coupling from its extracted netlist.
On that netlist the sense amplifier decides too late (the wiring of its inner nets slows the latch), so the
drawn word is not yet the macro's cell and every other figure on this sheet is the schematic's.

<!-- layout: begin (written by scripts/datasheet.py) -->
| figure | value |
|---|---|
| DRC (kit deck) | pass |
| LVS | pass |
| area | 864.3 um2 |
| wiring capacitance | 268.4 fF |
| ML to REF coupling | 0.087 fF |

| array on the extracted word | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| wrong decisions | 11 | no figure | 11 | 5 | 11 |
| margin, mV | 222.3 | no figure | 195 | 162.7 | 221.9 |
| droop, mV | -78.17 | no figure | -87.4 | -70.42 | -68.23 |
<!-- layout: end -->

![The drawn word](plots/cam_word_layout.png)

## Not characterised yet

- the extracted word within the macro, and every row on it
