# Layout: the matchline rises when the searchlines rise

**Met:** on the first drawn word, the full-match ML rose about 100 mV when SLEN raised the searchlines
(array droop_mv -117 at tt); the schematic's ML falls a little instead (droop_mv +10 with the drawn ML and REF
loads). The extracted netlist gave 0.28 fF from ML to each SL and SLB column, 9 fF in all, and 3.6 fF to WL.

**Cause:** ML ran on Metal3 at y = 1.0 um and stepped down in each cell to its matchline contact on a 1.09 um
Metal2 riser that stood 0.235 um from the SL and SLB columns on either side. Sixteen rising columns couple about
4.5 fF into a line of about 50 fF. WL ran 0.6 um from the ML line.

**Fix:** ML runs on Metal3 at y = 0.2 um, straight over the cell's matchline Via1, with Via2 stacked on it, so
that the riser is only the Metal2 of the least area (0.2 x 0.72 um); in the compare row SL and SLB step out
to 0.445 um from that Metal2 (columns at 0.62 and 1.91 um up to y = 1.05 um, then back to 0.83 and 1.70 um),
and the shield and REF lie between ML and WL. ML to each SL or SLB column is now 0.14 fF, to WL 0.

**Still open:** 0.14 fF a column still lifts the full-match ML by 55 to 90 mV (droop_mv -53 to -93); most of
it is the crossing of the ML line over the SL and SLB vias and columns, which a Metal2 riser of least area
cannot avoid in this cell. Moving the SL and SLB gate contacts away from the matchline contact (a new compare
row) is the next step.
