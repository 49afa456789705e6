# nascam datasheet

nascam is a 16-word by 16-bit binary CAM macro on IHP SG13G2. A search compares KEY with all 16 words and
returns the address of the highest-index matching word on ADDR with HIT high, or ADDR = 0 and HIT low when no
word matches. A write stores DIN in word WADDR. Each matchline is precharged by an NMOS device to about
VDD - VTHN and compared at LAT with a reference line of its own, by a latch fired from a trimmed delay line.
After every decision both lines are emptied, so each search starts from the same precharge whatever the
history, and a weak bleed bounds their level while the clock is stopped. The word is also drawn, but the
trimmed codes are the schematic's, none yet picked on the drawn word: with the drawn word in the macro at the
trimmed code 1 a full match can be read as a miss at ss and fs, and the full-match minus single-miss margin is
under the specification's 150 mV at every corner but tt.

Every figure on this sheet comes from the schematic (hand-written circuits with estimated wire loads and the
logic as its synthesised kit-cell netlist), simulated in ngspice by `signoff run signoff/nascam.toml` in the `.ci/run` of commit 1fa62be. The word is drawn
and its extracted netlist decides right in its own configuration, but it is not yet the macro's cell, so no
figure here but the layout's is from an extracted layout. On the drawn word a search costs more energy and takes
longer than the figures here. The tables are written by `python3 scripts/datasheet.py` from that run.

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
| TRIM[2:0] | in | static sense-delay code, 0 fastest, 7 slowest, default 4; code 7 is not for back-to-back searches at the slow corner (see the margin model) |
| ADDR[3:0] | out | highest matching word |
| HIT | out | at least one word matched |

Inputs must be set up before the rising edge and held until the capture latches have closed, which happens
when the timer's OPEN falls (the timer bench prints it as `edge_to_open_low_ns`; `docs/records/crossings.md`
gives it at the crossings of supply and temperature). The benches change inputs 2.5 ns after the edge. An input that changes while the timer's trigger window is still open after an edge that starts no
operation can start a late cycle. No bench prints that window's length yet, so the hold time is given as the
2.5 ns that the benches hold inputs. Outputs are loaded in the benches with a flip-flop's D pin and 5 fF.

## Timing and energy of the macro

A cycle is ordered by the timer from the rising edge: OPEN and PRE fall, SRST pulses, SLEN and START rise, the
searchlines rise, the delay line raises LAT, the sense amplifiers decide, SLEN and START fall, LAT falls, EMP
empties every matchline and reference line until PRE rises, and OPEN rises again. In a write, WLEN rises once
OPEN has been low for two long-channel inverter delays. Every MATCH is cleared by SRST and, at every corner, while SLEN is
high and LAT still low, so ADDR and HIT keep the last result until the hold time below. The idle current is that of the whole
macro with the clock stopped after reset, PRE high, mostly the 32 weak bleeds. The figures below are the worst over the five searches of the macro bench at the
default trim code 4 (before trim).

