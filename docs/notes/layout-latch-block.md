# Layout: the latch group as one fixed block in two rows, tried and not kept

**Aim:** bring the sense amplifier's stage outputs dm, dr, om and orr (12.6, 11.9, 10.0 and 10.1 fF of extracted
wiring) to 5 fF or less each, by drawing the latch group (stage 1, stage 2, output latch) as one block placed
by hand, with the lines' group kept as the searched row (the note 'Layout: a compact sense amplifier, tried and
not yet drawn', section 'What the next step needs').

**Tried (nothing of it is committed):** in `layout/cam_word.py`, the block stood between the cells and the lines'
row. NMOS in a row over the VSS rail, PMOS in a row drawn upright in a cell of its own and placed upside down
under the VDD rail, gate pads facing one channel of Metal2 levels 0.41 um apart. NMOS stubs climbed to their
level in Metal1; PMOS stubs went up in Metal1 to a Via1 and Via2 over their gate pads and came down to their
level in Metal3, so that no stub of one row could meet a stub of the other. The stages were mirrored about one
centre line (dm and om side left, dr and orr side right: the input pair with its shared tail node in the middle,
each stage-2 device with its twin at the mirrored place); the output latch stood at the right end with XN32 and
XN30, XP32 and XP30 side by side. ML, the VSS shield and REF came down from the cells' Metal3 to Metal2 under
the NMOS row, so that the PMOS stubs of ML and REF and the LAT and SRST lines crossed them in Metal3, and went
back to Metal3 after the block to step up to the lines' row as now. Placing the block after the lines' row
instead would make ML and REF run the lines' row's whole length (48.5 um searched alone, against ML's track
of 27 um and REF's of 30 um in the present row).

**Seen:** DRC clean and LVS matching (the first drawing below; the later ones had three to seven Metal1 spacing
errors at the gate pads that lost their stub, a slip of the drawing, not of the plan), but the stage outputs
stayed as heavy as now or heavier. Extracted wiring (fF):

| net | now (one row) | 0.5 um PMOS fingers | stage outputs on the top levels, gate bars | short-span neighbours | 1 um PMOS fingers |
|---|---|---|---|---|---|
| dm | 12.58 | 12.32 | 12.36 | 10.43 | 8.58 |
| dr | 11.93 | 11.97 | 12.17 | 10.51 | 8.69 |
| om | 10.02 | 15.98 | 13.47 | 13.86 | 12.50 |
| orr | 10.11 | 15.84 | 11.74 | 10.17 | 9.15 |
| ML | 30.04 | 33.62 | 33.77 | 33.84 | 31.54 |
| REF | 31.92 | 35.72 | 33.38 | 35.09 | 31.94 |
| PRE | 15.55 | 12.49 | 12.49 | 12.49 | 12.52 |
| u | 3.03 | 2.94 | 2.21 | 2.47 | 2.48 |
| t | 3.70 | 5.59 | 8.99 | 8.64 | 5.91 |
| latb | 4.06 | 15.12 | 13.74 | 15.12 | 13.61 |
| LAT | 4.43 | 11.68 | 11.05 | 13.82 | 11.82 |
| ML to REF coupling | 0.26 | 0.48 | 0.38 | 0.40 | 0.40 |
| word (um) | 143.4 x 6.21 | 130.1 x 6.32 | 130.6 x 6.32 | 130.6 x 6.32 | 124.7 x 6.82 |

The columns after 'now' change one thing each on the one before: the channel's order of levels (first latb, LAT,
u2, dm, dr, u, om, orr, t from the bottom; then u2, u, LAT, latb, t, om, dm, dr, orr, with the fingers of one gate
net on either side of one contact joined by a poly bar and one stub); then levels chosen so that each stage
output lies beside nets that run only a short way (LAT, latb, om, u, dm, t, dr, u2, orr); then the PMOS row with
fingers of 1 um instead of 0.5 um (a shorter row, a word 0.5 um taller).

**Cause:**
1. Every stage output needed a track in the channel: its NMOS and PMOS terminals lie in different rows, and in
   each row the gate pads of the cross-coupled pairs stand between them. The channel held nine levels (dm, dr,
   om, orr, latb, LAT, t, u, u2) in 3.3 um.
2. The tracks ran long: the PMOS row, with the input pair (2 x 2 um at 0.3 um) and the stage-2 devices of both
   sides, was 18 um long (0.5 um fingers), and dm ran from XP26 on its own side to XP36 on the other (12.6 um),
   om from XP26 to the output latch at the right end (19.1 um).
3. Magic gives about 0.3 fF a micrometre between two Metal2 tracks 0.21 um apart (dm to dr 4.42 fF, om to orr
   7.66 fF on neighbouring levels), and every net had five to seven stubs of 2 to 3 um through the channel beside
   stubs of other nets 0.42 um away: in the last drawing dm's wiring was spread over ten neighbours (1.65,
   1.43, 1.10, 1.07 and 0.92 fF to om, dr, t, orr and ML, the rest under 0.8 fF each), none of which a
   reordering of levels removes.
4. latb and LAT, which the block puts on tracks across the whole stage region, grew from about 4 fF to 11 to
   15 fF.

**Met on the way (Magic):** the kit's Magic input rules (layers m3c and m2c) grow each Via2 and Via1 cut by 5 nm
and close the result by 105 nm, so that vias in one line 0.41 um apart (0.22 um of space, legal in the kit's DRC)
become one contact joining the Metal2 and Metal3 of all of them: LVS reported LAT and MATCH
shorted, with ML and most of the block's nets on one node, while KLayout's connectivity found every label on a
net of its own. Vias 0.42 um apart stay apart. A Via1 and Via2 stacked on a gate pad's contact were not the
cause.

**What the next try needs:** stage outputs that need no track: each one joined within its row (shared
diffusion, poly bars over a contact, Metal1 over the gate-pad level where only rail contacts and pads without a
contact lie between) and carried across the channel once, by one straight Metal1 column at one x, so that its
wiring is one channel height (about 4 um) and short pieces in the rows. In one row of pads that needs an order in
which each output's terminals are adjacent or apart by rail contacts only, which the cross-coupled pairs (XN26
and XN27, XN24 and XN25, XP24 and XP25) do not give with one lane: a second lane of Metal1 over the pads, at
about 0.34 um of height a row, is the likely price. The other nets (latb, LAT, t, u, u2, b, MATCH) can keep
tracks in the channel.
