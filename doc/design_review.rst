Design review of the nascam plan
================================

The plan was reviewed twice by reading it against the nascam specification. Each case below was worked
through the plan with concrete figures. The table keeps the failing case, its severity, the fix and the run
or test that covers it. Where a case is still open it also stands in ``signoff/pending``. The coverage of each
case at the current commit is kept in ``docs/review.md``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A reset pulse built from CLK in synthesised logic is zero wide or removed, so the sense amplifiers are
       never re-armed and every search repeats the first result.
     - high
     - ``search_timer`` is hand-written SPICE and orders PRE, SRST, SLEN and START, each step started by the
       previous one.
     - ``macro`` spacings ``spacing_srst_slen_ns`` and ``spacing_srst_lat_ns``
   * - R2
     - The old key drives the searchlines on the edge (FFFF then 0000), and back-to-back writes to adjacent
       words write the second word's data into the first.
     - high
     - Capture latches settle before the edge and hold until the operation ends; WLEN enters the last gate of
       each wordline.
     - ``macro`` runs FFFF then 0000 and writes words 3 and 4 back to back; ``spacing_key_slen_ns``; stored
       bits are checked
   * - R3
     - A threshold set by a device does not follow the precharge level, so at ff a single miss reads as a match.
     - high
     - The sense amplifier compares ML with REF, precharged alike and pulled down by a half-strength replica stack.
     - ``array`` ``dist_full_mv`` and ``dist_miss_mv`` at every corner
   * - R4
     - The precharge level depends on how long the line was precharged, so a line idle for long reads high.
     - high
     - A PRE-gated bleed device settles the level within the precharge phase.
     - ``array`` starts after two clocked cycles and measures words with either history (``vpre_min_mv``,
       ``vpre_max_mv``); ``macro`` searches after reset and after 30 ns of precharge
   * - R5
     - LAT falls as late as it rises, so it overlaps the next precharge or search edge.
     - medium
     - START low resets every delay stage; PRE rises only once LAT is seen low.
     - ``macro`` ``spacing_latlow_prehigh_ns``; ``timer`` bench at code 7
   * - R6
     - The trim code has a dead code, the wrong order and no upper bound.
     - medium
     - Always-on base leg with 1-2-4 legs, code 0 fastest; trim rejects codes outside the window; the replica
       carries the array's loads.
     - ``delay`` bench at codes 0 and 7; ``trim`` ``code`` and ``replica_done_ns``
   * - R7
     - After reset ADDR and HIT come from latches in an unknown state.
     - high
     - SRST is held during reset; a result-valid flop cleared by RST_N gates ADDR and HIT.
     - ``macro`` checks ADDR = 0 and HIT = 0 after reset, before any search
   * - R8
     - Edge order from synthesised logic differs 2.5 times between library corners.
     - high
     - As R1, at every corner.
     - ``macro`` spacings at every corner
   * - R9
     - The macro bench with every word written would take about 70 minutes a corner.
     - medium
     - At most 12 cycles: six words written, ten preset.
     - the simulation ledger in the README
   * - R10
     - The ledger left out the mismatch runs.
     - medium
     - Three-step trim bisection on a replica; the ledger is kept in core-minutes.
     - the simulation ledger in the README
   * - R11
     - The energy budget left out the registers' clock energy.
     - medium
     - Write inputs clocked only in a write, the key only in a search.
     - ``macro`` ``energy_pj`` beside ``array`` ``energy_core_pj``
   * - R12
     - Edge to searchline took 0.9 ns through clock buffer, flop and SLEN buffer.
     - medium
     - SLEN and START rise from CLK through the timer alone; the key is settled before the edge.
     - ``macro`` ``edge_slen_ns`` and ``edge_lat_ns``
   * - R13
     - The offset budget left out both precharge devices.
     - medium
     - The sensing budget counts them.
     - ``trim`` ``errors`` over 30 samples; the block mismatch runs of ``model`` and its rate from offsets and from noise apart

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Written words started from an undefined or already correct state, so a cell that cannot flip a stored
       1 at sf would pass every row.
     - high
     - The six written words are preset to the complement of their data, with bits flipping both ways; the
       bench searches the old data and checks every stored bit at the end.
     - ``macro`` ``errors`` (outputs and stored bits), search ``5A3C``
   * - S2
     - The margin row reads code 4, while parts run at the trimmed code, which may sit closer to the threshold.
     - high
     - The trim rejects codes whose replica margin is under 150 mV; the array runs at the trimmed code over
       the samples. The worst of both codes in ``array.margin_mv`` and the held code at the far supply and
       temperature are still open.
     - ``trim`` ``replica_margin_mv`` and ``margin_mv``
   * - S3
     - The 16 mV offset budget is spent by the precharge pair alone, so decisions are not 6 sigma.
     - high
     - Budget the precharge pair, latch pair, compare stack and REF replica together from block mismatch runs,
       and require 6 sigma from REF at the trimmed code. The model bench gives both figures; 6 sigma is not
       met, because the latch's offset is far above its input pair's.
     - ``model`` ``s3_sigma_mv`` and ``s3_distance_sigma``; ``trim`` ``errors`` over 30 samples

Review of the first build
-------------------------

