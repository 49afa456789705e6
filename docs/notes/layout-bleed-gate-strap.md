# Layout: the bleed's gate contact shorted PRE to VSS

**Met:** the first LVS of the hand-drawn amplifier reported the ports PRE and VSS shorted, on the substrate's net.

**Cause:** the weak bleeds XP3 and XP8 are 3 um PMOS gates hanging from the top of the row, over the short PMOS.
Their gate contact was drawn like the others, a poly strap from the gate's edge to the contact along the whole
gate length. Under XP8 that strap crossed the gate of the PRE inverter's PMOS XP4, which rises from the PRE poly
bar: the bleed's gate (VSS) and PRE became one poly shape.

**Fix:** a bleed's contact gets its own poly square under the gate, where no shorter gate rises; XP4's gate stops
0.19 um under the bleed's gate.
