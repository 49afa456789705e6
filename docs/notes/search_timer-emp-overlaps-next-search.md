# search_timer: EMP still high when the next search starts, at the slow codes

**Seen:** the model bench's timing deck runs two searches one period apart at every code. At ss, EMP falls
0.34 ns before PRE falls for the second search at code 0, 0.10 ns before it at code 4, and 0.05, 0.24 and
0.52 ns after it at codes 5, 6 and 7; at tt, ff, sf and fs it falls at least 0.65 ns before PRE at every code
(model bench in the `.ci/run` of 1fa62be, schematic). The array deck run at code 7 at ss with EMP probed
(outside CI) decides 10 lines wrong in its clocked search: the full-match ML of word 0 falls from 0.50 to
0.29 V within 0.5 ns of PRE's fall, a droop of 205 mV.

**Cause:** EMP rises after LAT falls and has no timed end: it falls only when OPEN clears DONE, through a
0.3 um pull-up of EMPB, about 2.3 ns after it rose at ss. Each word cuts its emptying path with PRE's own
inverter, which holds while PRE is high. When PRE falls for the next search that inverter opens the path again,
so a late EMP empties every ML and REF at the start of the evaluation. A late code moves EMP's rise, and so its
fall, later in the period.

**Fix:** not made yet; the circuits stay as they are in this change. The trim picks code 1 at every process,
and at codes 5 and 6 EMP falls before the pull-downs start. The clocked model reads the failure at code 7 (a
margin of 147 mV and a rate of 10^-0.07 at ss), and the open item is in `signoff/pending` (`emp_next_search`):
the timer needs an end of EMP before the next edge.