<!-- macro: begin (written by scripts/datasheet.py) -->
| figure | unit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| search edge to valid ADDR and HIT | ns | 1.865 | 2.909 | 1.387 | 2.318 | 2.37 |
| search edge to the first output change (hold) | ns | 0.4519 | 0.7616 | 0.335 | 0.5966 | 0.5651 |
| edge to SLEN | ns | 0.3604 | 0.5549 | 0.2723 | 0.448 | 0.4623 |
| edge to LAT | ns | 0.8482 | 1.395 | 0.5858 | 1.075 | 1.092 |
| edge to DONE (SLEN falls) | ns | 1.492 | 2.31 | 1.132 | 1.952 | 1.831 |
| PRE low to SLEN high, least | ns | 0.2634 | 0.4065 | 0.1938 | 0.3137 | 0.345 |
| SRST low to SLEN high, least | ns | 0.1164 | 0.1764 | 0.09073 | 0.142 | 0.152 |
| LAT low to PRE high, least | ns | 0.307 | 0.4062 | 0.2235 | 0.3494 | 0.408 |
| last KEYQ change to SLEN high, least | ns | 2.536 | 1.278 | 2.541 | 1.987 | 1.976 |
| energy of a search with one word matching | pJ | 4.881 | 3.712 | 6.671 | 4.023 | 3.834 |
| supply current in the idle, PRE high | uA | 7.125 | 1.123 | 32.14 | 9.375 | 2.983 |
| highest MATCH of the last search when LAT rises | mV | 1.427 | 1.321 | 3.597 | 1.779 | 1.077 |
| MATCH outputs above a quarter of the supply when LAT rises |  | 0 | 0 | 0 | 0 | 0 |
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
| nascam_logic | pJ | 0.8123 | 0.6304 | 1.168 | 0.681 | 0.6469 |
| search_timer | pJ | 1.062 | 0.8142 | 1.374 | 0.8573 | 0.8412 |
| delay_line | pJ | 0.3348 | 0.2445 | 0.4513 | 0.2672 | 0.263 |
| 16 sl_driver | pJ | 0.7038 | 0.5574 | 0.9506 | 0.5764 | 0.5672 |
| 16 cam_word (cells and sense amplifiers) | pJ | 1.968 | 1.466 | 2.728 | 1.641 | 1.516 |
| whole macro | pJ | 4.881 | 3.712 | 6.671 | 4.023 | 3.834 |
<!-- energy: end -->

## Matchline sensing

From the array bench: the 16 words with their real drivers, delay line and timer at code 4 (before trim),
after a set-up search, in one measured search that holds full matches after a miss and single misses after a
match. The spread is that of the precharge levels of every word at the end of precharge, whatever its history.

<!-- array: begin (written by scripts/datasheet.py) -->
| figure | unit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| full match minus single miss at LAT | mV | 461.5 | 393.2 | 410 | 365.2 | 452.9 |
| full-match droop, end of precharge to LAT | mV | -1.679 | -0.8763 | 0.002953 | -0.6483 | -1.452 |
| full match above REF at LAT, least | mV | 213.1 | 183.5 | 183.6 | 154.7 | 218.7 |
| single miss below REF at LAT, least | mV | 242.5 | 204.8 | 220.9 | 205.8 | 228.8 |
| precharge level, lowest | mV | 716.2 | 499.7 | 921.8 | 633.2 | 590 |
| precharge level, highest | mV | 716.3 | 499.8 | 921.9 | 633.4 | 590 |
| precharge level, spread between histories | mV | 0.02835 | 0.06751 | 0.09378 | 0.2227 | 0.01747 |
| LAT rise, 10 to 90% | ns | 0.08065 | 0.1079 | 0.06734 | 0.09816 | 0.09703 |
| wrong decisions |  | 0 | 0 | 0 | 0 | 0 |
<!-- array: end -->

### The first search after an idle

Between searches PRE is high and the weak bleed holds every line; after an idle of any length (the clock
stopped, or reset) the lines sit at the level where the precharge device's current meets the bleed's, higher
than after a clocked precharge. The wake bench starts the array of the macro from that operating point and runs
one search at code 4 (before trim).

<!-- wake: begin (written by scripts/datasheet.py) -->
| process | supply and temperature | errors | full match above REF, least (mV) | single miss below REF, least (mV) | precharge level (mV) |
|---|---|---|---|---|---|
| ff | 1.32 V, -40 C | 0 | 230.1 | 247.5 | 830.6 |
| ff | 1.32 V, 125 C | 0 | 186.4 | 220.8 | 934.4 |
| ss | 1.08 V, -40 C | 0 | 190.4 | 246.4 | 605.8 |
| ss | 1.08 V, 125 C | 0 | 184.3 | 248.2 | 692.1 |
<!-- wake: end -->

## Trim

