nascam wake bench: the array of 16 words, timer and delay line from its operating point with PRE high

.include $ROOT/benches/wake_stimulus.inc
.include $ROOT/benches/array_core.inc
.end
