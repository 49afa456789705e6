# mlsa: the schematic with the drawn word's wiring decides too late at ss (open)

**Aim:** make the schematic's wire estimates those of the drawn word, so that the schematic is the circuit
that will be drawn, and size the word for them. The estimates in `cells/` are still those of the plan (16
cells at 3 um pitch: ML and REF 11 fF each, nothing on the amplifier's inner nets); the drawn word is 142 x
6.2 um and, extracted (`signoff run signoff/cam_word.toml --only drc,lvs,pex`, balanced drawing of
layout-sense-amplifier-balance.md), carries ML 29.9, REF 31.8, dm and dr 10.0, om and orr 10.1, PRE 9.7,
MATCH 6.7, sln 6.9, sld 6.3, t 4.9, b 4.2, latb 4.0, u 3.0 fF of wiring, and 19 to 20 fF on each bleed node.

**Tried** (array bench, `signoff sim signoff/nascam.toml array`, schematic with those figures as grounded
capacitors in mlsa and cam_word, control and column wires of nascam_core at the 6.2 um pitch, trim code 4):
1. Estimates alone: errors 11 at tt. REF fell only 5 to 27 mV by LAT (full-match ML 26 mV over it): the
   14-device replica stack was sized for 11 fF, and the replica's SL gate sld, driven by two minimum
   inverters into 7 fF, starts REF's fall about 0.1 ns after the cells' searchlines. PRE, with 16 x 14 fF of
   wiring in the first drawing, fell over 1.2 ns.
2. Replica of 3 devices, sln and sld inverters 0.6/0.3 and 1/0.5 um: REF 130 to 140 mV under a full match at
   LAT, but no MATCH rose within LAT's 0.56 ns at tt: stage 1 brings dr to an NMOS threshold in about 0.3 ns
   through 10 fF, and stage 2's self-timed tail then discharges u from 0.6 V.
3. Input pair 4 um, stage-1 tail 1 um, stage-2 tail 1.5 um with 1 um self-timed devices, the search timer's
   PRE driver 10 um, MATCH clear (XN33) 1.5 um (at 0.6 um SRST no longer cleared the heavier MATCH), and LAT
   held 0.27 ns longer: errors 0 at tt and ff (MATCH 0.72 to 0.77 ns after LAT at tt, LAT high 0.81 ns).
   At ss every full match decides right but 1.04 to 1.14 ns after LAT, past the bench's 1 ns; with an 8 um
   pair and 2 um tail, 1.04 to 1.11 ns, and the margin fell to 141 mV at ss (the pair's gates load ML).
4. Stage-2 kick: in (3) at ss, before the stage-1 clamp (mlsa-stage1-clamp.md), single misses read as
   matches; with a 1 um clamp they decide right.

**Where the time goes at ss** (probed, case 3): LAT to latb 0.14 ns, dr to an NMOS threshold 0.26 ns, stage 2
from its tail opening to orr at half the supply 0.42 ns, orr to MATCH 0.23 ns. Stage 2 is the longest: its
tail devices are gated by dm and dr, which are only just over threshold at ss and -40 C while om and orr
carry 10 fF each.

5. Stage-2 tail of (3) gated by a full-swing OR of dm and dr (a NOR skewed low, 1 um NMOS and 0.5 um series
   PMOS, and an inverter) driving one 2 um tail device: once the OR fires, orr falls from VDD to 0.2 V in
   0.3 ns, but at ss and -40 C the NOR switches only when dr is about 0.7 V, so full matches still decide
   1.10 to 1.17 ns after LAT (errors 11, all of them late matches). With the NOR unskewed (0.3 um NMOS, 1 um
   PMOS) it switched at 0.9 V: 1.28 to 1.53 ns.

**Not kept:** none of these is in `cells/`, since the drawn word is not yet the macro's cell and the ss
decision misses the bench's window. **Next:** less wire on dm, dr, om and orr (a compact drawing of the latch's group, layout-sense-amplifier-two-rows.md):
at ss every step that waits for an NMOS threshold on a 10 fF node costs about 0.3 ns; then the estimates, replica and timer drive of (3) into `cells/` with the drawn word as the macro's cell.
