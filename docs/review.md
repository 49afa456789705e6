# Review table

One row for each finding of the design review of the plan (R1 to R13) and of its second review (S1 to S3).
Each row names what covers the finding and its state at this commit. A figure named here is printed by the
named bench in every run of `signoff run signoff/nascam.toml`; the values of the last run are in the README's
results table and in that run's `spec/values.csv`. Every figure is from the schematic, with estimated wire loads.

| finding | covered by | state |
|---|---|---|
| R1 SRST pulse from synthesised logic | `macro`: `spacing_srst_slen_ns`, `spacing_srst_lat_ns` (SRST falls before SLEN and LAT rise), and `errors` over five back-to-back searches; `timer` bench: SRST width | fixed: the timer is hand-written SPICE; run at every corner |
| R2 same-edge race of key and address | `macro`: FFFF then 0000, writes to words 3 and 4 back to back, `spacing_key_slen_ns`, every written bit checked at the end (in `errors`) | fixed: transparent capture latches closed by OPEN, WLEN in the last wordline gate |
| R3 threshold does not track V_pre | `array`: `dist_full_mv`, `dist_miss_mv` at every corner | fixed: REF is precharged like ML and discharged by a replica stack |
| R4 precharge level depends on history | `array`: the measured searches hold words that missed and words that matched the search before (`vpre_min_mv`, `vpre_max_mv`); `macro`: first search after reset and 30 ns of precharge | fixed: PRE-gated bleed; run at every corner |
| R5 LAT falls late | `macro`: `spacing_latlow_prehigh_ns`; `timer` bench at code 7 | fixed at code 4 in the macro; code 7 is run by the timer bench only, not by a sign-off row |
| R6 trim code dead, reversed, unbounded | `delay` bench: codes 0 to 7 monotonic at every corner; `trim`: `code`, `replica_edge_done_ns` and the window of 2.6 ns | fixed: base leg plus 1-2-4 legs, code 0 fastest; the trim rejects codes outside the window |
| R7 outputs undefined after reset | `macro`: ADDR = 0 and HIT = 0 checked after reset, before any search (in `errors`) | fixed in the macro; the Icarus reset test with MATCH as X is not built yet (pending) |
| R8 edge order across library corners | `macro` spacings at every corner | fixed: as R1 |
| R9 macro bench run time | the simulation ledger in the README; `make search PATTERN=tests/cases/all_words.pattern` writes and searches all 16 words outside CI, record in `docs/records/all_words_tt.txt` | fixed: 12 cycles, six words written, ten preset; the full record is at tt only |
| R10 ledger left out the mismatch runs | the simulation ledger in the README | the trim bisection runs on a one-word replica; the ledger is measured |
| R11 register clock energy | `macro`: `energy_pj`; `array`: `energy_core_pj` (the core alone, six words matching) | the split into supply branches is only core against macro; the energy row is not met (pending) |
| R12 edge to searchline | `macro`: `edge_slen_ns`, `edge_lat_ns` | SLEN rises from CLK through the timer alone; the 0.3 ns budget of the plan is missed at ss, while the search time meets its row |
| R13 offset budget | `trim`: `errors` over 30 samples at ss and ff | the sigma budget from block mismatch runs belongs to the model, not built yet (pending) |
| S1 writes never flip opposite data | `macro`: written words preset to their complement, search for the old data (5A3C), stored bits checked (in `errors`) | fixed |
| S2 margin judged at code 4 only | `trim`: the replica rejects codes under 150 mV of margin or 100 mV from REF; `margin_mv` of the array at the trimmed code over the samples | in part: `array.margin_mv` is still read at code 4 alone, and the held code is run at the corner's own supply and temperature only (pending) |
| S3 offset budget used up by the precharge pair | `trim`: `errors` over 30 samples | open: no block mismatch run or 6-sigma figure yet (pending) |
