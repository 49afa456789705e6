# nascam

nascam is a 16-word by 16-bit binary content-addressable memory macro on IHP SG13G2. On each search edge it
compares a 16-bit key with all 16 stored words at once and returns the 4-bit address of the highest-index
matching word (ADDR) and a hit flag (HIT). It serves as a tag lookup beside a processor or an inference
accelerator, and is specified to answer within 4 ns at 3 pJ or less a search.

The energy is set by a reduced-swing matchline. An NMOS precharge device lifts each matchline only to about
VDD - VTHN (about 0.5 V at the slow corner, 1.08 V and -40 C) instead of the rail. After every decision the
timer's EMP pulse empties each matchline and reference line, so every line starts its precharge from low
whatever its history, and a weak bleed of about 0.2 uA a line bounds the level while the clock is stopped.
Each line is compared with a reference line of its own, as heavy as the matchline, precharged the same way and
pulled down by a replica of four compare stacks in series, by a double-tail latch fired by LAT. LAT comes from a current-starved delay line with a 3-bit trim code
and a regenerating output stage. The cells are NOR-type 10T SRAM CAM cells, the searchlines are driven by
complementary inverter chains, and a hand-written timer orders each cycle from the clock's rising edge. The
capture latches, write decoder, bitline drivers and the 16-to-4 priority encoder are SystemVerilog, synthesised
onto sg13g2_stdcell. Every circuit runs at transistor level in ngspice, with the logic as its synthesised
standard-cell netlist.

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

Each row of the nascam specification's sign-off and of the project's own configurations, worst over the
corners that the row names, from the runs of `signoff run signoff/nascam.toml` and
`signoff run signoff/cam_word.toml` that `.ci/run` made on a clean clone of commit 1fa62be. "schematic" means
the hand-written circuits with estimated wire loads; "extracted" means the drawn word, extracted by the
sign-off. The table is written by `python3 scripts/results.py` from those runs' `spec/values.csv`.

<!-- results: begin (written by scripts/results.py) -->
| row | limit | worst | at | from | run | state |
|---|---|---|---|---|---|---|
| function_typical | <= 0  | 0  | tt | schematic | `signoff run signoff/nascam.toml`, bench `macro` | met |
| function | <= 0  | 0  | tt | schematic | `signoff run signoff/nascam.toml`, bench `macro` | met |
| search_time | <= 4 ns | 2.909 ns | ss | schematic | `signoff run signoff/nascam.toml`, bench `macro` | met |
| energy | <= 3 pJ | 4.881 pJ | tt | schematic | `signoff run signoff/nascam.toml`, bench `macro` | missed, pending |
| ml_margin | >= 150 mV | 365.2 mV | sf | schematic | `signoff run signoff/nascam.toml`, bench `array` | met |
| ml_droop | <= 40 mV | 0.002953 mV | ff | schematic | `signoff run signoff/nascam.toml`, bench `array` | met |
| search_errors | <= 0  | 0  | ss sample 1 | schematic | `signoff run signoff/nascam.toml`, bench `trim` | met |
| model_margin | <= 30 mV | 23.08 mV | ff | schematic | `signoff run signoff/nascam.toml`, bench `model` | met |
| search_time_stretch | <= 2.5 ns | 2.909 ns | ss | schematic | `signoff run signoff/nascam.toml`, bench `macro` | missed (stretch) |
| model_ser_stretch | <= -9  | -8.009  | ss | schematic | `signoff run signoff/nascam.toml`, bench `model` | missed (stretch) |
| logic_bench | <= 0  | 0  | tt | schematic | `signoff run signoff/nascam.toml`, bench `logic` | met |
| logic_reset | <= 0  | 0  | tt | schematic | `signoff run signoff/nascam.toml`, bench `logic` | met |
| flow_setup_slow | >= 0 ns | 0.0735 ns | tt | schematic | `signoff run signoff/nascam.toml`, bench `flow` | met |
| flow_hold_slow | >= 0 ns | 0.3824 ns | tt | schematic | `signoff run signoff/nascam.toml`, bench `flow` | met |
| flow_setup_fast | >= 0 ns | 0.5634 ns | tt | schematic | `signoff run signoff/nascam.toml`, bench `flow` | met |
| flow_hold_fast | >= 0 ns | 0.1564 ns | tt | schematic | `signoff run signoff/nascam.toml`, bench `flow` | met |
| flow_routing | <= 0  | 0  | tt | schematic | `signoff run signoff/nascam.toml`, bench `flow` | met |
| model_margin_clocked | <= 30 mV | 23.08 mV | ff | schematic | `signoff run signoff/nascam.toml`, bench `model` | met |
| held_margin | >= 150 mV | 288.6 mV | ff temp=125 vdd=1.08 | schematic | `signoff run signoff/nascam.toml`, bench `held` | met |
| held_errors | <= 0  | 0  | ss temp=-40 vdd=1.08 | schematic | `signoff run signoff/nascam.toml`, bench `held` | met |
| precharge_spread | <= 5 mV | 0.2227 mV | sf | schematic | `signoff run signoff/nascam.toml`, bench `array` | met |
| idle_current | <= 10 uA | 7.125 uA | tt | schematic | `signoff run signoff/nascam.toml`, bench `macro` | met |
| wake_errors | <= 0  | 0  | ss temp=-40 | schematic | `signoff run signoff/nascam.toml`, bench `wake` | met |
| late_write_errors | <= 0  | 0  | ss | schematic | `signoff run signoff/nascam.toml`, bench `late_write` | met |
| match_clear | <= 0  | 0  | tt | schematic | `signoff run signoff/nascam.toml`, bench `macro` | met |
| word_margin | >= 150 mV | 202.7 mV | sf | extracted | `signoff run signoff/cam_word.toml`, bench `array` | met |
| word_errors | <= 0  | 0  | tt | extracted | `signoff run signoff/cam_word.toml`, bench `array` | met |
<!-- results: end -->

