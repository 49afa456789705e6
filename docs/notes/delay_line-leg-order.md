# delay_line: long stacks put the trim codes out of order

Schematic. To cut the starved current without widening the timing node, the 1-2-4 legs were first single
stacks of 64, 32 and 16 minimum NMOS (a stack of half the length carries about twice the DC current). The
`delay` bench gave codes out of order: at tt code 3 took 0.676 ns and code 4 0.599 ns (min_step_ps -77), at
ss -108 ps.

A stack of many minimum devices is a diffusion line: within the 0.5 ns of a launch its inner nodes take
charge from the timing node, and that charge, not the DC current, sets most of a leg's weight. The 64- and
32-high legs together weighed more than the 16-high one.

The trim units are now identical two-high stacks of 0.15/4 um repeated 1, 2 and 4 times, so each bit weighs
exactly twice the one below whatever its inner charge does. The smallest step is 21 ps at tt, 38 ps at ss
and 13 ps at ff. Long units do not follow the compare stack over process as minimum devices do (about the
same current at ss, tt and ff), so the base leg, six minimum devices high, carries most of the current and
code 7 runs on it alone.

Runs: `delay` at tt and ss with the long-stack legs, then at all five corners with the units (this commit).
