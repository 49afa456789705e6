# nascam datasheet

nascam is a 16-word by 16-bit binary CAM macro on IHP SG13G2. A search compares KEY with all 16 words and
returns the address of the highest-index matching word on ADDR with HIT high, or ADDR = 0 and HIT low when no
word matches. A write stores DIN in word WADDR. Each matchline is precharged by an NMOS device to about
VDD - VTHN and compared at LAT with a reference line of its own, by a latch fired from a trimmed delay line.
After every decision both lines are emptied, so each search starts from the same precharge whatever the
history, and a weak bleed bounds their level while the clock is stopped.

Every figure on this sheet comes from the schematic (hand-written circuits with estimated wire loads and the
logic as its synthesised kit-cell netlist), simulated in ngspice by `signoff run signoff/nascam.toml` in the `.ci/run` of commit 6f9646e. The word is drawn, but its extracted netlist does not decide in time yet, so no figure here is from an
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
searchlines rise, the delay line raises LAT, the sense amplifiers decide, SLEN and START fall, LAT falls, EMP
empties every matchline and reference line until PRE rises, and OPEN rises again. In a write, WLEN rises once
OPEN has been low for two long-channel inverter delays. Every MATCH is cleared by SRST and, at every corner, while SLEN is
high and LAT still low, so ADDR and HIT keep the last result until the hold time below. The idle current is that of the whole
macro with the clock stopped after reset, PRE high, mostly the 32 weak bleeds. The figures below are the worst over the five searches of the macro bench at the
default trim code 4 (before trim).

<!-- macro: begin (written by scripts/datasheet.py) -->
| figure | unit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| search edge to valid ADDR and HIT | ns | 1.845 | 2.893 | 1.366 | 2.315 | 2.353 |
| search edge to the first output change (hold) | ns | 0.4709 | 1.048 | 0.3421 | 0.6633 | 0.5938 |
| edge to SLEN | ns | 0.3472 | 0.5351 | 0.261 | 0.4313 | 0.4449 |
| edge to LAT | ns | 0.8447 | 1.388 | 0.5826 | 1.07 | 1.087 |
| edge to DONE (SLEN falls) | ns | 1.48 | 2.293 | 1.122 | 1.935 | 1.818 |
| PRE low to SLEN high, least | ns | 0.2569 | 0.3971 | 0.1888 | 0.3072 | 0.3358 |
| SRST low to SLEN high, least | ns | 0.1017 | 0.1549 | 0.07819 | 0.1232 | 0.1331 |
| LAT low to PRE high, least | ns | 0.2923 | 0.3909 | 0.2081 | 0.3318 | 0.3917 |
| last KEYQ change to SLEN high, least | ns | 2.522 | 1.309 | 2.53 | 2.003 | 2.012 |
| energy of a search with one word matching | pJ | 4.669 | 3.518 | 6.245 | 3.751 | 3.693 |
| supply current in the idle, PRE high | uA | 65.53 | 51.27 | 78.21 | 37.91 | 71.01 |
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
| nascam_logic | pJ | 0.8232 | 0.5972 | 1.178 | 0.6624 | 0.6478 |
| search_timer | pJ | 0.9078 | 0.6924 | 1.175 | 0.7323 | 0.7171 |
| delay_line | pJ | 0.3306 | 0.2412 | 0.4457 | 0.2635 | 0.2597 |
| 16 sl_driver | pJ | 0.7044 | 0.5557 | 0.943 | 0.5762 | 0.5684 |
| 16 cam_word (cells and sense amplifiers) | pJ | 1.903 | 1.432 | 2.503 | 1.517 | 1.5 |
| whole macro | pJ | 4.669 | 3.518 | 6.245 | 3.751 | 3.693 |
<!-- energy: end -->

## Matchline sensing

From the array bench: the 16 words with their real drivers, delay line and timer at code 4 (before trim),
after a set-up search, in one measured search that holds full matches after a miss and single misses after a
match. The spread is that of the precharge levels of every word at the end of precharge, whatever its history.

