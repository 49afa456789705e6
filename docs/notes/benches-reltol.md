# Sign-off benches: a looser simulator tolerance, tried and not kept

**Seen:** the sign-off needs about 263 core-minutes by the README's ledger, where CI allows about 200 on two
cores, and the drawn words will make the macro runs slower still. The macro bench is its longest run: on
commit 7e638b4, `signoff sim signoff/nascam.toml macro --corner tt` took 13.6 core-minutes and `--corner ss`
11.6; the trim step took 2.4 core-minutes a sample at tt and 2.3 at ss (`signoff sim ... trim --samples 2`).

**Cause:** nearly all of a run's time goes into evaluating the PSP devices at each Newton iteration. In the trim
step's array deck (tt sample 1, commit 7e638b4, rerun by hand with `rusage all`) the matrix load took 82 of the
89 seconds of analysis, over 3,389 iterations. The sign-off's `reltol=1e-4` asks for about twice the
iterations and time points of ngspice's default of 1e-3: the same deck at 1e-3 took 1,550 iterations and 292
time points in place of 3,389 and 639, and at 3e-4 2,286 and 439. A longer largest step does not help at
1e-4: 1 ns in place of 100 ps gave 616 time points in place of 639 and 3,339 iterations.

**Tried:** `reltol=1e-3` in the configuration's options on commit 0805820, each bench by `signoff sim
signoff/nascam.toml BENCH --corner tt` and `--corner ss` against the same on commit 7e638b4 (for the macro,
against commit 0805820, so that both runs have four writes).
- Time: the macro took 6.5 core-minutes at tt and at ss (-47 and -41%), the trim step 1.4 a sample at tt
  (-41%), the held bench 2.3 in place of 4.1 at ss and 2.2 in place of 3.5 at tt (1.08 V, -40 C), the array
  bench 1.1 in place of 1.45 at tt and 0.9 in place of 1.6 at ss.
- Figures that moved little: array margin 464.0 to 458.6 mV at tt and 397.1 to 392.2 at ss, droop -1.11 to
  -0.13 mV and -2.56 to -2.22; held margin 307.9 to 304.0 mV at ss, 330.7 to 327.2 at tt; macro search time
  1.802 to 1.821 ns at tt and 2.863 to 2.884 at ss, energy 4.476 to 4.465 pJ and 3.338 to 3.347, every
  timer edge 5 to 23 ps later (the macro runs with four writes at both tolerances, commit 0805820).
- Figures that moved much: the model's margin_error_mv went from 13.76 to 5.50 at tt and from 11.97 to 7.74 at
  ss, about half of its margin to the 30 mV limit. The macro's output hold time at ss went from 1.047 to
  1.112 ns and its key-to-SLEN spacing from 1.581 to 1.532 ns.
- Runs that failed: the trim step's array at ss sample 1 stopped with "Timestep too small" at 11.77 ns, and the
  macro at fs (1.08 V, -40 C) at 41.47 ns, both with trouble at node xb_clk.net1, the bench's clock buffer.
  At `reltol=3e-4` ss sample 1's array ran, but made 1 wrong decision where 1e-4 makes 2 (array deck rerun by
  hand). The error count of a marginal latch decision follows the tolerance.

**Decision:** the sign-off keeps `reltol=1e-4`. A looser tolerance voids runs at corners and samples that the
sign-off cannot do without, and moves the search-errors and model-margin figures by more than a few percent of
their margins. The macro bench's pattern was shortened instead (words 2 and 11 preset with the multiple
match's data rather than written): at 1e-4 it took 12.3 core-minutes at tt and 11.0 at ss (commit 0805820,
on a machine shared with other runs), and every figure stayed within 0.2% of the six-write pattern's.