The sense-delay code is chosen once for each process corner, at 27 C and 1.2 V on the mismatch-free models,
from one search of a replica that carries the array's searchline, sense and control loads. The replica holds a
word that matches in full and one that misses in its last bit, and reads both lines and their REF at every
code's LAT, which eight copies of the delay line give. A code decides when both lines lie on the right side of
their REF, at least 150 mV apart at LAT, and REF at least 100 mV from both. The smallest deciding code plus one
code of guard is taken, lowered again while its DONE falls later than 2.6 ns after the edge. The code is then
held over supply and temperature. The table gives the array at the corner itself with that code (after trim),
over the mismatch samples of the search-errors row. The codes are picked on the schematic; none has been picked
on the drawn word, and with the drawn word in the macro the trimmed code 1 can read a full match as a miss at ss
and fs and leaves a margin under the specification's 150 mV at every corner but tt.

<!-- trim: begin (written by scripts/datasheet.py) -->
| corner | samples | code | smallest deciding code | errors | margin, least (mV) | full match above REF, least (mV) | replica margin at 27 C, 1.2 V (mV) |
|---|---|---|---|---|---|---|---|
| ff | 30 | 1 | 0 | 0 | 257.9 | 103.6 | 370.9 |
| ss | 30 | 1 | 0 | 0 | 216.9 | 88.43 | 376.5 |
<!-- trim: end -->

### Held over supply and temperature

The code of the slow and the fast process, picked at 27 C and 1.2 V, held at both ends of the supply and
temperature ranges. The margin is the least of the array at the held code and at the default code 4.

<!-- held: begin (written by scripts/datasheet.py) -->
| process | supply and temperature | held code | errors | margin, least of held and default code (mV) | REF from either line, least (mV) |
|---|---|---|---|---|---|
| ff | 1.08 V, -40 C | 1 | 0 | 329 | 155.5 |
| ff | 1.32 V, -40 C | 1 | 0 | 361 | 175.2 |
| ff | 1.08 V, 125 C | 1 | 0 | 288.6 | 128 |
| ff | 1.32 V, 125 C | 1 | 0 | 312.6 | 148.4 |
| ss | 1.08 V, -40 C | 1 | 0 | 294.7 | 136.5 |
| ss | 1.32 V, -40 C | 1 | 0 | 361.5 | 174.7 |
| ss | 1.08 V, 125 C | 1 | 0 | 304.5 | 135.9 |
| ss | 1.32 V, 125 C | 1 | 0 | 345 | 167.9 |
<!-- held: end -->

## Margin model and search error rate

These figures come from the model (`model/margin.py`), not from a transistor run of the macro, except the
array margins, which the model bench simulates for its comparison. The model describes two searches. The
clocked search follows another search at the 5 ns period: EMP has emptied every line, and each line starts where
PRE's high phase at that code leaves it. The first search after an idle starts from the level at which the weak
bleed holds a line with PRE high. The margins against the code are the clocked search's, and the search error
rate, S3's distance and the guard are those of the worse of the two searches.

The parameters come from block simulations that the model bench runs at each corner: two searches one period
apart at every code from the timer, delay line and searchline drivers with the core's loads, which give LAT and
the edges of PRE, EMP, the searchlines and the replica gate; a full-match word replayed through the first search
from its operating point and, at each code, through the second from emptied lines, which gives each search's
precharge level and steps; the stack, replica and leakage currents from DC sweeps; both lines' capacitance from
a ramp; the latch's input offset from 16 fixed-seed mismatch copies of the sense amplifier (bisection on ML);
the offsets of the precharge pair (at the operating point with PRE held high, used for both searches), compare
stack and replica from 16 copies each; and the latch's input noise from `.noise` at its integrating bias. That
noise is an estimate, since ngspice has no periodic noise analysis. The clocked search is compared with the
array bench's deck at the trimmed code and at code 4, and the first search with the replica search after reset
over the codes that the trim can pick (schematic, same corner).

