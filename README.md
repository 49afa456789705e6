# nascam

nascam is a 16-word by 16-bit binary content-addressable memory macro on IHP SG13G2. On each search edge it
compares a 16-bit key with all 16 stored words at once and returns the 4-bit address of the highest-index
matching word (ADDR) and a hit flag (HIT). It serves as a tag lookup beside a processor or an inference
accelerator, and is specified to answer within 4 ns at 3 pJ or less a search.

The energy is set by a reduced-swing matchline. An NMOS precharge device lifts each matchline only to about
VDD - VTHN (about 0.45 V at the slow corner, 1.08 V and -40 C) instead of the rail. Each line is then compared
with a reference node that is precharged the same way and discharged at half the rate of a single-bit miss, by a
cross-coupled latch fired from a current-starved delay line whose delay is set by a 3-bit trim code. The cells
are NOR-type 10T SRAM CAM cells, the searchlines are driven by complementary inverter chains, and a hand-written
timer orders each cycle from the clock's rising edge. The capture latches, write decoder, bitline drivers and
the 16-to-4 priority encoder are SystemVerilog, synthesised onto sg13g2_stdcell. Every circuit runs at
transistor level in ngspice, with the logic as its synthesised standard-cell netlist.

## Block diagram

```
 CLK RST_N SEARCH WE   KEY[15:0] DIN[15:0] WADDR[3:0]                      ADDR[3:0] HIT
  |    |     |    |        |         |         |                                ^
 +v----v-----v----v--------v---------v---------v--------------------------------+-----+
 | nascam_logic (rtl/, synthesised): capture latches, write decoder, bitline      |     |
 | drivers, result-valid flop, priority encoder MATCH[15:0] -> ADDR, HIT          |     |
 +--+---------------+-------------------+--------------------------------------^------+
    | SEARCHQ WEQ   ^ OPEN WLEN         | KEYQ[15:0]   WL[15:0] BL/BLB[15:0]   | MATCH[15:0]
 +--v---------------+-+   +-------------v-+   +-----------------------------------+---+
 | search_timer       |-->| 16 x sl_driver|-->| 16 x cam_word:                        |
 | PRE SRST SLEN START|   +---------------+SL | 16 x cam_cell on one ML + mlsa -> MATCH|
 +----+----------^----+                  SLB +---^-------------------------------------+
      | START    | LAT                           | PRE SRST SLEN LAT
 +----v----------+----+                          |
 | delay_line TRIM[2:0]|--------------------------+
 +---------------------+
```

## Results

Each row of the nascam specification's sign-off, worst over the corners that the row names, from the last run of
`signoff run signoff/nascam.toml` on this commit. "schematic" means the hand-written circuits with estimated wire
loads; no figure comes from an extracted layout yet, since the core is not drawn. The table is written by
`python3 scripts/results.py` from that run's `spec/values.csv`.

<!-- results: begin (written by scripts/results.py) -->
| row | limit | worst | at | from | run | state |
|---|---|---|---|---|---|---|
| function_typical | <= 0  | 0  | tt | schematic | `signoff run signoff/nascam.toml`, bench `macro` | met |
| function | <= 0  | 0  | tt | schematic | `signoff run signoff/nascam.toml`, bench `macro` | met |
| search_time | <= 4 ns | 2.893 ns | ss | schematic | `signoff run signoff/nascam.toml`, bench `macro` | met |
| energy | <= 3 pJ | 5.213 pJ | tt | schematic | `signoff run signoff/nascam.toml`, bench `macro` | missed, pending |
| ml_margin | >= 150 mV | 459.6 mV | ss | schematic | `signoff run signoff/nascam.toml`, bench `array` | met |
| ml_droop | <= 40 mV | 4.581 mV | ff | schematic | `signoff run signoff/nascam.toml`, bench `array` | met |
| search_errors | <= 0  | 0  | ss sample 1 | schematic | `signoff run signoff/nascam.toml`, bench `trim` | met |
| model_margin | <= 30 mV | | | | no bench `model` yet | not measured, pending |
| search_time_stretch | <= 2.5 ns | 2.893 ns | ss | schematic | `signoff run signoff/nascam.toml`, bench `macro` | missed (stretch) |
| model_ser_stretch | <= -9  | | | | no bench `model` yet | stretch, not measured |
| logic_bench | <= 0  | | | | no bench `logic` yet | not measured, pending |
| logic_reset | <= 0  | | | | no bench `logic` yet | not measured, pending |
| flow_setup_slow | >= 0 ns | | | | no bench `flow` yet | not measured, pending |
| flow_hold_slow | >= 0 ns | | | | no bench `flow` yet | not measured, pending |
| flow_setup_fast | >= 0 ns | | | | no bench `flow` yet | not measured, pending |
| flow_hold_fast | >= 0 ns | | | | no bench `flow` yet | not measured, pending |
| flow_routing | <= 0  | | | | no bench `flow` yet | not measured, pending |
<!-- results: end -->