The rows of the whole macro are read on the schematic. The word is now lean: every matchline and reference
line is emptied by the timer's EMP after each decision, through a path that each word cuts with PRE's own
inverter, and a 0.15/3 um PMOS bleed of about 0.2 uA a line bounds the level while the clock is stopped.
The precharge levels of lines with different histories lie within 0.22 mV of each other at every corner
(`precharge_spread`), the first search after an idle of any length decides every word right at ss and ff,
cold and hot (`wake_errors`), and the macro draws 7.1 uA with its clock stopped at tt (66 uA with the old
2 uA bleeds). MATCH is now cleared while SLEN is high and LAT still low, so a set MATCH falls at every corner
(`match_clear`); and WLEN's start is held back, so that a write after a search at trim code 7 has its setup
slack (`flow_setup_slow`, `late_write_errors`). `docs/notes/` holds a note for each step that failed on the way.

The word is drawn by hand (`layout/cam_word.py`: every device of the sense amplifier at written coordinates in
one 29.9 um row of the cells' height, wires point to point), with zero DRC errors and an LVS match, and its
extracted netlist decides every search right at every corner in its own configuration, at code 4
(`word_errors`, `word_margin`). It is not yet the macro's cell. The searchlines lift its matchlines 71 to 98 mV
and not REF, which leaves single misses close to REF, and with the drawn word in the macro at the trimmed code 1
a full match can be read as a miss at ss and fs, while the full-match minus single-miss margin is under the
specification's 150 mV at every corner but tt. No bench of the project runs that case yet, and the trimmed codes
are the schematic's, none picked on the drawn word. On the drawn word a search also costs more energy and takes
longer than the schematic's figures above, and its inner nets carry 2.4 to 3.0 fF against the 2 fF aimed at.
`signoff/pending` gives each of these, with the energy row, whose best figure is the one above. The pending list,
which CI prints, gives every open item with its reason. The datasheet (`docs/datasheet.md`) gives the figures
of every corner, the held trim codes, the wake bench and the energy split from the same run.

## Energy

Energy of the search with one word matching, over one period from its edge, with each block on its own supply
source (macro bench, schematic, same run). The five parts add up to the whole.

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

Three cuts (sense amplifier, delay line, timer) took the first build's 5.21 pJ at tt down to 4.67 pJ;
`docs/notes/energy-second-cut.md` gives them and the analysis of why sizing alone does not reach 3 pJ. The lean
word moved the figure to the one above: the weak bleeds saved the old bleeds' 0.27 pJ, but emptying both lines
of every word, REF as heavy as ML and the EMP net took about as much back (words 1.97 pJ, timer 1.06 pJ at tt).

![Matchlines at tt](docs/plots/matchlines_tt.png)

Array bench at tt (schematic, from the same run): word 0 misses the set-up search and matches the measured one
in full, word 2 matches the set-up search and misses the measured one in its last bit, and word 0's REF, which
LAT compares with its matchline.

![One search at tt](docs/plots/search_tt.png)

Macro bench at tt (schematic, from the same run): the search for 25C3, where only word 0 matches. The plots
are drawn by `python3 scripts/plots.py` from that run's waveforms.

![The drawn word](docs/plots/cam_word_layout.png)

The drawn word, 16 cells on one matchline and the sense amplifier to their right, written by
`python3 layout/plot.py` from the GDS that `layout/cam_word.py` draws.

## Margin model

`model/margin.py` predicts the full-match and single-miss matchlines and REF at every code's LAT, and the search
error rate, from block parameters. Each line starts from its precharge level and PRE's step, and falls by its
pull-down current into its capacitance (C dV/dt = -I(V, V_G(t)), with the searchline's or replica gate's real
edge). The rate counts the offsets of the precharge pair, latch, compare stack and replica, and the latch's input
noise.

The model describes two searches. The clocked search follows another search at the 5 ns period, so EMP has
emptied every line and each line starts where PRE's high phase at that code leaves it (520 mV at ss, code 1).
The first search after an idle starts from the level at which the weak bleed holds a line with PRE high (626 mV
at ss). The margins against the code are the clocked search's, and the search error rate, S3's distance and the
guard are those of the worse of the two searches.

The model bench (`model/bench.py`, bench `model`) simulates the blocks at each corner in small decks: word,
stack and replica currents, both capacitances, two searches one period apart at every code from the timer, delay
line and searchline drivers with the core's loads, a full-match word replayed through both, 16 fixed-seed
mismatch copies of each block, and `.noise` of the latch while it integrates (an estimate, since ngspice has no
periodic noise analysis). It compares the clocked search with the array bench's deck at the trimmed code and at
code 4 (row `model_margin_clocked`), and the first search after an idle with the trim replica's search after
reset over the codes that the trim can pick. The row `model_margin` takes the worse of the two.

In the sign-off run named above (schematic), the clocked model is within 11.9 to 23.1 mV of the array and
optimistic at every corner, mostly in the single miss's distance below REF, and the first search is within 4.8
to 10.0 mV of the replica (limit 30 mV). The precharge pair's offset is measured at the operating point with PRE
held high and used for both searches. The latch's input offset is 5.2 to 7.8 mV sigma with a mean of 2.8 to
3.3 mV (`docs/notes/model-latch-window.md`). The predicted search error rate after trim is 10^-8.0 at ss,
10^-9.9 at sf and 10^-13.1 to 10^-15.7 elsewhere, so the stretch row (1e-9) is missed at ss. The model's guard
G is 2 codes at ss, 1 at sf and 0 elsewhere, and the trim's fixed guard of one code falls short of it at ss
(`signoff/pending`, trim_guard). S3's distance is 4.6 sigma at ss and 5.0 at sf, under the 6 asked for, and the
precharge pair (16 to 21 mV) and the compare stack (10 to 18 mV) set it (`signoff/pending`, review_s3). At ss
EMP is still high when PRE falls for the next search at codes 5 to 7, and the clocked model reads a failing
search at code 7 (`signoff/pending`, emp_next_search). The datasheet gives every figure, and
`docs/notes/model-replica-chain.md` and `docs/notes/model-clocked-precharge.md` the corrections the model needed.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | one supply, 1.08 to 1.32 V |
| CLK | in | a rising edge starts a cycle; 5 ns period; only the rising edge is used |
| RST_N | in | low: every sense amplifier cleared, ADDR = 0 and HIT = 0, no search or write |
| SEARCH, WE | in | set up before the rising edge; SEARCH makes it a search, WE writes DIN into word WADDR; WE wins |
| KEY[15:0], DIN[15:0], WADDR[3:0] | in | set up before the rising edge, held until the capture latches close after it |
| TRIM[2:0] | in | static sense-delay code, 0 fastest, 7 slowest, 4 by default; code 7 is not for back-to-back searches at ss (`signoff/pending`, emp_next_search) |
| ADDR[3:0], HIT | out | valid at most 4 ns after the search edge, held until the next search edge |

## Commands

Simulate the whole macro at the typical corner and print each search's key, ADDR, HIT and time:

    make search                                   # the macro bench's own pattern
    make search PATTERN=tests/cases/short.pattern # any pattern file

`tests/cases/all_words.pattern` writes all 16 words over their complements and searches each; its last
record is in `docs/records/all_words_tt.txt`. A pattern file holds one operation a line (`preset WORD HEX`,
`write WORD HEX`, `search HEX`, `idle`) after optional `period NS` and `trim CODE` lines; a malformed file is
rejected with the line that is wrong.

Draw the word (`build/layout/cam_word.gds`) and its schematic for LVS, run every block bench at the other ends
of supply and temperature (record in `docs/records/crossings.md`), and run the tests, which run pytest and then
`signoff run` on every configuration in `signoff/`:

    make layout
    make crossings
    make test

Run the logic's own checks outside the sign-off (folders `build/logic` and `build/flow`):

    make logic
    make flow

## Logic verification

The logic has two command benches in `signoff/nascam.toml`, `logic` and `flow`, which take no process corner.
Both read `build/nascam_logic.v`, the netlist that the macro simulates, and refuse it when it is older than the
RTL or the synthesis script.

- `logic` compiles two testbenches (`benches/logic/`) in Icarus Verilog with the kit's cell models, once on the
  RTL and once on the synthesised netlist. The self-checking bench compares every output with a reference model:
  the highest-index match found by a search from the top, the capture latches, the write decoder, the bitlines
  and the result-valid flop. It drives all 65,536 MATCH patterns before and after the first search, writes to
  every address, asks for a write and a search together, resets during an operation and runs 2,000 random
  cycles, and moves the inputs while the latches are closed, with 361,408 checks a view. The reset test leaves
  every input unknown at power-up and MATCH unknown until the first search. It counts SEARCHQ, WEQ, WL, ADDR
  and HIT bits that are unknown from reset on, and BL, BLB and KEYQ bits still unknown after the first write
  and search, which are the first to open their latches. `failures` and `unknown_outputs` sum both views.
- `flow` places and routes the netlist with the stock OpenROAD flow (platform ihp-sg13g2, `CORNERS = slow fast`)
  in a run folder of its own, from `benches/flow/config.mk`. OPEN gets no clock tree, because the timer drives
  the latch gates directly. The routed block is then timed at each kit Liberty corner alone, with the flow's
  extracted parasitics, a 5% derate and the timer edges measured at that corner's supply and temperature
  (`rtl/nascam_logic.sdc`, whose comments give each constraint's reason). The flow itself repairs against the
  envelope of both corners' edges.

The figures of both benches stand in the results table above, from the last sign-off run. The worst setup
path at the slow corner is a write after a search at trim code 7: OPEN reopens the write latches late in the
cycle, and the new address must reach the wordline gates before WLEN rises after the next edge. The timer
holds WLEN's start back for it, and the SDC's comments give the timer edges it assumes, measured with the
timer bench on this build (`docs/notes/logic-timer-edges-after-clamp.md`). The kit has no Liberty at the
macro's slow corner (ss, 1.08 V, -40 C), where that path cannot be timed, so the `late_write` bench simulates
it there at transistor level: word 3 written, searched at code 7, then word 4 written and searched, with both
words' stored bits checked (row `late_write_errors`). The planted fault `encoder_y0_term` must make the logic
bench fail.

## Tools

The project needs:
- `signoff`, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Its drc check runs
  the kit's KLayout deck, whose latch-up and maximal rules hold LU.b and the wide-metal spacing rules; the
  nascam specification also asks for a script of the project's own that measures those two rules, and none is
  built, since the project writes no check of what signoff checks. `signoff/pending` says so too.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (PSP models through OSDI).
- Yosys with read_slang built in, and KLayout's Python module in `$PYTHON_EXE` for the layout script.
- Icarus Verilog (`iverilog -g2012`), OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` for the logic's
  benches.
- Python 3 with numpy, pytest and matplotlib, which `.ci/run` installs. The margin model needs numpy alone (its
  Gaussian tail comes from the standard library's erfc), so scipy, which the nascam specification names, is not
  installed.

## Stability and start-up

The macro has no feedback amplifier and no self-biased block: the delay line is starved by legs gated from the
trim bits and the supply, its regenerating stage is reset by START before every search, and every other block
is static or clocked logic. No stability or start-up row applies. A design change that adds such a block needs
that row.

## Simulation ledger

Core-minutes of each check and bench in the `signoff run` of both configurations named under Results, measured from their run
folders by `python3 scripts/ledger.py` (one tool run is one core). The trim procedure picks the code of each
mismatch sample from one replica search and then runs the array; its 60 runs are still the largest part, at
2.0 core-minutes a sample. The model bench comes next: it runs two searches at every code and the array at two
codes at each corner. The whole stays within the 360 core-minutes that the architecture budgets, but not
within its aim of 240 nor within CI's 120 minutes on a two-core machine; a looser simulator tolerance would halve it and was tried and not
kept, since it made runs fail and moved figures that rows judge (`docs/notes/benches-reltol.md`).

<!-- ledger: begin (written by scripts/ledger.py) -->
| configuration and check | runs | core-minutes | longest run, minutes |
|---|---|---|---|
| nascam faults | 17 | 8.6 | 1.5 |
| nascam array | 10 | 7.0 | 1.5 |
| nascam flow | 1 | 1.8 | 1.8 |
| nascam held | 8 | 27.4 | 3.7 |
| nascam late_write | 2 | 5.5 | 5.5 |
| nascam logic | 1 | 0.0 | 0.0 |
| nascam macro | 10 | 43.6 | 8.9 |
| nascam model | 5 | 31.8 | 6.6 |
| nascam trim | 60 | 118.2 | 2.2 |
| nascam wake | 8 | 7.2 | 2.2 |
| cam_word cells | 8 | 0.0 | 0.0 |
| cam_word drc | 3 | 0.2 | 0.1 |
| cam_word faults | 3 | 0.0 | 0.0 |
| cam_word array | 10 | 7.1 | 1.5 |
| all | | 258 | |

The two runs took 258 core-minutes. On a machine with two cores they would take at least 129 minutes, over CI's 120-minute limit.
<!-- ledger: end -->

## Documents

- `docs/datasheet.md`: the datasheet, with every corner's figures from the last run.
- `docs/review.md`: the review table, with the bench, figure or test that covers each finding.
- `doc/design_review.rst`: the design reviews of the plan and of the first build, where the nascam
  specification puts them.
- `docs/notes/`: a short note for each design failure met on the way, with cause and fix. Their figures come
  from the block benches (`word`, `idle`, `delay`, `slew`, `timer`, run by `signoff sim` on the schematic at the
  corners that each note names), from the drawn word's benches, and from exploratory decks while the block was
  designed; CI does not rerun them.
- `docs/records/`: records of runs too long for CI.
