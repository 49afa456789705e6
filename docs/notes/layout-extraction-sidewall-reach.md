# Layout: a budgeted net routed under a switching line

**Met:** moving dr's link from the input pair to stage 2 down to Metal2 at y = 0.56 um, under latb's Metal2 at
0.97 um and 0.41 um over LAT's Metal2 at 0.15 um, took dr from 3.27 to 4.00 fF of extracted wiring: 0.84 fF to
latb and 0.58 fF to LAT, while dm to dr fell only from 1.35 to 0.92 fF.

**Cause:** the extraction (Magic, the kit's rules) couples each wire edge to the nearest facing edge on the same
metal up to 8 um away, at about c / (s - 0.033 um) per um of run for Metal2 (c = 41 aF, so 0.23 fF/um at the
0.21 um space and 0.06 fF/um at 0.7 um), and Metal1 alike (0.23 fF/um at 0.18 um). Wires on different metals
couple only where one lies over the other. A run beside a line costs about as much as the line is long, however
quiet the track on the other side.

**Fix (layout/cam_word.py):** dr's link went over the tail's bus instead, with dm's link on Metal2 under it and
0.8 um away; LAT reaches XN23 on Metal4 at the rail; latb drops to y = 0.56 um under the clamps, where no
budgeted net runs beside it; orr runs to the output latch on Metal4, so that om's Metal3 run at P2 faces no
other Metal3. Partners that must run side by side go on different metals.
