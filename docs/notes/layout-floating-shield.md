# Layout: a shield that LVS accepted while it floated

**Met:** after a VDD shield track was added over REF in the sense amplifier, the word bench on the extracted
word showed REF rising 70 mV when SLEN rose, and the extracted netlist had a net named net_51_665_3_085_m1
with 5 fF to REF. DRC was clean and LVS matched.

**Cause:** the shield's Via1 sat at y = 3.23 um, under the Metal1 riser that joins the cells' VDD rail to the
amplifier's (from y = 3.39 um): the shield was connected to nothing. LVS compares devices, and a wire without
devices is no net to compare.

**Fix:** the VDD riser runs down to the shield's track. `grep -c net_ build/extracted/cam_word.spice` gives 0:
every piece of metal in the word belongs to a named net.
