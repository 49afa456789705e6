# mlsa: precharge bleed and PRE feedthrough

- First bleed: one 0.15/10 um NMOS gated by PRE from ML to VSS. Its 1.5 um2 gate coupled PRE's fall
  into ML (250 mV of droop at tt) and into REF, whose capacitance was then much smaller.
- Second: the long device's gate moved to VDD with a PRE switch at its VSS end. ML then shared
  charge with the long device's channel after PRE fell: 115 mV of droop over 1 ns at tt.
- Fix: the PRE switch (0.15/0.13 um) sits on the ML side and the 0.15/10 um device, gate at VDD,
  below it. In the search phase ML sees only the switch's drain.
- The precharge device's overlap still gave 38 mV of droop at ff on about 25 fF. A 0.3/0.13 um NMOS
  with source and drain on ML, gated by PRE's complement, cancels most of it; REF has the same pair.
  Droop now 18 to 26 mV at the corners (ff 26 mV at LAT 1.0 ns, 35 mV at LAT 1.6 ns; limit 40).
- With the bleed a line that missed last cycle and one precharged for 200 ns differ by about 1.5 mV
  at ss and ff after 2 ns of precharge.