The first build was read as netlists and waveforms and measured outside the sign-off (an energy split by block
at tt, the supply and temperature crossings of each process, the held trim code at the far ends), and the
revised plan was then reviewed by reading.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A search costs 5.21 pJ at tt against 3 pJ, and no bench prints where it goes.
     - high
     - Each block's energy is measured on its own supply; the cuts go where the energy is far above the CV^2
       of the nodes switched.
     - ``macro`` ``energy_pj`` and ``energy_<block>_pj`` at every corner
   * - V2
     - LAT rises over about 0.5 ns with a notch, so the 16 sense amplifiers fire at their own thresholds.
     - medium
     - A regenerating stage between the starved node and the LAT driver.
     - ``array`` ``lat_rise_ns`` at every corner (at most 0.1 ns at tt)
   * - V3
     - The sign-off costs 529 core-minutes, 451 of them in replica runs that repeat in every sample.
     - high
     - One replica search a sample gives every code's LAT and lines; the array stops once PRE rises after its
       last search.
     - the README's ledger
   * - V4
     - The specification asks for a script of the project's own for LU.b and the wide-metal spacing rules.
     - low
     - None built: the sign-off's drc runs the kit's deck, which holds both rules.
     - ``signoff/pending`` and the README say so
   * - V5
     - REF drawn beside ML couples its fall into a floating full-match line (about 50 mV at ff).
     - high
     - A VSS shield track between ML and REF; extracted coupling under 1 fF.
     - ``scripts/coupling.py`` on the extracted word; ``word_margin``
   * - V6
     - Six lines of the first energy budget were under the CV^2 of the nodes they switch.
     - medium
     - The budget gives each part's floor.
     - as V1
   * - V7
     - The verification budget was under the measured runs.
     - medium
     - Budget from measured runs, capped at 360 core-minutes.
     - the README's ledger
   * - V8
     - Halving the matching-critical devices for energy spends the offset budget.
     - high
     - The ML and REF precharge pair and the latch input pair keep their sizes.
     - ``search_errors`` over 30 samples at ss and ff; the word bench with 30 samples at ss
   * - V9
     - A weak or windowed bleed brings back the history dependence of R4.
     - high
     - The bleed conducts through the precharge phase.
     - ``array`` ``vpre_spread_mv`` at every corner; the ``idle`` bench at ff
   * - V10
     - HIT falls to 0 between two hits, from 0.73 to 1.64 ns after the edge.
     - low
     - The datasheet gives the output hold and valid times.
     - ``macro`` ``t_hold_ns`` beside ``t_search_ns``

Review of the drawn word
------------------------

The build with the drawn word was read as netlists, notes and the pending list, the macro was run outside the
sign-off on a search pattern the project does not hold, and the revision of the word (lines emptied after each
decision, a weak bleed, the sense amplifier drawn by hand) was reviewed by reading, with its numbers recomputed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With no bleed a long idle breaks the first search: at ss, -40 C the lines creep 46 mV a decade to about
       0.72 V and a full match reads as a miss; at ff, 125 C the leaking stacks hold ML 60 to 95 mV under REF.
     - high
     - Every ML and REF is emptied by EMP after each decision; a weak bleed, equal on ML and REF, bounds the
       level over any idle.
     - ``wake`` bench from the operating point with PRE high (``wake_errors`` at ss and ff, -40 and 125 C);
       ``array`` ``vpre_spread_mv`` (``precharge_spread``); ``macro`` ``idle_ua`` (``idle_current``)
   * - W2
     - The first energy table had no reserve on its own floors.
     - medium
     - The table carries a floor column; the timer and logic budgets sit at their floors.
     - ``macro`` ``energy_<block>_pj`` at every corner
   * - W3
     - A half-size REF precharge device breaks the six-sigma distance at ss.
     - high
     - Both precharge devices stay at 1/0.13 um; REF carries ML's capacitance so that its level follows ML's;
       the model's guard stays 3 codes at ss until block mismatch runs show less.
     - ``model`` ``s3_sigma_mv``, ``s3_distance_sigma`` and ``guard`` at every corner; ``idle`` bench
       ``ml_ref_clocked_mv``
   * - W4
     - An emptying pulse ahead of PRE moves OPEN onto the write-after-search path, which has 15 ps of slack.
     - high
     - EMP rises after LAT's fall with no timed end, and each word cuts its emptying path with PRE's own
       inverter; PRE's return path is unchanged. WLEN's start is held back so that the path has its slack.
     - ``timer`` bench: EMP's rise after LAT and the emptied line; ``flow`` setup slack; ``late_write`` at ss
   * - W5
     - The sense amplifier's budget took 0.4 ns from LAT to MATCH at ss; the schematic takes 0.77 to 0.83 ns.
     - high
     - The present amplifier is kept and drawn by hand in one row of the cells' height; the search-time
       budget takes its measured delay.
     - ``array`` on the extracted word (``word_errors``, ``word_margin``); ``macro`` ``t_search_ns``
   * - W6
     - SRST's self-timed pulse dips a set MATCH only to 0.47 V at ss, -40 C, and the hold device restores it.
     - medium
     - MATCH is cleared while SLEN is high and LAT low, with the hold device cut while searching.
     - ``macro`` ``clear_errors`` (``match_clear``) at every corner

Review of the margin model
--------------------------

The model bench's figures were compared with the array's clocked search at every corner and code.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Every line starts from the level after an idle: 48 mV optimistic at ss, trimmed code, against the
       clocked search.
     - high
     - Each code's lines start where its clocked precharge ends; the rate takes the worse of both searches.
     - ``model_margin_clocked``, ``model_margin``