<!-- array: begin (written by scripts/datasheet.py) -->
| figure | unit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| full match minus single miss at LAT | mV | 464.5 | 396.7 | 428 | 374.3 | 442.3 |
| full-match droop, end of precharge to LAT | mV | -1.095 | -2.425 | 1.382 | -0.4888 | -0.8315 |
| full match above REF at LAT, least | mV | 222.2 | 183.7 | 209.6 | 163.2 | 217.9 |
| single miss below REF at LAT, least | mV | 234 | 206.2 | 209.9 | 203.3 | 217.2 |
| precharge level, lowest | mV | 663.4 | 479.7 | 879.1 | 610.2 | 540.6 |
| precharge level, highest | mV | 663.6 | 480.9 | 879.3 | 614 | 540.9 |
| precharge level, spread between histories | mV | 0.2117 | 1.187 | 0.1608 | 3.824 | 0.3099 |
| LAT rise, 10 to 90% | ns | 0.07842 | 0.1059 | 0.06572 | 0.09633 | 0.09453 |
| wrong decisions |  | 0 | 0 | 0 | 0 | 0 |
<!-- array: end -->

### The first search after an idle

Between searches PRE is high and the weak bleed holds every line; after an idle of any length (the clock
stopped, or reset) the lines sit at the level where the precharge device's current meets the bleed's, higher
than after a clocked precharge. The wake bench starts the array of the macro from that operating point and runs
one search at code 4 (before trim).

<!-- wake: begin (written by scripts/datasheet.py) -->
<!-- wake: end -->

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
| ff | 30 | 1 | 0 | 0 | 263.1 | 141 | 380.6 |
| ss | 30 | 1 | 0 | 0 | 218.8 | 95.57 | 380.8 |
<!-- trim: end -->

### Held over supply and temperature

The code of the slow and the fast process, picked at 27 C and 1.2 V, held at both ends of the supply and
temperature ranges. The margin is the least of the array at the held code and at the default code 4.

<!-- held: begin (written by scripts/datasheet.py) -->
| process | supply and temperature | held code | errors | margin, least of held and default code (mV) | REF from either line, least (mV) |
|---|---|---|---|---|---|
| ff | 1.08 V, -40 C | 1 | 0 | 335.5 | 163.7 |
| ff | 1.32 V, -40 C | 1 | 0 | 377.5 | 170.7 |
| ff | 1.08 V, 125 C | 1 | 0 | 303.9 | 148 |
| ff | 1.32 V, 125 C | 1 | 0 | 333.5 | 147.5 |
| ss | 1.08 V, -40 C | 1 | 0 | 308 | 145 |
| ss | 1.32 V, -40 C | 1 | 0 | 377.4 | 171.2 |
| ss | 1.08 V, 125 C | 1 | 0 | 320 | 142.5 |
| ss | 1.32 V, 125 C | 1 | 0 | 365.2 | 166.5 |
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
| model margin less the replica's, worst over the codes the trim can pick | mV | 14.23 | 12.41 | 14.72 | 8.849 | 16.24 |
| trimmed code (picked at 27 C and 1.2 V) |  | 1 | 1 | 1 | 1 | 1 |
| offset sigma of precharge pair, latch, compare stack and replica, at the trimmed code | mV | 21.18 | 28.86 | 18.2 | 21.65 | 21.49 |
| nearer line's distance from REF at the trimmed code, less the latch's mean offset | sigma | 8.832 | 3.798 | 9.296 | 6.391 | 8.338 |
| precharge pair, ML less REF | mV | 12.95 | 13.03 | 12.79 | 12.77 | 12.93 |
| latch input offset | mV | 6.027 | 16.89 | 7.454 | 7 | 5.886 |
| latch input offset, mean | mV | 0.5625 | 39.25 | 0.8125 | 3.562 | 2.375 |
| compare stack, single miss at LAT | mV | 14.88 | 18.6 | 9.959 | 15.36 | 15.32 |
| REF replica, REF at LAT | mV | 4.806 | 5.616 | 3.565 | 4.534 | 5.071 |
| input noise: latch (estimate from .noise) and both lines' kT/C | mV | 1.011 | 0.8854 | 1.057 | 1.214 | 0.8689 |
| log10 search error rate at the trimmed code, offsets alone |  | -17.89 | -6.469 | -18.96 | -12.68 | -16.55 |
| log10 search error rate at the trimmed code, noise alone |  | -7477 | -6138 | -5510 | -2972 | -9486 |
| guard G above the smallest deciding code for a rate under 1e-9 | codes | 0 | 3 | 0 | 0 | 0 |
| ML precharge level | mV | 684.8 | 496.1 | 902.3 | 635.1 | 558.4 |
| ML step as PRE falls | mV | -15.94 | -13.71 | -18.17 | -13.94 | -14.41 |
| full-match ML step as the searchlines rise | mV | -0.05784 | -0.1773 | 0.04807 | -0.03329 | -0.1415 |
| ML capacitance | fF | 23.01 | 22.53 | 23.39 | 22.23 | 24.29 |
| REF capacitance | fF | 15.94 | 16.09 | 15.91 | 16.04 | 15.97 |
| compare stack current, ML at half its level | uA | 36.67 | 20.2 | 47.4 | 22.16 | 30.21 |
| replica current, REF at its level at LAT | uA | 7.148 | 3.715 | 9.65 | 4.211 | 5.528 |
| full-match leakage | nA | 0.08354 | 7.184e-05 | 60.44 | 2.183 | 0.004657 |
| model margin at code 0 | mV | 351.1 | 293.3 | 326.6 | 280.8 | 341.2 |
| model margin at code 1 | mV | 378.4 | 316.7 | 352.1 | 303 | 365.9 |
| model margin at code 2 | mV | 408.3 | 343 | 379.6 | 328.3 | 392.6 |
| model margin at code 3 | mV | 447.7 | 374 | 420.8 | 362.5 | 424.2 |
| model margin at code 4 | mV | 478.3 | 402.8 | 446 | 391.5 | 450.4 |
| model margin at code 5 | mV | 532.1 | 436.5 | 513.1 | 443.7 | 485.8 |
| model margin at code 6 | mV | 586 | 463 | 595 | 502.2 | 515.6 |
| model margin at code 7 | mV | 632.4 | 477.2 | 700.9 | 560.5 | 534.7 |
| log10 search error rate at code 0 |  | -15.39 | -5.641 | -15.8 | -11.07 | -14.08 |
| log10 search error rate at code 1 |  | -17.85 | -6.46 | -18.9 | -12.63 | -16.52 |
| log10 search error rate at code 2 |  | -20.73 | -7.535 | -22.37 | -14.46 | -19.59 |
| log10 search error rate at code 3 |  | -25.09 | -9.103 | -27.8 | -17.08 | -24.05 |
| log10 search error rate at code 4 |  | -29.05 | -11.05 | -31.28 | -19.56 | -28.59 |
| log10 search error rate at code 5 |  | -38.12 | -14.59 | -41.17 | -25.08 | -35.79 |
| log10 search error rate at code 6 |  | -50.12 | -20.36 | -55.25 | -34.26 | -39.4 |
| log10 search error rate at code 7 |  | -57.31 | -17.56 | -78.79 | -47.47 | -31.72 |
<!-- model: end -->

