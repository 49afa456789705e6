# Review table

One row for each finding of the design review of the plan (R1 to R13), of its second review (S1 to S3) and of
the review of the first build (V1 to V10), of the drawn word (W1 to W6) and of the margin model (M1), as `doc/design_review.rst` keeps them. Each row names what covers the
finding and its state at this commit. A figure named here is printed by the named bench in every run of
`signoff run signoff/nascam.toml` (or of `signoff/cam_word.toml` where named); the values of the last run are in
the README's results table, the datasheet and that run's `spec/values.csv`. The macro's figures are from the
schematic, with estimated wire loads; the drawn word's from its extracted netlist.

| finding | covered by | state |
|---|---|---|
| R1 SRST pulse from synthesised logic | `macro`: `spacing_srst_slen_ns`, `spacing_srst_lat_ns` (SRST falls before SLEN and LAT rise), and `errors` over five back-to-back searches; `timer` bench: SRST width | fixed: the timer is hand-written SPICE; run at every corner |
| R2 same-edge race of key and address | `macro`: FFFF then 0000, writes to words 3 and 4 back to back, `spacing_key_slen_ns`, every written bit checked at the end (in `errors`) | fixed: transparent capture latches closed by OPEN, WLEN in the last wordline gate |
| R3 threshold does not track V_pre | `array`: `dist_full_mv`, `dist_miss_mv` at every corner | fixed: REF is precharged like ML and discharged by a replica stack |
| R4 precharge level depends on history | `array`: the measured search holds words that missed and words that matched the search before (`vpre_min_mv`, `vpre_max_mv`, `vpre_spread_mv`); `macro`: first search after reset and 20 ns of precharge; `idle` bench after 240 ns at ff | fixed: PRE-gated bleed conducting through the precharge; run at every corner |
| R5 LAT falls late | `macro`: `spacing_latlow_prehigh_ns`; `timer` bench at code 7 | fixed at code 4 in the macro; code 7 is run by the timer bench only, not by a sign-off row |
| R6 trim code dead, reversed, unbounded | `delay` bench: codes 0 to 7 monotonic at every corner; `trim` and `held`: `code`, `replica_edge_done_ns` and the window of 2.6 ns | fixed: base leg plus 1-2-4 legs, code 0 fastest; the trim rejects codes outside the window |
| R7 outputs undefined after reset | `macro`: ADDR = 0 and HIT = 0 checked after reset, before any search (in `errors`); `logic`: reset test | fixed: `logic` bench, `unknown_outputs` of the Icarus reset test with MATCH unknown, on the RTL and the netlist (row `logic_reset`) |
| R8 edge order across library corners | `macro` spacings at every corner | fixed: as R1 |
| R9 macro bench run time | the simulation ledger in the README; `make search PATTERN=tests/cases/all_words.pattern` writes and searches all 16 words outside CI, record in `docs/records/all_words_tt.txt` | fixed: 10 cycles, four words written, twelve preset; the full record is at tt only |
| R10 ledger left out the mismatch runs | the simulation ledger in the README | the code pick is one replica search a sample; the ledger is measured over both configurations |
| R11 register clock energy | `macro`: `energy_pj` and `energy_logic_pj` | the logic is on its own supply in the macro bench; the energy row is not met (pending) |
| R12 edge to searchline | `macro`: `edge_slen_ns`, `edge_lat_ns` | SLEN rises from CLK through the timer alone; the 0.3 ns budget of the plan is missed at ss, while the search time meets its row |
| R13 offset budget | `model`: `sigma_precharge_mv`, `sigma_latch_mv`, `sigma_stack_mv`, `sigma_replica_mv` from block mismatch runs, `noise_mv`, and the rate from offsets alone (`ser_offset_log10`) and noise alone (`ser_noise_log10`) at every corner; `trim`: `errors` over 30 samples at ss and ff | open: on the lean word the latch's offset is 5.2 to 7.8 mV sigma; the rate after trim, of the worse of the clocked search and the first after an idle, is 10^-8.0 at ss, 10^-9.9 at sf and under 1e-13 elsewhere (model bench); 0 of 60 samples err (last run) |
| S1 writes never flip opposite data | `macro`: written words preset to their complement, search for the old data (5A3C), stored bits checked (in `errors`) | fixed |
| S2 margin judged at code 4 only | `held`: the code held at 1.08 and 1.32 V, -40 and 125 C at ss and ff, `margin_mv` the least of the held and the default code, rows `held_margin` and `held_errors` of `signoff/nascam.toml`; `trim`: the array at the trimmed code over the samples | fixed where both held rows are met in the last run (README results) |
| S3 offset budget used up by the precharge pair | `model`: `s3_sigma_mv` and `s3_distance_sigma` at the trimmed code, every corner | open at ss and sf: 21 to 30 mV, 6.9 sigma at tt, 4.6 at ss, 7.1 at ff, 5.0 at sf, 6.7 at fs against 6, in the worse of the two searches; the precharge pair (16 to 21 mV) and the compare stack (10 to 18 mV) set it (pending) |
| V1 energy 5.21 pJ with no split | `macro`: `energy_pj` beside `energy_logic_pj`, `energy_timer_pj`, `energy_delay_pj`, `energy_sl_pj`, `energy_word_pj` at every corner; `docs/notes/energy-second-cut.md` | open: three cuts recorded; 4.88 pJ at tt on the lean word in the last run; the energy row is not met (pending) |
| V2 slow LAT edge | `array`: `lat_rise_ns` at every corner; `delay` bench: `lat_rise_ns` into the real load | fixed: regenerating stage in the delay line |
| V3 sign-off cost | the README's ledger | fixed: one replica search a sample; the array ends once PRE rises after its last search |
| V4 own script for LU.b and wide-metal spacing | `signoff/pending` (`own_rule_scripts`) and the README's Tools | not built, by design: the sign-off's drc runs the kit's deck, which holds both rules |
| V5 ML to REF coupling | `scripts/coupling.py` on the word extracted by `signoff run signoff/cam_word.toml`; `word_margin` | drawn with a VSS shield between ML and REF; the drawn word is not yet in the macro (pending) |
| V6 budget lines under their floors | `macro` split as V1; the floors in `docs/notes/energy-second-cut.md` | as V1 |
| V7 verification budget | the README's ledger | measured over both configurations in the last run |
| V8 matching devices shrunk for energy | the ML and REF precharge pair and the latch input pair keep their sizes; `search_errors` over 30 samples at ss and ff; the `word` bench with 30 samples at ss, recorded in `docs/notes/mlsa-energy-cut.md` | fixed: the pair kept its sizes; with the stage-1 clamp (docs/notes/mlsa-stage1-clamp.md) none of the 60 samples of `search_errors` errs in the last run |
| V9 weak or windowed bleed | `array`: `vpre_spread_mv` at every corner (row `precharge_spread`); `wake` bench (row `wake_errors`) | fixed by another way (W1): every line is emptied after its decision, so the weak bleed only bounds the level over an idle |
| V10 HIT falls between two hits | `macro`: `t_hold_ns` beside `t_search_ns`; datasheet timing | documented: outputs may move from the hold time to the search time |
| W1 a long idle breaks the first search | `wake` bench from the operating point with PRE high at ss and ff, -40 and 125 C: `errors` (row `wake_errors`), `dist_full_mv`, `dist_miss_mv`; `array`: `vpre_spread_mv` (row `precharge_spread`); `macro`: `idle_ua` (row `idle_current`) | fixed on the schematic where the three rows are met in the last run: lines emptied by EMP after each decision, PMOS bleeds of about 0.2 uA, REF as heavy as ML with a four-stack replica |
| W2 no reserve on the energy floors | `macro`: `energy_pj` and `energy_<block>_pj` at every corner | open: the energy row is not met (pending) |
| W3 half-size REF precharge device | both precharge devices stay at 1/0.13 um; `model`: `sigma_precharge_mv`, `s3_distance_sigma`, `guard` at every corner; `idle` bench: `ml_ref_clocked_mv` | devices kept; S3 as its row above |
| W4 emptying pulse on the worst logic path | `timer` bench: `emp_rise_after_lat_low_ns`, `line_at_pre_rise_v`, PRE and OPEN edges; `flow`: `setup_slack_slow_ns` with the SDC's edges from this build; `late_write` bench at ss (row `late_write_errors`) | EMP starts after LAT falls and each word's path is cut by PRE's inverter; WLEN's start is held back for the write after a search at code 7 (docs/notes/logic-timer-edges-after-clamp.md); setup slack 0.074 ns at the slow Liberty and no error in `late_write` in the last run |
| W5 stale sense-amplifier budget | `array` on the extracted word (`word_errors`, `word_margin`); `macro`: `t_search_ns` | the present amplifier is kept and drawn by hand in one 29.9 um row; on its extracted netlist it decides right at every corner (`word_errors` 0), but its inner nets carry 2.4 to 3.0 fF and the word is not yet the macro's cell (pending) |
| W6 SRST does not clear MATCH at ss | `macro`: `clear_errors` and `match_clear_mv` when LAT rises, every corner (row `match_clear`) | fixed where the row is met in the last run: MATCH is cleared while SLEN is high and LAT low, with the hold cut while searching |
| M1 model starts every line from the level after an idle | `model`: `clocked_margin_error_mv` (row `model_margin_clocked`) and `margin_error_mv` (row `model_margin`) at every corner | fixed where both rows are met in the last run: each code's lines start where its clocked precharge ends, and the rate, S3 and the guard take the worse of both searches |
