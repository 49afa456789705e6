# search_timer: the emptying pulse does not fit between LAT's fall and PRE's rise

EMP must rise only once LAT is low, be under an NMOS threshold before PRE passes one, and in between bring a
40 fF line from its precharged level to under about 0.25 V through the sense amplifier's 0.3/0.13 um emptying
device. No sizing of a pulse from LAT met all three. Figures from `timer` (schematic; `ss` is 1.08 V, -40 C and
`ff` 1.32 V, 125 C), LAT's and PRE's crossings in ps after LAT's half-supply fall, code 4:

| corner | LAT at 0.3 V | PRE at 0.1 V | PRE at 0.3 V | PRE at half supply |
|---|---|---|---|---|
| tt | 47 | 147 | 204 | 296 |
| ss | 49 | 234 | 298 | 394 |
| ff | 57 | 100 | 138 | 212 |

So the whole window, edge to edge of an ideal pulse, is 0.20 ns at tt, 0.30 at ss and 0.14 at ff. A 40 fF line
behind one 0.3/0.13 um device driven by an ideal full-supply pulse with 30 ps edges (a separate two-device
deck at the same corners):

| corner | from | after 0.10 ns | 0.20 ns | 0.30 ns |
|---|---|---|---|---|
| tt | 0.77 V | 0.48 | 0.27 | 0.12 |
| tt | 1.05 V | 0.73 | 0.49 | 0.27 |
| ss | 0.77 V | 0.60 | 0.46 | 0.34 |
| ff | 1.05 V | 0.62 | 0.33 | 0.15 |

Even an ideal pulse filling the window leaves the line near 0.3 V at tt and above 0.45 V at ss. Real pulses
lose more: with EMP's 45 fF (32 emptying gates, 20 fF of wire) the driver stage alone takes 30 to 40 ps, and
every stage between LAT and EMP adds its delay at the start while PRE's return has only three.

## Pulses tried (tt / ss / ff)
- EMP = not (LAT or LAT inverted three times), a NOR of 3 um PMOS on LAT: EMP passed 0.3 V 92 ps after LAT's
  half-supply fall at tt and peaked at 0.68 V, then overlapped PRE by 10 ps; its 6 um of gate on LAT delayed
  LAT's fall by 3.7 ps and PRE with it.
- EMP = ED1 and ED4 (LAT inverted, LAT delayed by four inverters), NAND and a 6/3 um inverter: a full pulse at
  tt but 0.16 ns after LAT low, ending 80 ps after PRE passed 0.3 V.
- The same with a 1.2 um skewed first inverter and a 5/2 um driver: EMP at 0.3 V 127 / 213 / 85 ps after LAT
  low, a full-supply pulse, and lines emptied to 0.41 V (ML of a matching word, tt) and 0.26 V (ss), but EMP fell
  through 0.3 V 120 / 230 / 100 ps after PRE passed 0.3 V: a crowbar on every line.
- The one kept, EMP = ED1 and ED2 with ED2 a weak inverter: ends in time at tt (7 ps) but peaks at 0.39 V, so it
  empties nothing; 0.16 V at ss; at ff it peaks at 0.59 V and still overlaps PRE by 18 ps.

## Cause
The gap between LAT low and PRE high is 0.29 to 0.39 ns at half supply, but PRE starts to rise within 0.10 to
0.23 ns of LAT low, and emptying a 40 fF line with a 0.3 um device takes 0.2 ns at tt and over 0.3 ns at ss at
full gate drive. The pulse cannot both start after LAT is low and end before PRE starts.

## What would close it (none is a change to this block alone)
- A wider emptying device: scaled from the table (not simulated), 40 fF from 0.9 V to 0.3 V in about 60 ps
  of full pulse needs about 1 um a line, and 32 such gates put about 70 fF on EMP (an estimated 100 fJ a
  search).
- Measure the crowbar against the line: the precharge device conducts only once PRE is a threshold above the
  emptied line, so a pulse may end as PRE passes about 0.6 V instead of 0.3 V, adding 60 to 80 ps.
- Hold PRE low until the pulse has ended: this moves OPEN on the worst logic path and is ruled out.

Runs: `timer` at tt, ss and ff with each pulse above; the two-device deck at tt, 27 C; ss, -40 C, 1.08 V;
ss, 27 C; ff, 125 C, 1.32 V.

## Fix
The pulse no longer has a timed end. EMP = DONE and LAT low rises once LAT has fallen after a decision and
falls when OPEN clears DONE, and each word cuts its emptying path with a second 0.6/0.13 um device on PRE's own
inverter, in series with the one on EMP. A line is then emptied from EMP's rise until PRE passes that inverter's
threshold, about half the supply, where the precharge device, a threshold above a line near 0.2 V, has not yet
turned on. The array bench gave a spread of precharge levels between histories of 0.03 mV at tt, 0.09 mV at ss
and 0.09 mV at ff (18.8 mV at tt with the pulse above), with no error.
