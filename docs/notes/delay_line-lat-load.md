# delay_line: the LAT load alone is over the line's energy budget

Schematic. The budget gives the delay line 0.18 pJ a search at tt, on a floor of 0.15 pJ for a LAT line of
about 100 fF. The `delay` bench now drives 16 mlsa cells, 16 fF of wire and the timer's input from the line on
its own supply, through a probe on LAT. At tt the load takes 163 fC a rise (lat_charge_fc), 195 fJ
(lat_energy_fj), which is 136 fF at 1.2 V: each sense amplifier's LAT input is 3.6 um of gate (its LAT inverter
and the stage-2 tail) plus the inverter's Miller charge, about 7.3 fF, not the 5 fF of the estimate.

The redesigned line spends 316 fJ at tt in the same run (energy_fj), against 582 fJ for the first line in the
same bench. Of the 121 fJ above the LAT charge, the LAT driver's gate takes the most: a 10 to 90% rise of
0.1 ns into 136 fF needs a 10 um PMOS. The 0.18 pJ budget can only be met with a lighter LAT input in the
sense amplifier, which is that block's choice; the line is left at 316 fJ.

Runs: `delay` at tt (this commit), and the first delay_line in the same bench at tt.

Later, with every block in the array: the array bench printed a LAT rise of 0.130 ns at tt and ss (schematic).
LAT rose to about 1.05 V, dipped while the 16 sense amplifiers fired on it, and crossed 90% only after the
dip. The LAT pull-up is now 14 um with its NAND pull-down stack at 3 um: 0.078 ns at tt in the array bench.
