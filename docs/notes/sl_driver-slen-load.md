# sl_driver: SLEN load per driver

The first cut (SLEN devices 0.6 um N, 0.4 um P; output NMOS 1.2 um) met the rise, but SL took 0.41 ns at
ss to fall to 10%. In the timer bench of that time, PRE returned only 20 ps after SL reached 10% at ss.
The SLEN pull-up in the gate is now 0.6 um and the output NMOS 1.6 um. SL is off in 0.33 ns at ss and
at least 0.05 ns ahead of PRE at every corner (0.05 ns at ff).

The cost is SLEN input capacitance: 3.8 fF a driver, 61 fF for 16. That exceeds the 60 fF that the timer
bench models for 16 drivers plus 16 sense amplifiers. The SLEN rise from the timer has margin, but the
load should be counted again once the sense amplifier's SLEN input is known.
