# Model: the latch-offset copies needed a longer window on the lean word

**Seen:** on the lean word the model bench at ss gave a latch offset of 0 mV sigma and 127.5 mV mean: every
mismatch copy ended its bisection at the top of its 128 mV range, so the error rate, S3's distance and the guard
(6 codes) read from it were meaningless. Probed on the latch deck: with ML 127 mV above REF, dr had reached only
0.79 V and MATCH had not moved 1.15 ns after LAT.

**Cause:** the deck holds ML and REF at the model's common mode, which follows the precharge level at the
operating point. With the weak bleed that is the level a long idle leaves (626 mV at ss, against 500 mV after a
clocked precharge), so REF's input PMOS has about 0.6 V of gate drive, near its threshold at ss, -40 C, and the
amplifier needs more than the 0.95 ns the deck allowed after LAT. An undecided copy read as a miss, so the
bisection raised ML to the end of its range.

**Fix:** the deck runs 2.15 ns after LAT, long enough for every copy to decide near its offset at that common
mode, so the figure is the static offset that the model's error rate needs; whether decisions finish while LAT
is high is judged by the array and macro benches. At ss the model bench then gave 4.6 mV sigma and a mean of
2.75 mV for the latch (16.9 and 39 mV on the build before the lean word), an error rate of 10^-9.8 after trim
and a guard of 1 code (`signoff sim signoff/nascam.toml model --corner ss`, schematic).
