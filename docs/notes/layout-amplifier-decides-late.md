# Layout: the hand-drawn word decides too late at ss

**Met:** the array bench on the extracted hand-drawn word (`signoff sim signoff/cam_word.toml array`) gave no
error at tt (margin 246 mV) but 11 errors at ss (margin 223 mV): every full match of the two measured searches
raised MATCH 1.01 to 1.17 ns after LAT, past the bench's 1 ns. On the schematic at ss MATCH rises 0.71 to 0.75 ns
after LAT; on the drawn word at tt 0.77 to 0.79 ns, as LAT falls.

**Cause:** the decision is right (full-match ML 186 mV over REF at LAT) but slow: stage 2 carries the drawn
wiring of dm, dr, om and orr (3.4 to 4.5 fF each, see the note on the inner nets) that the schematic does not
have, and its self-timed tail opens only once dm or dr pass an NMOS threshold.

A single miss also stands closer under REF at ss than on the schematic (28 mV at LAT against 206 mV): ML
carries 24.2 fF of drawn wiring, 16 fF of it to VSS, where the schematic's estimate is 11 fF.

**Fix:** stage 1, stage 2 and the output latch redrawn for shorter, separated inner nets (the note on the inner
nets: dm 3.02, dr 2.94, om 2.47, orr 2.43 fF of wiring). The array bench on the extracted word then gives no error
at tt (margin 252 mV, MATCH 0.67 to 0.69 ns after LAT) and none at ss (margin 229 mV, MATCH 0.88 to 1.00 ns after
LAT, LAT high 1.10 ns). The set-up search's full matches at ss rise 2 ps inside the bench's 1 ns: the word meets
the row, without room.

**Open:** more room at ss needs the inner nets nearer 2 fF (the inner-net note's open step); the single miss at ss
still stands 47 mV under REF at LAT against the schematic's 206 mV.