The search error rate is that of a search with one full match and 15 single misses, each decision wrong when its
offset and noise exceed its distance from REF. The trimmed code is the one the trim procedure picks at 27 C and
1.2 V, so every figure at that code is after trim.

<!-- model: begin (written by scripts/datasheet.py) -->
| figure | unit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| model margin less the transistors', worse of the two searches below | mV | 21.79 | 11.92 | 23.08 | 14.25 | 15.11 |
| clocked search: model margin less the array's, at the trimmed and the default code | mV | 21.79 | 11.92 | 23.08 | 14.25 | 15.11 |
| first search after an idle: model margin less the replica's, worst over the codes the trim can pick | mV | 4.799 | 7.385 | 9.971 | 5.961 | 7.275 |
| trimmed code (picked at 27 C and 1.2 V) |  | 1 | 1 | 1 | 1 | 1 |
| clocked search at the trimmed code: model margin | mV | 369.7 | 306.6 | 335.6 | 287.5 | 361.5 |
| clocked search at the trimmed code: array margin (transistors) | mV | 347.9 | 294.7 | 312.6 | 273.2 | 346.3 |
| clocked search at code 4: array margin (transistors) | mV | 461.5 | 393.2 | 410 | 365.2 | 452.9 |
| offset sigma of precharge pair, latch, compare stack and replica, at the trimmed code | mV | 24.2 | 29.93 | 21.03 | 23.44 | 25.79 |
| nearer line's distance from REF at the trimmed code, less the latch's mean offset, worse search | sigma | 6.942 | 4.623 | 7.107 | 5.031 | 6.734 |
| precharge pair, ML less REF, PRE held high | mV | 17.26 | 20.72 | 16.36 | 17.08 | 17.93 |
| latch input offset | mV | 6.207 | 5.186 | 7.774 | 6.592 | 5.363 |
| latch input offset, mean | mV | 2.938 | 2.812 | 3.312 | 3.125 | 2.812 |
| compare stack, single miss at LAT | mV | 15.31 | 18.18 | 10.3 | 14.29 | 16 |
| REF replica, REF at LAT | mV | 3.875 | 4.087 | 2.834 | 3.234 | 4.202 |
| input noise: latch (estimate from .noise) and both lines' kT/C | mV | 0.9102 | 0.8211 | 0.9986 | 1.131 | 0.8078 |
| log10 search error rate at the trimmed code, offsets alone, worse search |  | -15.24 | -8.016 | -15.73 | -9.939 | -13.11 |
| log10 search error rate at the trimmed code, noise alone, worse search |  | -7662 | -6070 | -5085 | -2489 | -9744 |
| guard G above the smallest deciding code for a rate under 1e-9 | codes | 0 | 2 | 0 | 1 | 0 |
| ML precharge level, clocked search at the trimmed code | mV | 734.6 | 520.2 | 941.5 | 649.4 | 607.2 |
| ML level after an idle (operating point, PRE high) | mV | 768.8 | 626.1 | 954.4 | 709 | 664.4 |
| ML step as PRE falls, clocked search at the trimmed code | mV | -14.87 | -13.4 | -16.59 | -13.42 | -13.26 |
| full-match ML step as the searchlines rise, clocked search at the trimmed code | mV | -0.2989 | -0.4844 | -0.2486 | -0.3583 | -0.368 |
| ML capacitance | fF | 22.08 | 22.44 | 22.65 | 22.47 | 22.66 |
| REF capacitance | fF | 24.52 | 24.61 | 24.44 | 24.47 | 24.56 |
| compare stack current, ML at half its level | uA | 37.75 | 20.56 | 48.49 | 22.37 | 31.39 |
| replica current, REF at its level at LAT | uA | 12.67 | 6.57 | 16.94 | 7.341 | 10.05 |
| full-match leakage | nA | 0.09343 | 9.76e-05 | 63.15 | 2.336 | 0.00544 |
| ML precharge level, clocked search at code 0 | mV | 734.9 | 520.8 | 941.5 | 649.9 | 607.6 |
| ML precharge level, clocked search at code 1 | mV | 734.6 | 520.2 | 941.5 | 649.4 | 607.2 |
| ML precharge level, clocked search at code 2 | mV | 734.3 | 519.6 | 941.4 | 648.8 | 606.6 |
| ML precharge level, clocked search at code 3 | mV | 733.9 | 519.6 | 941.2 | 647.9 | 605.8 |
| ML precharge level, clocked search at code 4 | mV | 733.5 | 520.3 | 941.1 | 647.1 | 604.9 |
| ML precharge level, clocked search at code 5 | mV | 732.8 | 521.2 | 940.9 | 645.6 | 603.4 |
| ML precharge level, clocked search at code 6 | mV | 731.7 | 516 | 940.5 | 643.3 | 601.2 |
| ML precharge level, clocked search at code 7 | mV | 730 | 502.5 | 939.9 | 637.8 | 597.4 |
| model margin, clocked search at code 0 | mV | 340.9 | 281.6 | 309.9 | 265.1 | 333.4 |
| model margin, clocked search at code 1 | mV | 369.7 | 306.6 | 335.6 | 287.5 | 361.5 |
| model margin, clocked search at code 2 | mV | 401.8 | 335 | 364.1 | 312.9 | 392.7 |
| model margin, clocked search at code 3 | mV | 444.9 | 368.8 | 406.5 | 347.6 | 430.8 |
| model margin, clocked search at code 4 | mV | 479.3 | 400.4 | 432.1 | 377.3 | 462.8 |
| model margin, clocked search at code 5 | mV | 541.8 | 436.7 | 502.4 | 431.7 | 508.1 |
| model margin, clocked search at code 6 | mV | 607.1 | 461 | 590.2 | 493.5 | 547 |
| model margin, clocked search at code 7 | mV | 665.4 | 147.4 | 707 | 554.2 | 570.5 |
| model margin, first search after an idle at code 0 | mV | 350.9 | 317.5 | 312.2 | 282.6 | 353.9 |
| model margin, first search after an idle at code 1 | mV | 380.5 | 345.5 | 338.4 | 305.5 | 384.2 |
| model margin, first search after an idle at code 2 | mV | 413.7 | 378.9 | 366.9 | 331.9 | 418.3 |
| model margin, first search after an idle at code 3 | mV | 458.5 | 421.2 | 409.6 | 368.9 | 460.7 |
| model margin, first search after an idle at code 4 | mV | 494.7 | 464 | 435.7 | 401.1 | 497.6 |
| model margin, first search after an idle at code 5 | mV | 560.9 | 520.1 | 506.8 | 461.1 | 551.1 |
| model margin, first search after an idle at code 6 | mV | 632.1 | 569.6 | 595.7 | 532.1 | 599.6 |
| model margin, first search after an idle at code 7 | mV | 697.6 | 598.6 | 715 | 608.4 | 632.8 |
| log10 search error rate at code 0, worse search |  | -13.28 | -6.906 | -13.95 | -8.732 | -11.27 |
| log10 search error rate at code 1, worse search |  | -15.22 | -8.009 | -15.69 | -9.906 | -13.09 |
| log10 search error rate at code 2, worse search |  | -17.45 | -9.396 | -17.71 | -11.36 | -15.33 |
| log10 search error rate at code 3, worse search |  | -20.65 | -11.39 | -21 | -13.57 | -18.53 |
| log10 search error rate at code 4, worse search |  | -23.53 | -13.75 | -23.18 | -15.71 | -21.74 |
| log10 search error rate at code 5, worse search |  | -29.95 | -17.03 | -29.97 | -20.4 | -27.08 |
| log10 search error rate at code 6, worse search |  | -38.93 | -17.17 | -40.77 | -27.63 | -30.14 |
| log10 search error rate at code 7, worse search |  | -45.58 | -0.0663 | -61.28 | -36.51 | -24.04 |
<!-- model: end -->

