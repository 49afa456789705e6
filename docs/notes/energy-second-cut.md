# Energy: the second cut, and why 3 pJ is not reached

Figures from the macro bench at tt (`signoff sim signoff/nascam.toml macro --corner tt`, schematic), one 5 ns
period from the edge of the search with one word matching, each block on its own supply.

| part | first build, pJ | after the cut, pJ | budget, pJ |
|---|---|---|---|
| nascam_logic | 0.84 | 0.85 | 0.45 |
| search_timer | 1.24 | 0.89 | 0.42 |
| delay_line | 0.59 | 0.29 | 0.18 |
| 16 sl_driver | 0.71 | 0.71 | 0.52 |
| 16 cam_word (cells, sense amplifiers, ML and REF) | 1.84 | 1.67 | 0.92 |
| whole macro | 5.21 | 4.40 | 2.49 |

Three attempts, each recorded in its block's note:

1. Sense amplifier (mlsa-energy-cut.md): the replica drive switches one gate in place of seven, the output
   latch lost its SRST inverter, the stage-2 tail went from 2 to 1 um. A bleed cut by a window after PRE rose
   saved little and brought back the history dependence of the precharge level, and smaller LAT and delay
   inverters made MATCH late at ss; both were taken back. About 0.17 pJ for 16 words.
2. Delay line (delay_line-lat-load.md): one starved stage on a 14 fF node in place of two 90 fF MOS
   capacitors, and a regenerating output stage. 0.59 to 0.29 pJ; the LAT line itself, 16 sense-amplifier inputs
   of about 7.3 fF each and the wire, takes 0.2 pJ.
3. Search timer (search_timer-energy-cut.md): drivers sized to the real loads. 1.24 to 0.89 pJ; its five
   outputs alone take 0.39 pJ.

Why the rest does not fall by sizing: the charge that the present architecture must move each search already
adds up to about 2.9 pJ at tt. The timer's outputs 0.39 pJ, the LAT line 0.2 pJ, 16 searchlines of about 30 fF
0.7 pJ, 15 missed matchlines restored about 0.39 pJ, 16 REF lines about 0.3 pJ, the sense amplifiers' switched
nodes about 0.5 pJ, and the 16 key latches with the encoder and outputs about 0.45 pJ. Meeting 3 pJ on the
extracted core needs fewer nodes to switch, not smaller devices: one shared REF line in place of sixteen,
searchlines driven only where the key bit changed or at a reduced swing, and a sense amplifier with a lighter
LAT input and fewer internal nodes. Those are changes of the architecture and stay open with the energy row.

The LAT pull-up widened afterwards for LAT's edge (delay_line-lat-load.md) brings the whole to 4.45 pJ at tt in
the last `signoff run signoff/nascam.toml` (README, energy table).
