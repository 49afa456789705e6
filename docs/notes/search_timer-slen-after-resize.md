# search_timer: edge to SLEN and START slower after the resize (schematic)

Figures from `timer` (`signoff sim signoff/nascam.toml timer --corner tt` and `ss`), first search (code 4).

- Before the resize, with the bench's real loads: edge to SLEN 0.344 ns at tt, edge to START 0.310 ns.
- First cut, every driver about halved for its real load: edge to SLEN 0.396 ns at tt and 0.614 at ss,
  edge to START 0.356 and 0.557. SRST fell 0.03 ns later (TRB, the detector and the SRST driver lost
  more drive than SRST lost load), and SRST low to SLEN high grew from 0.096 to 0.119 ns at tt.
- Second cut, the SRST loop stronger (TRB stack 2.5 um, detector 1.5 um, SRST driver 7/4 um, its static
  RST_N device 8 um) and Z's pull-down cut to 1 um: SRST fell at 0.240 ns, earlier than before, but
  SRST low to SLEN high was 0.197 ns at tt and edge to SLEN 0.438 (0.704 at ss).
- Cause: Z falls only when PREX rises, about 0.1 ns after the edge, through a three-high stack into the
  gates of the SLEN and START pull-ups. That fall is not finished when SRST falls, so the Z device in the
  SLEN pull-up stack still limits SLEN's rise. The same path runs through PRE: with PRE's pull-down at
  3 um in place of 4, PRE fell 0.02 ns later and edge to SLEN was 0.360 ns at tt, 0.569 at ss.
- Fix: Z's pull-down stack at 2.5 um, the PRE inverter at 0.7/1.4 um, PRE's pull-down at 4 um, START's
  pull-up at 4 um. Edge to SLEN 0.344 ns at tt and 0.530 at ss, edge to START 0.301 and 0.467.
