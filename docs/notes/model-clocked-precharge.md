# Model: every line started from the level after an idle

**Seen:** the model bench compared the model only with the trim replica's one search after reset, and agreed
within 5 to 10 mV at every corner. Against the array's second search, which follows another search at the
5 ns period, the same model was 51 mV optimistic at ss and code 1 (346.0 against 294.7 mV) and 72 mV at code 4
(464.7 against 393.2 mV), over the 30 mV of the model row (`signoff sim signoff/nascam.toml model --corner ss`,
schematic, with the array runs added to the bench).

**Cause:** the model took each line's precharge level from the operating point of a word with PRE held high,
626 mV at ss, which is where the weak bleed holds a line after a long idle. In clocked operation EMP empties
every ML and REF after each decision, and PRE's next high phase ends before the NMOS precharge has settled, at
about 500 mV at ss. A line that starts lower keeps less margin at LAT, so the model's margin, its error rate,
S3's distances and the guard were all optimistic for every ordinary search. The replica's search starts from
the same operating point as the model, so that comparison could not show it.

**Fix:** the timing deck runs two searches one period apart at every code, and the model bench replays PRE,
EMP and the searchline of each code's second search on a full-match word that starts emptied, so that each
code's line starts where its own clocked precharge ends. The first search after an idle is kept from the
operating point. The margin row now judges both searches (the clocked one against the array at the trimmed and
the default code, the first one against the replica), and the error rate, S3's distance and the guard take the
worse of the two. In the `.ci/run` of 1fa62be (model bench, schematic) the model gave 306.6 and 400.4 mV at ss
against the array's 294.7 and 393.2 mV, and the clocked search lay within 11.9 to 23.1 mV of the array at every
corner, still optimistic, mostly in the single miss's distance below REF. The rate after trim at ss became
10^-8.0 (10^-9.8 before) and the guard 2 codes (1 before).

The clocked replay also showed that at ss, codes 5 to 7, EMP is still high when PRE falls for the next search,
so each word's emptying path drains its lines during that search (`search_timer-emp-overlaps-next-search.md`).