The open items, with their reasons, are listed in `signoff/pending`, which CI prints. The datasheet
(`docs/datasheet.md`) gives the figures of every corner and the trim codes from the same run.

![Matchlines at tt](docs/plots/matchlines_tt.png)

Array bench at tt (schematic, from the same run): a word that full-matches and then misses by one bit, a word
that does the reverse, and the first word's REF, which LAT compares with its matchline.

![One search at tt](docs/plots/search_tt.png)

Macro bench at tt (schematic, from the same run): the search for 25C3, where only word 0 matches. The plots
are drawn by `python3 scripts/plots.py` from that run's waveforms.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | one supply, 1.08 to 1.32 V |
| CLK | in | a rising edge starts a cycle; 5 ns period; only the rising edge is used |
| RST_N | in | low: every sense amplifier cleared, ADDR = 0 and HIT = 0, no search or write |
| SEARCH, WE | in | set up before the rising edge; SEARCH makes it a search, WE writes DIN into word WADDR; WE wins |
| KEY[15:0], DIN[15:0], WADDR[3:0] | in | set up before the rising edge, held until the capture latches close after it |
| TRIM[2:0] | in | static sense-delay code, 0 fastest, 7 slowest, 4 by default |
| ADDR[3:0], HIT | out | valid at most 4 ns after the search edge, held until the next search edge |

## Commands

Simulate the whole macro at the typical corner and print each search's key, ADDR, HIT and time:

    make search                                   # the macro bench's own pattern
    make search PATTERN=tests/cases/short.pattern # any pattern file

`tests/cases/all_words.pattern` writes all 16 words over their complements and searches each; its last
record is in `docs/records/all_words_tt.txt`. A pattern file holds one operation a line (`preset WORD HEX`, `write WORD HEX`, `search HEX`, `idle`) after
optional `period NS` and `trim CODE` lines; a malformed file is rejected with the line that is wrong.

Run the tests, which run pytest and then `signoff run` on every configuration in `signoff/`:

    make test

## Tools

The project needs:
- `signoff`, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (PSP models through OSDI).
- Yosys with read_slang built in.
- Python 3 with numpy, pytest and matplotlib, which `.ci/run` installs. scipy, which the nascam specification names, is
  imported by nothing yet, so it is not installed until the model needs it.

## Stability and start-up

The macro has no feedback amplifier and no self-biased block: the delay line is starved by legs gated from the
trim bits and the supply, and every other block is static or clocked logic. No stability or start-up row
applies. A design change that adds such a block needs that row.

## Simulation ledger

Core-minutes of each bench in the last `signoff run signoff/nascam.toml`, measured from its run folders by
`python3 scripts/ledger.py` (one ngspice run is one core). The search-errors row alone runs the trim command 60
times (30 samples at ss and at ff), each with three replica searches and one array run, so the whole sign-off
takes well over the 30 minutes that CI aims at: the last `.ci/run` took 71 minutes on 8 cores, with a 37-minute
`make search` run beside it. The aim is not met.

<!-- ledger: begin (written by scripts/ledger.py) -->
| bench | runs | core-minutes | longest run, minutes |
|---|---|---|---|
| array | 5 | 17 | 3.7 |
| macro | 5 | 61 | 12.7 |
| trim | 60 | 451 | 8.9 |
| all | | 529 | |
<!-- ledger: end -->

## Documents

- `docs/review.md`: the review table, with the bench, figure or test that covers each finding.
- `doc/design_review.rst`: the design review of the plan.
- `docs/notes/`: a short note for each design failure met on the way, with cause and fix. Their figures come
  from the block benches (`word`, `delay`, `slew`, `timer`, run by `signoff sim` on the schematic at the corners
  that each note names) and from exploratory decks while the block was designed; CI does not rerun them.
- `docs/records/`: records of runs too long for CI.
