# Layout: REF beside ML across the amplifier

**Met:** on the first extraction of the hand-drawn word, ML and REF were coupled by 3.19 fF (under 1 fF wanted).

**Cause:** across the cells ML and REF run on Metal3 with a VSS shield between them, but in the amplifier they ran
on the two NMOS tracks of Metal2, 0.41 um apart (0.21 um gap), for 12.6 um: from the junction past the replica,
the emptying devices and the precharge devices to the input pair.

**Fix:** REF climbs to Metal4 at the amplifier's edge and runs over the VDD rail, 3 um from ML's Metal2 track, to
the input pair; its columns (replica, XN41, the precharge pair and XN7) reach it by Metal3 drops whose Metal2 stubs
rise away from ML. ML and REF meet side by side only where the precharge pair's two REF columns are joined on
Metal2. The coupling fell to 0.75 fF and REF's wiring to 20.2 fF, within 10% of the 19 fF its replica was sized
for.
