# nascam datasheet

nascam is a 16-word by 16-bit binary CAM macro on IHP SG13G2. A search compares KEY with all 16 words and
returns the address of the highest-index matching word on ADDR with HIT high, or ADDR = 0 and HIT low when no
word matches. A write stores DIN in word WADDR. Each matchline is precharged by an NMOS device to about
VDD - VTHN and compared at LAT with a reference line of its own, by a latch fired from a trimmed delay line.

Every figure on this sheet comes from the schematic (hand-written circuits with estimated wire loads and the
logic as its synthesised kit-cell netlist), simulated in ngspice by `signoff run signoff/nascam.toml` on this
commit. The core is not drawn yet, so no figure is from an extracted layout. The tables are written by
`python3 scripts/datasheet.py` from that run.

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
when the timer's OPEN falls about 0.1 ns after the edge (0.13 ns at ss). The benches change inputs 2.5 ns after
the edge. An input that changes within about 0.45 ns after an edge that starts no operation can start a late
cycle, so that time is the hold time. Outputs are loaded in the benches with a flip-flop's D pin and 5 fF.

## Timing and energy of the macro

A cycle is ordered by the timer from the rising edge: OPEN and PRE fall, SRST pulses, SLEN and START rise, the
searchlines rise, the delay line raises LAT, the sense amplifiers decide, SLEN and START fall, LAT falls, PRE
rises and OPEN rises again. The figures below are the worst over the five searches of the macro bench at the
default trim code 4 (before trim).

<!-- macro: begin (written by scripts/datasheet.py) -->
<!-- macro: end -->

The energy row of the nascam specification (3 pJ at tt) is not met.

## Matchline sensing

From the array bench: the 16 words with their real drivers, delay line and timer at code 4 (before trim),
after a set-up search, with words that matched and words that missed the search before.

<!-- array: begin (written by scripts/datasheet.py) -->
<!-- array: end -->

## Trim

The sense-delay code is chosen once for each process corner, at 27 C and 1.2 V, on a one-word replica that
carries the array's searchline, sense and control loads. A code decides when the replica gives a right match
and a right single miss in the last bit, at least 150 mV between them at LAT, and REF at least 100 mV from
both. Three bisection steps find the smallest code that decides; one code of guard is added, and the code is
lowered again if its DONE falls later than 2.6 ns after the edge. The code is then held over supply and
temperature. The table gives the array at the corner itself with that code (after trim), over the mismatch
samples of the search-errors row.

<!-- trim: begin (written by scripts/datasheet.py) -->
<!-- trim: end -->

## Not characterised yet

- the drawn and extracted core, and every row on it
- the model's margin, leakage and noise figures, and the predicted search error rate
- the held trim code at the far ends of supply and temperature of each process corner
- the logic's self-checking bench, reset test and timing closure
