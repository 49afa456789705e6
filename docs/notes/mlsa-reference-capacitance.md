# mlsa: a lighter REF runs ahead of ML once both are emptied

**Seen:** with the emptying devices and the weak bleed, the idle bench at tt (schematic) left REF 12.5 mV above
a full-match ML after two clocked searches (`ml_ref_clocked_mv` = -12.5; -0.3 with the old 2 uA bleed).

**Cause:** both lines start from 0 V and precharge for the same time through equal 1/0.13 um devices, which end
in weak inversion, so a line's level goes as n kT/q ln(t / C): REF, with 11 fF of wire against ML's 11 fF and
32 compare junctions, ran ahead. The old bleed pulled both to one equilibrium, whatever their capacitance.

**Fix:** REF carries about ML's capacitance (19 fF of wire in the schematic; at 17 fF the difference was
4.8 mV), and its replica is four compare stacks in series instead of seven, so that REF still falls to about
half of V_pre at LAT. At 17 fF with seven stacks the full match stood 218 mV above REF and the single miss
394 mV below it (idle bench at tt). Five stacks were tried first: the array at tt gave 178 and 269 mV, and
the wake bench at ss, 125 C, where an idle leaves the lines at 0.69 V, only 153 mV for the full match, which
decided as LAT fell and was counted wrong in five words. With four stacks the same runs gave 215 and 233 mV
at tt and 186 and 250 mV in the wake at ss, 125 C, with no error.
