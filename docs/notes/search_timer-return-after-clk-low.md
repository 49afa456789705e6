# search_timer: slow precharge return when DONE comes after CLK falls

At ss, DONE comes after CLK has fallen. PRE and OPEN then return high only through their CLK-gated pull-up
devices, because the window signals (ARM, ARMS) are already high again for the next edge. With 1 um there,
PRE took 0.9 ns to rise and OPEN was still low at the next edge, which then did nothing.

We sized the CLK-gated pull-ups like the window-gated ones (PRE 10 um, OPEN 6 um). The cost is the CLK
input capacitance, about 62 fF at the timer's pin.