![Margin and error rate against the code](plots/model.png)

The model's margin and search error rate against the trim code at every corner, drawn by
`python3 scripts/plots.py` from the same runs. The dashed lines are the margin row's 150 mV and the
stretch row's 1e-9.

With stage 1's clamp (docs/notes/mlsa-stage1-clamp.md) the latch's input offset is 6 to 7.5 mV sigma at tt,
ff, sf and fs and 16.9 mV at ss, against about 4 mV from its input pair alone (the kit's mismatch of two
2/0.3 um PMOS). After trim the rate is under 1e-12 at those four corners; at ss, where the latch and the
compare stack give 17 and 19 mV, it is about 10^-6.5 at the trim's guard of one code, and the model asks for a
guard of three. The rate row of the nascam specification (below 1e-9 after trim) is a stretch row and is missed at
ss alone.

## Layout

The word is drawn by `layout/cam_word.py`: the 10T cell tiled 16 times on one matchline in Metal3, the sense
amplifier in one row to their right, and REF beside ML with a VSS shield track between them. The figures
below come from `signoff run signoff/cam_word.toml` in the same `.ci/run`, the coupling from its extracted netlist.
On that netlist the sense amplifier decides too late (the wiring of its inner nets slows the latch), so the
drawn word is not yet the macro's cell and every other figure on this sheet is the schematic's.

<!-- layout: begin (written by scripts/datasheet.py) -->
| figure | value |
|---|---|
| DRC (kit deck) | pass |
| LVS | pass |
| area | 892.3 um2 |
| wiring capacitance | 289.5 fF |
| ML to REF coupling | 0.256 fF |

| array on the extracted word | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| wrong decisions | 11 | no figure | 11 | 11 | 11 |
| margin, mV | 191.5 | no figure | 168.5 | 108.4 | 135.6 |
| droop, mV | -77.24 | no figure | -85.2 | -68.07 | -67.02 |
<!-- layout: end -->

![The drawn word](plots/cam_word_layout.png)

## Not characterised yet

- the extracted word within the macro, and every row on it
