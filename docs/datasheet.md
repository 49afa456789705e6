# nascam datasheet

nascam is a 16-word by 16-bit binary CAM macro on IHP SG13G2. A search compares KEY with all 16 words and
returns the address of the highest-index matching word on ADDR with HIT high, or ADDR = 0 and HIT low when no
word matches. A write stores DIN in word WADDR. Each matchline is precharged by an NMOS device to about
VDD - VTHN and compared at LAT with a reference line of its own, by a latch fired from a trimmed delay line.
After every decision both lines are emptied, so each search starts from the same precharge whatever the
history, and a weak bleed bounds their level while the clock is stopped.

Every figure on this sheet comes from the schematic (hand-written circuits with estimated wire loads and the
logic as its synthesised kit-cell netlist), simulated in ngspice by `signoff run signoff/nascam.toml` in the `.ci/run` of commit 3938e90. The word is drawn
and its extracted netlist decides right in its own configuration, but it is not yet the macro's cell, so no
figure here but the layout's is from an extracted layout. The tables are written by `python3 scripts/datasheet.py` from that run.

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
over the mismatch samples of the search-errors row.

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
| model margin less the replica's, worst over the codes the trim can pick | mV | 5.147 | 7.935 | 10.18 | 6.261 | 6.856 |
| trimmed code (picked at 27 C and 1.2 V) |  | 1 | 1 | 1 | 1 | 1 |
| offset sigma of precharge pair, latch, compare stack and replica, at the trimmed code | mV | 24.51 | 30.37 | 21 | 23.79 | 26.05 |
| nearer line's distance from REF at the trimmed code, less the latch's mean offset | sigma | 7.035 | 4.583 | 7.252 | 5.22 | 6.705 |
| precharge pair, ML less REF | mV | 17.26 | 20.72 | 16.36 | 17.08 | 17.93 |
| latch input offset | mV | 5.899 | 4.64 | 7.556 | 6.449 | 5.149 |
| latch input offset, mean | mV | 2.938 | 2.75 | 3.312 | 3.062 | 2.625 |
| compare stack, single miss at LAT | mV | 15.88 | 21.24 | 10.4 | 14.87 | 17.63 |
| REF replica, REF at LAT | mV | 3.968 | 4.493 | 2.846 | 3.365 | 4.463 |
| input noise: latch (estimate from .noise) and both lines' kT/C | mV | 0.881 | 0.7921 | 0.9976 | 1.088 | 0.7852 |
| log10 search error rate at the trimmed code, offsets alone |  | -15.85 | -9.837 | -16.38 | -10.95 | -14.27 |
| log10 search error rate at the trimmed code, noise alone |  | -8605 | -6977 | -5286 | -2971 | -1.107e+04 |
| guard G above the smallest deciding code for a rate under 1e-9 | codes | 0 | 1 | 0 | 0 | 0 |
| ML precharge level | mV | 768.8 | 626.1 | 954.4 | 709 | 664.4 |
| ML step as PRE falls | mV | -16.3 | -16.32 | -17.33 | -14.49 | -14.97 |
| full-match ML step as the searchlines rise | mV | 0.147 | -0.4366 | -0.1793 | 0.06334 | -0.04571 |
| ML capacitance | fF | 21.6 | 21.25 | 22.31 | 21.68 | 21.48 |
| REF capacitance | fF | 24.47 | 24.15 | 24.43 | 24.25 | 24.53 |
| compare stack current, ML at half its level | uA | 38.41 | 21.86 | 48.79 | 23.13 | 32.51 |
| replica current, REF at its level at LAT | uA | 12.78 | 6.781 | 16.98 | 7.431 | 10.3 |
| full-match leakage | nA | 0.09567 | 0.0001774 | 63.53 | 2.428 | 0.00591 |
| model margin at code 0 | mV | 350.8 | 317.9 | 312 | 283.6 | 354.3 |
| model margin at code 1 | mV | 380.8 | 346 | 338.3 | 306.3 | 384.8 |
| model margin at code 2 | mV | 413.9 | 379.4 | 366.9 | 332.9 | 418.8 |
| model margin at code 3 | mV | 458.9 | 421.7 | 409.8 | 369.8 | 461.3 |
| model margin at code 4 | mV | 495.2 | 464.7 | 436.1 | 402 | 498.4 |
| model margin at code 5 | mV | 561.6 | 520.7 | 507.4 | 461.8 | 551.8 |
| model margin at code 6 | mV | 632.8 | 569.9 | 596.7 | 532.7 | 600.1 |
| model margin at code 7 | mV | 698 | 598.7 | 715.9 | 608.7 | 632.9 |
| log10 search error rate at code 0 |  | -13.87 | -8.697 | -14.35 | -9.657 | -12.38 |
| log10 search error rate at code 1 |  | -15.83 | -9.827 | -16.34 | -10.91 | -14.26 |
| log10 search error rate at code 2 |  | -18.05 | -11.32 | -18.45 | -12.47 | -16.55 |
| log10 search error rate at code 3 |  | -21.29 | -13.49 | -21.86 | -14.84 | -19.94 |
| log10 search error rate at code 4 |  | -24.19 | -16.35 | -24.14 | -17.13 | -23.63 |
| log10 search error rate at code 5 |  | -30.78 | -22.32 | -31.15 | -22.04 | -30.54 |
| log10 search error rate at code 6 |  | -40.91 | -29.42 | -42.19 | -29.47 | -37 |
| log10 search error rate at code 7 |  | -50.47 | -25.18 | -62.48 | -41.81 | -32.46 |
<!-- model: end -->

![Margin and error rate against the code](plots/model.png)

The model's margin and search error rate against the trim code at every corner, drawn by
`python3 scripts/plots.py` from the same runs. The dashed lines are the margin row's 150 mV and the
stretch row's 1e-9.

The latch's input offset is 4.6 to 7.6 mV sigma, with a mean of 2.6 to 3.3 mV, taken by copies that run
2.15 ns after LAT so that each decides near its offset. After trim the rate is 10^-9.8 at ss and under 1e-10
elsewhere, at the trim's guard of one code, which is also the model's guard at ss; the rate row of the nascam
specification (below 1e-9 after trim), a stretch row, is met. The precharge pair (17 to 21 mV) and the compare
stack (10 to 21 mV) set the combined sigma: without the old 2 uA bleeds, which held every line at one
equilibrium, the precharge level follows each device's threshold more closely.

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

- the extracted word within the macro, and every row on it
