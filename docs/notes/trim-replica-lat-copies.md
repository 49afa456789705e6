# trim: one replica search for every code

The code pick ran three or four replica searches a sample (bisection), each about 1.1 core-minutes, and they
were the same in all 30 samples of a corner: 451 of the 529 core-minutes of the first sign-off.

The replica now holds a word that matches in full and a word that misses in its last bit, and eight copies of
the delay line, one a code, started from the timer's START through one buffer and loaded by the LAT wire
alone. The timer runs on the loaded line at code 7, so every code's LAT falls inside one evaluation, and the
lines are read at each code's LAT (`measure.replica_figures`). Each copy's LAT is moved by the delay that the
16 sense amplifiers add, taken from the loaded line and the code-7 copy.

What failed first: with the first delay line, whose LAT driver sat on the slow starved node, that shift was not
the same for every code. At tt (trim bench, schematic) the copies put code 3's LAT 1.075 ns after the edge,
where the earlier replica, whose timer ran at code 3 itself, measured 1.169 ns: the load slowed the output more
on a slower ramp.

Fix: the delay line's regenerating stage (see delay_line-lat-load.md) makes the load's delay independent of
the code. Replica decks run with the timer at codes 7, 3 and 0 at tt (27 C, 1.2 V, mismatch-free models)
put the estimated LAT of code 3 at 0.825 ns against 0.819 ns measured, and of code 0 at 0.748 against
0.741 ns. The replica also stops once PRE rises after its search; it takes about 0.5 core-minutes.