![Margin and error rate against the code](plots/model.png)

The model's margin and search error rate against the trim code at every corner, drawn by
`python3 scripts/plots.py` from the same runs. The solid margins are the clocked search's and the dashed ones
of the same colour the first search after an idle; the rate is that of the worse search. The grey dashed lines
are the margin row's 150 mV and the stretch row's 1e-9.

The clocked model is 11.9 to 23.1 mV optimistic against the array at every corner, mostly in the single
miss's distance below REF, and the first search lies within 4.8 to 10.0 mV of the replica. The latch's input
offset is 5.2 to 7.8 mV sigma, with a mean of 2.8 to 3.3 mV, taken by copies that run 2.15 ns after LAT so
that each decides near its offset. After trim the rate is 10^-8.0 at ss, 10^-9.9 at sf and under 1e-13
elsewhere, so the rate row of the nascam specification (below 1e-9 after trim), a stretch row, is missed at ss.
The model's guard is 2 codes at ss and 1 at sf, and the trim's fixed guard of one code falls short of it at ss.
The precharge pair (16 to 21 mV) and the compare stack (10 to 18 mV) set the combined sigma: without the old
2 uA bleeds, which held every line at one equilibrium, the precharge level follows each device's threshold more
closely.

At ss, codes 5 to 7, EMP is still high when PRE falls for the next search, which opens each word's emptying
path again. At codes 5 and 6 EMP falls before the pull-downs start and the model's margins hold. At code 7 the
path stays open into the evaluation and drains the lines: the clocked model's margin at code 7 falls to 147 mV
and its rate to 10^-0.07 at ss. The other corners keep EMP low at least 0.65 ns before PRE falls at every code.
Until the timer ends EMP in time, code 7 is not for back-to-back searches at the slow corner.

