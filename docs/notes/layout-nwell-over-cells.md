# Layout: an n-well over the whole cell row that DRC passed

**Met:** once the placement search put a PMOS first in the sense amplifier's row, LVS reported every BL
port shorted to the substrate's net, and Magic extracted 152 devices instead of 218; the kit's DRC deck was
clean.

**Cause:** the row opens an n-well where it switches from NMOS to PMOS; a row that began with a PMOS kept the
well's left edge at its initial 0, so one n-well ran from the word's left edge over all 16 cells. The cells'
NMOS then stood in n-well, and DRC has no rule that a drawn NMOS finds outside of a well which is legal
in itself.

**Fix:** a row that opens with a PMOS starts its n-well at the row. Substrate ties also stand at most 9 um
apart and at the row's end (LU.b allows 20 um from a tie, which the two 10 um bleed devices side by side
had broken).
