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

**Fix (open):** draw stage 2 for at most 2 fF on each inner net, as the inner-net note proposes; then run the
bench again at ss before resizing any device.
