# Layout: a compact sense amplifier, tried and not yet drawn (open)

*Superseded: the drawing this note describes was replaced by the hand-drawn amplifier.*

**Aim:** bring the amplifier's inner nets (dm 5.2, dr 3.2, om 7.0, orr 9.1, t 6.0, latb 6.3, latd 6.1,
b 6.0, MATCH 7.6 fF of wiring) to 1 to 2 fF each. The schematic loaded with these nets as grounded capacitors
decides 0.55 ns after LAT, against 0.24 ns with the drawn ML and REF loads alone
(layout-sense-amplifier-loads.md). So the figures of the drawn word are still those of that note.

**Tried, from the placement of `layout/cam_word.py` (nothing of it is committed):**
1. Two rows facing one channel: NMOS over the VSS rail, PMOS drawn upside down under the VDD rail, gates towards
   the channel, Metal2 tracks in it, every finger 0.5 um (the word would then be 3.0 um plus 0.41 um a track).
   NMOS Metal1 stubs climb to their tracks and PMOS stubs come down to theirs, so an NMOS stub and a PMOS stub
   of other nets less than 0.42 um apart in x short unless the PMOS net's track is at least two above the NMOS
   net's. In rows as dense as these nearly every stub has such a neighbour; the placement search (counting these
   meetings at ten times a track) still left 14 of them, and needed 14 to 17 tracks (the word up to 9.6 um high).
   Splitting the devices into the lines' group (precharge, replica, bleeds, SLEN inverters) and the latch's group
   (stage 1, stage 2, output latch), each searched on its own, did not remove the meetings.
2. Each group in one row of its own (the present drawing, split in two): the latch's group is 35 to 47 um long,
   because every change between NMOS and PMOS costs a tie and the well's clearance. dm, dr, om and orr then run
   13 um each (the present drawing: 11, 8, 22 and 18 um), equal in pairs as they should be, but ML and REF
   run 50 and 53 um instead of 28 and 30 um. Not better overall, so not kept.

**What the next step needs:** the latch's group drawn by hand, not searched: PMOS over NMOS with the gates of
each inverter (XP30/XN30, XP32/XN32, XP24/XN24, XP25/XN25, XP19/XN19, XP20/XN20) as one vertical poly line
through the channel, so that gates need no stubs there; drains joined straight up in Metal1 beside it; only dm,
dr, om and orr crossing between the two halves on Metal2 tracks in the channel, each pair mirrored about the
centre line of XP22/XP23. The lines' group keeps its one row and its tracks beside the junction.

**Open as before:** MATCH 0.64 ns after LAT at tt on the extracted word, array errors = 11 at tt, ss and ff;
ML rising 55 to 90 mV with the searchlines (layout-matchline-searchline-coupling.md).

**Third try, by hand (not kept):** the latch's group drawn as a fixed block, PMOS under the VDD rail and NMOS over
the VSS rail, each inverter's two devices on one poly line, dm/dr and om/orr mirrored on equal tracks. DRC clean
and LVS matching, but the channel needs 11 tracks, so every vertical wire is about 6 um long: dm 3.8, dr 3.4,
om 5.5, orr 5.9, t 4.4, latb 6.6 fF, and the word grows to 120.6 x 8.27 um. MATCH came 0.51 ns after LAT at tt
on the extracted word (word bench), still after the timer's window; the array still gave 11 errors at tt. Not
kept, since the taller word lengthens every searchline.

**What sets the delay now is REF:** in that run ML sat at 0.73 V and REF at 0.61 V at LAT; REF had fallen only
65 mV, because the replica stack was sized for about 11 fF of REF wiring and the drawn REF carries about 35 fF.
Both input PMOS then sit near their threshold and stage 1 barely steers (dm 0.15 V, dr 0.37 V 300 ps after
LAT). The next drawing needs REF's wiring near its estimate, or the replica and REF's dummy line sized together
for the drawn capacitance, before the latch's wiring matters.

**At ss** the array on the extracted word gave no figures: in the measured search PRE fell only to 0.33 V and
rose again, so SLEN and LAT never rose. The drawn word puts about 13 fF of wiring on PRE (and more on SRST,
SLEN and LAT), which the timer's drivers, sized to the schematic's estimates, do not carry at ss. Open.
