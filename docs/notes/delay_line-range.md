# delay_line: code 0 at ff is slower than asked

Targets: code 4 about 0.7 ns at tt and at most 1.3 ns at ss, code 7 at most about 1.8 ns at ss, code 0 about
0.2 to 0.3 ns at ff. The line gives 0.72, 1.14, 1.55 and 0.46 ns.

With currents of base + 7 - code units, the delay goes as one over the current, plus a fixed part of
about 0.17 ns at tt (launch, stage-1 output, LAT driver). Code 7 at ss within 1.8 ns and code 4 near 0.7 ns
at tt need a base of 4 to 5 units. The code 0 to code 4 ratio is then only 0.65 to 0.8, which puts code 0
at ff near 0.45 ns. Reaching 0.25 ns would need a base near zero, and code 7 would then be without bound at ss.
We kept a base of 5 units, which favours the edge-to-DONE window (2.50 ns at ss at code 7). The fast end of
the range is reported as open.
