# Layout: stacked vias without metal area

**Met:** DRC found Metal2 and Metal3 least-area errors (M2.d, M3.d) at the vias where SLEN and latb leave Metal4
for the output latch, where SRST's control line reaches XN33, and where REF's drops meet their columns; also a
Metal2 end-of-line error (M2.c1) where a vertical ended flush on a Via1, and notches (M1.b, M2.b) where a via's
landing stood 0.045 to 0.165 um beside a wire of the same net.

**Cause:** a Via1-Via2-Via3 stack leaves only its 0.29 x 0.2 um landings on the metals between, 0.058 um2, under
the 0.144 um2 least area; a flush end gives no end cap over a via; two shapes of one net that do not touch still
need the spacing.

**Fix:** each stack gets a short wire on the middle metals, drawn away from the neighbouring tracks; wires that
end on a via keep their end cap; landings are drawn on the column itself (on the wire's axis) instead of beside it.
