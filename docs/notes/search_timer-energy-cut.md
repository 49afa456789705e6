# search_timer: energy cut (schematic)

Figures from `timer` (`signoff sim signoff/nascam.toml timer --corner CORNER`): `energy_fj` is the timer's own
supply over one 5 ns period from the first search's edge (code 4), unless named.

## The bench's loads
The bench lumped 80 fF on PRE, 50 on SRST, 57 on SLEN (with one searchline driver), 60 on LAT and 60 on OPEN.
It now carries the loads as the core gives them: the 16 sense amplifiers on PRE, SRST, LAT and SLEN, the 16
searchline drivers on SLEN, the core's 16 fF control wires, and on OPEN the two operation latches, the two
AND gates that open the key and write latches, and 20 fF of wire. The old timer gives 1281 fJ at tt on the
lumped bench and 1233 fJ on the real loads (the macro's split gave 1.24 pJ).

Charge drawn from the timer's supply into each output, old timer, tt (0 V sense sources on the outputs in a
copy of the bench, outside the project): PRE 126, SLEN 141, SRST 51, OPEN 51, START 19 fJ, 388 fJ in all.
OPEN carries about 35 fF, not the 60 fF of the budget table; SLEN about 98 fF, PRE about 88 fF. So the
outputs alone take 0.39 pJ, and the 0.42 pJ budget leaves about 30 fJ for the 25 or so internal nodes.

## What took the rest
The same copy with each pull-up network on its own sense source, after the first resize (891 fJ at tt):
SLEN 184, PRE 148, OPEN 88, SRST 88, Z 60, TRB 38, START 33, NPRET 25, NSEEN 23, ARMS 23, RUN 21, DONE 19,
DRB 19, ARM 18, DONEB 16, KILL 12 fJ, the rest 11 fJ or less each. Each figure is the node's own charge, the
gates it drives, and any current through its gate while an input moves.

## The cut
- Output drivers to their real loads: OPEN 2.5 um stack (was 6), PRE 4 um pull-down and 4 um pull-ups
  (were 6, 8 and 10), SRST 7/4 um (10/6), SLEN 10 um pull-up (12), START 4 um (4).
- The gates that drive them scaled with them: ARM and ARMS, RUN, TRB, the SRST detector, NPRET, Z.
- Static gates (RST_N) may be wide at no switching cost: the SRST pull-down's RST_N device is 8 um, so the
  TRB device (on the switching side) can be 4 um.
- The nodes on the edge-to-SLEN path keep their strength: TRB, the detector, PRE's pull-down and Z's
  pull-down, because PRE low to Z low sits in that path (see search_timer-slen-after-resize.md).

## Figures
| | before | after |
|---|---|---|
| energy_fj, tt, real loads | 1233 | 888 |
| energy_fj, ss | not run | 681 |
| edge to OPEN low, ns, tt / ss | 0.062 / not run | 0.075 / 0.115 |
| edge to SLEN high, ns, tt / ss | 0.344 / 0.53 (lumped bench) | 0.344 / 0.530 |
| edge to START high, ns, tt / ss | 0.310 / not run | 0.301 / 0.467 |
| edge to LAT high, ns, tt | 0.836 | 0.824 |
| edge to DONE at code 7, ns, tt / ss | 1.346 / not run | 1.353 / 2.337 |

At the other corners (timer bench): energy 1147 fJ at ff, 722 at sf, 706 at fs. Every spacing is positive at
all five; the least are SRST low to START high 0.045 ns, SRST low to SLEN high 0.078, LAT high to DONE 0.178,
SL low to PRE high 0.132 and the SRST width 0.107 ns, all at ff, where the SRST pulse peaks at 0.97 VDD.
Whether that 0.107 ns pulse clears every MATCH at ff is not yet shown: the array and macro benches ran at tt
and ss only.

Macro bench at tt, before and after (each on its own commit's netlists, from `signoff sim ... macro`):

| | before | after |
|---|---|---|
| errors | 0 | 0 |
| t_search_ns | 1.569 | 1.561 |
| energy_pj | 4.717 | 4.403 |
| energy_timer_pj | 1.232 | 0.889 |
| energy_logic_pj / delay / sl / word | 0.837 / 0.294 / 0.708 / 1.647 | 0.848 / 0.289 / 0.705 / 1.673 |
| edge_slen_ns / edge_lat_ns | 0.346 / 0.839 | 0.347 / 0.827 |
| edge_done_ns | 1.147 | 1.245 |

DONE comes 0.1 ns later in the macro (0.007 ns later in the timer bench): the decision replica's DRB gate is
now 0.5 um and Z's pull-down gates load it more; the words then spend 26 fJ more. Not yet looked into.

Macro bench at ss after the cut (no run before it on this base): 0 errors, t_search_ns 2.619, energy_pj 3.256,
timer 0.681; edge_slen_ns 0.536, edge_lat_ns 1.371, edge_done_ns 2.023.
Array bench: 0 errors and margin 446 mV at tt, 0 errors and 390 mV at ss.

The budget of 0.42 pJ is not met: the charge drawn into the outputs alone is 0.38 to 0.39 pJ at tt, and the
internal nodes on the edge-to-SLEN path (TRB, the SRST detector, Z and the SLEN pull-up's gates) did not
shrink further here without a later SLEN. Meeting it needs fewer or lighter loads (OPEN, SLEN) or an order
that puts fewer nodes on the path, not sizing alone.