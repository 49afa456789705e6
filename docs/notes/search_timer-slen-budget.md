# search_timer: edge to SLEN misses the 0.3 ns budget at ss

The budget gives 0.3 ns at ss from the CLK edge to SLEN. The timer reaches 0.54 ns at ss, 0.35 ns at tt and
0.26 ns at ff, with OPEN at 0.13 ns and PRE at 0.15 ns at ss.

The cause is the ordering that SLEN must wait for. SRST (about 70 fF with the SLEN and START inputs)
has to rise, be seen high and fall before SLEN (60 fF) may rise. That takes two stages up, two down and one
more for SLEN, which is about 0.4 ns of large-load edges at ss. The CLK input is already about 60 fF.

If the sense amplifier tolerates SRST ending before LAT rather than before SLEN, SLEN could rise with SRST
and gain about 0.2 ns at ss. That is a choice for the architecture and has not been made here. The search
budget loses about 0.24 ns of its 1.15 ns reserve.
