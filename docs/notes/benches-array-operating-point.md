# Array bench: no operating point in some mismatch samples

What failed: in the sign-off's search-errors row, the array run of 6 of the first 16 samples at ss stopped
before its transient: dynamic gmin stepping, true gmin stepping and source stepping all failed ("Transient op
failed, timestep too small"), after about 12 minutes each (trim bench, ss, samples 1, 2, 4, 5, 11, 15,
schematic with mismatch). The same deck with the corner's nominal models, and the other samples, found their
operating point. A 1 TOhm shunt on every node, or a larger gmin, did not help (sample 1).

Cause, as far as it was followed: the redesigned blocks hold nodes that no device drives while the macro is in
reset, such as the delay line's feedback source between two off devices and the inner nodes of the timer's
stacks; with some mismatch draws at -40 C the Newton iteration found no solution for them.

Fix: the array bench starts its transient from its presets (every stored bit) and zero elsewhere (`uic`), and
the 5 ns reset phase before the first clock edge settles every other node, as the macro does after power-up.
Sample 1 then runs in 1.7 minutes with 0 errors and 250 mV of margin (trim bench, ss, sample 1).
