# search_timer: fixed-width SRST pulse

SRST was first timed by one slow inverter from CLK. With that inverter at 0.3/0.13 um the pulse was
0.17 ns wide at tt but 0.26 ns at ss. At 0.4 um or more it became a runt: it peaked at 0.71 VDD at ss and 0.82 VDD at
tt, so the sense amplifiers would not be cleared reliably.

The pulse is now self-timed. NSEEN falls once the SRST line itself is seen high and stays low until CLK
falls. The pulse therefore always reaches the rail (peak 0.98 to 1.03 VDD over the corners) and cannot repeat
within one CLK high phase. Its width is 0.16 ns at tt, 0.24 ns at ss and 0.12 ns at ff.
