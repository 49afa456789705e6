# search_timer: OPEN missed the trigger window

The first cut pulled OPEN down through a three-high stack (CLK, a window of three minimum inverters, REQ) and
held it with RUN = not (OPEN or KILL). At tt the window closed about 0.1 ns after CLK rose, while OPEN, with
60 fF on it, had only reached 0.6 V, so RUN never set and no cycle ran.

The window must outlast the OPEN fall plus the RUN rise at every corner. We now precompute ARM = window and
request, so OPEN is a two-high stack from CLK, and the window comes from two inverters of 0.26 um length
(0.3 ns at tt). OPEN falls in 0.08 ns at tt and 0.13 ns at ss.