## Layout

The word is drawn by `layout/cam_word.py`: the 10T cell tiled 16 times on one matchline, and the sense
amplifier drawn by hand in one 29.9 um row of the cells' 3.8 um height to their right, every device at
coordinates written in the script, matched pairs side by side in one orientation, REF on Metal4 away from ML.
The word is 81.5 x 3.8 um. The figures below come from `signoff run signoff/cam_word.toml` in the same
`.ci/run`, the coupling and wiring from its extracted netlist. The extracted word decides right at every corner,
but the searchlines lift its matchlines (the negative droop below), so a single miss stands only 48 to 64 mV
under REF, and its inner nets carry more than the 2 fF aimed at; it is not yet the macro's cell, and every
other figure on this sheet is the schematic's.

<!-- layout: begin (written by scripts/datasheet.py) -->
| figure | value |
|---|---|
| DRC (kit deck) | pass |
| LVS | pass |
| area | 317.9 um2 |
| wiring capacitance | 163.8 fF |
| ML to REF coupling | 0.731 fF |
| wiring of dm | 3.02 fF |
| wiring of dr | 2.94 fF |
| wiring of om | 2.47 fF |
| wiring of orr | 2.43 fF |
| wiring of ml | 24.08 fF |
| wiring of ref | 19.89 fF |

| array on the extracted word | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| wrong decisions | 0 | 0 | 0 | 0 | 0 |
| margin, mV | 252 | 228.7 | 216.7 | 202.7 | 255.7 |
| droop, mV | -89.79 | -70.88 | -98.3 | -78.28 | -79.42 |
<!-- layout: end -->

![The drawn word](plots/cam_word_layout.png)

## Not characterised yet

- the extracted word within the macro, and every row on it. With the drawn word in the macro at the trimmed
  code 1 a full match can be read as a miss at ss and fs, and the full-match minus single-miss margin is under
  the specification's 150 mV at every corner but tt. The project's benches read the macro on the schematic and
  the drawn word at code 4 alone, so none of them runs that case yet.
- a trim code picked on the drawn word: the trimmed codes above are the schematic's
- the energy and search time on the drawn word, where a search costs more energy and takes longer than the
  schematic's figures on this sheet
