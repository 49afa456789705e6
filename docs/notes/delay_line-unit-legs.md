# delay_line: uneven steps with width-scaled legs

The first legs were single stacks of 0.15, 0.3 and 0.6 um (and 0.75 um for the base). Steps between codes alternated
between 12 ps and 60 to 180 ps at tt, because a 0.15 um device carries much less than half the current of a
0.3 um one (narrow-width effect). The code was monotonic but far from uniform.

Every unit is now its own two-high stack of 0.15/0.13 um devices, repeated 1, 2, 4 and 5 (base) times. The
steps now grow smoothly with the code, and the smallest step is 23 ps at tt, 40 ps at ss and 17 ps at ff.
